v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
arccap_resamp.sch  --  residue amplifier with T-switch reset
============================================================} 0 -460 0 0 0.35 0.35 {}
T {OUT and RES are joined by the level above, so that a testbench can open the loop between them} 0 -360 0 0 0.2 0.2 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=SENSE}
C {iopin.sym} 0 -270 0 0 {name=p2 lab=RES}
C {opin.sym} 0 -240 0 0 {name=p3 lab=OUT}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=VREF}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=RST}
C {ipin.sym} 0 -150 0 0 {name=p6 lab=MIL}
C {ipin.sym} 0 -120 0 0 {name=p7 lab=VBN}
C {ipin.sym} 0 -90 0 0 {name=p8 lab=VBNC}
C {iopin.sym} 0 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 -30 0 0 {name=p10 lab=VSS}
C {arccap_opamp.sym} 400 -200 0 0 {name=xamp}
C {lab_pin.sym} 320 -240 0 0 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 -160 0 0 {name=l2 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 480 -200 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 360 -120 3 0 {name=l4 sig_type=std_logic lab=MILOR}
C {lab_pin.sym} 380 -120 3 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 -120 3 0 {name=l6 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 380 -280 1 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -280 1 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l9 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 800 -170 0 1 {name=l10 sig_type=std_logic lab=RES}
T {four coarse CDAC unit cells, so the gain of 16 is a ratio of equal cells. Bottom plates on the driven RES side} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MRSTINVN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l11 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 70 0 1 {name=l12 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 420 130 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {minimum inverter, it drives only the p gates of the T-switch} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MRSTINVP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 260 0 0 {name=l15 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 230 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 290 0 1 {name=l17 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 420 260 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {p side of the RST inverter} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MS1N W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l19 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1020 70 0 1 {name=l20 sig_type=std_logic lab=RES}
C {lab_pin.sym} 1020 130 0 1 {name=l21 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1020 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {lvt for 0.8 V of drive at 0.9 V, small for low charge injection onto SENSE} 1060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 260 0 0 {name=MS1P W=3 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 260 0 0 {name=l23 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1020 230 0 1 {name=l24 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1020 290 0 1 {name=l25 sig_type=std_logic lab=RES}
C {lab_pin.sym} 1020 260 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {p half of the RES side, at the minimum lvt length} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 420 0 0 {name=MS2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 420 0 0 {name=l27 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1020 390 0 1 {name=l28 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1020 450 0 1 {name=l29 sig_type=std_logic lab=SWITCHED}
C {lab_pin.sym} 1020 420 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {SENSE side, two thirds of MS1N: the N and P channel charges left on SENSE nearly cancel, the reset step at RES 2.3, 6.9 and -3.8 mV (tt, slow, fast, extracted), and the reset loop keeps 65 degrees at slow} 1060 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 580 0 0 {name=MS2P W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 580 0 0 {name=l31 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1020 550 0 1 {name=l32 sig_type=std_logic lab=SWITCHED}
C {lab_pin.sym} 1020 610 0 1 {name=l33 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1020 580 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {a third of MS1P, as wide as MS2N: the wider P charge of 2 um moved RES by -17 mV at fast, the narrower N of 0.42 um cut the reset margin at slow to 51 degrees} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 740 0 0 {name=MS3N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 740 0 0 {name=l35 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1020 710 0 1 {name=l36 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1020 770 0 1 {name=l37 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1020 740 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {holds MID at VREF while the switch is open, so that no device of the open switch sees RES to SENSE.
Small, since it carries no signal} 1060 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 900 0 0 {name=MS3P W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l39 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1020 870 0 1 {name=l40 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1020 930 0 1 {name=l41 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1020 900 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {p half of the VREF hold} 1060 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1060 0 0 {name=RSERIES L=15 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1030 0 1 {name=l43 sig_type=std_logic lab=SWITCHED}
C {lab_pin.sym} 1000 1090 0 1 {name=l44 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 980 1060 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {about 7.5 kohm between the T-switch and SENSE. With the 2.3 pF on SENSE it puts a pole near 8 MHz
inside the reset loop, which filters the output-stage noise frozen on SENSE. A resistor adds no charge
injection and no cold-corner drift, where longer switches would add both. On the SENSE side it also
sends most of the SENSE switch's channel charge to MID, which MS3 returns to VREF} 1060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MNORRSTN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 420 0 0 {name=l46 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 390 0 1 {name=l47 sig_type=std_logic lab=MILNOR}
C {lab_pin.sym} 420 450 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 420 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {Miller boost while RST or MIL is high: the sequencer raises MIL half a clock after RST, and the unity-gain loop with the plain Miller capacitor has almost no margin} 460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 580 0 0 {name=MNORMILN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 580 0 0 {name=l50 sig_type=std_logic lab=MIL}
C {lab_pin.sym} 420 550 0 1 {name=l51 sig_type=std_logic lab=MILNOR}
C {lab_pin.sym} 420 610 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 580 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {NOR n half, minimum} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 740 0 0 {name=MNORRSTP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 740 0 0 {name=l54 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 710 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 770 0 1 {name=l56 sig_type=std_logic lab=NORMID}
C {lab_pin.sym} 420 740 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {NOR p stack} 460 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MNORMILP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l58 sig_type=std_logic lab=MIL}
C {lab_pin.sym} 420 870 0 1 {name=l59 sig_type=std_logic lab=NORMID}
C {lab_pin.sym} 420 930 0 1 {name=l60 sig_type=std_logic lab=MILNOR}
C {lab_pin.sym} 420 900 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {NOR p stack} 460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1060 0 0 {name=MORINVN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1060 0 0 {name=l62 sig_type=std_logic lab=MILNOR}
C {lab_pin.sym} 420 1030 0 1 {name=l63 sig_type=std_logic lab=MILOR}
C {lab_pin.sym} 420 1090 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1060 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {inverter to the op-amp MIL input, minimum} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1220 0 0 {name=MORINVP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1220 0 0 {name=l66 sig_type=std_logic lab=MILNOR}
C {lab_pin.sym} 420 1190 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1250 0 1 {name=l68 sig_type=std_logic lab=MILOR}
C {lab_pin.sym} 420 1220 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {p side of the MIL inverter} 460 1200 0 0 0.2 0.2 {}
