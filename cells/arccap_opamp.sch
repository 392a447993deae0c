v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
arccap_opamp.sch  --  two-stage Miller op-amp, switched Miller cap
============================================================} 0 -400 0 0 0.35 0.35 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=INN}
C {opin.sym} 0 -240 0 0 {name=p3 lab=OUT}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=MIL}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=VBN}
C {ipin.sym} 0 -150 0 0 {name=p6 lab=VBNC}
C {iopin.sym} 0 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 -90 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MTAIL W=160 L=1 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 -230 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -170 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {twenty 5 uA units of two 4 um fingers, 100 uA of gm for 50 MHz at fast; no cascode, which kept only 13 mV of margin} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=MINP W=60 L=2 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 90 0 1 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 150 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 120 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {lvt, for tail headroom under 0.9 V inputs; W = 60 near weak inversion for gm, L = 2 for gain} 460 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 280 0 0 {name=MINN W=60 L=2 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 250 0 1 {name=l14 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 420 310 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 280 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matched to MINP} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 440 0 0 {name=MLOADD W=48 L=1.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 440 0 0 {name=l17 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 420 410 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 470 0 1 {name=l19 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 420 440 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {one sixth of MOUT; a narrower load lets X rise with the wide MOUT and costs gain at fast} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MLOAD W=48 L=1.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l21 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 420 570 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 630 0 1 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 600 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {matched to MLOADD} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 760 0 0 {name=MOUT W=288 L=1.5 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 760 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 730 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 790 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 760 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {wide for the upper swing at 140 uA; L = 1.5, as L = 1.2 costs 3 dB of gain at fast} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 920 0 0 {name=MSINK W=224 L=1 nf=56 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 920 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 890 0 1 {name=l30 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 420 950 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 920 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {twenty-eight 5 uA units of two fingers, 140 uA for slew and the second pole; the low unit density keeps Vdsat small, so VBNC and the lower swing can come down} 460 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MSINKC W=224 L=1 nf=56 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l33 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1020 -230 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 -170 0 1 {name=l35 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1020 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {cascode for second-stage gain; its small Vgs leaves MSINK 0.1 V of margin at slow} 1060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 -40 0 0 {name=RZERO L=3 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -70 0 1 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 1000 -10 0 1 {name=l38 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 980 -40 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {about 2 kohm against 1/gm of MOUT near 0.65 kohm: a left-half-plane zero against the T-switch pole in reset} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 120 0 0 {name=CMILLER model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 90 0 1 {name=l40 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 1000 150 0 1 {name=l41 sig_type=std_logic lab=OUT}
T {Cc 1.37 pF, as small as the noise frozen at reset allows, for 50 MHz at fast when extracted; bottom plate on OUT} 1060 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 280 0 0 {name=MMILN W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 280 0 0 {name=l42 sig_type=std_logic lab=MIL}
C {lab_pin.sym} 1020 250 0 1 {name=l43 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 1020 310 0 1 {name=l44 sig_type=std_logic lab=EXTRA}
C {lab_pin.sym} 1020 280 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {lvt half of the MIL gate, ZERO sits near 1.1 V; on-resistance small against RZERO} 1060 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 440 0 0 {name=MMILP W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 440 0 0 {name=l46 sig_type=std_logic lab=MILB}
C {lab_pin.sym} 1020 410 0 1 {name=l47 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 1020 470 0 1 {name=l48 sig_type=std_logic lab=EXTRA}
C {lab_pin.sym} 1020 440 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {p half of the MIL gate at the minimum lvt length} 1060 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CRESET1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l50 sig_type=std_logic lab=EXTRA}
C {lab_pin.sym} 1000 630 0 1 {name=l51 sig_type=std_logic lab=OUT}
T {1.82 pF; the six make 9 x Cc in reset, which narrows the noise frozen on SENSE and holds the reset margin against the series resistor of the T-switch} 1060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 760 0 0 {name=CRESET2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 730 0 1 {name=l52 sig_type=std_logic lab=EXTRA}
C {lab_pin.sym} 1000 790 0 1 {name=l53 sig_type=std_logic lab=OUT}
T {copy of CRESET1} 1060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 920 0 0 {name=CRESET3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 890 0 1 {name=l54 sig_type=std_logic lab=EXTRA}
C {lab_pin.sym} 1000 950 0 1 {name=l55 sig_type=std_logic lab=OUT}
T {copy of CRESET1} 1060 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1080 0 0 {name=CRESET4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1050 0 1 {name=l100 sig_type=std_logic lab=EXTRA}
C {lab_pin.sym} 1000 1110 0 1 {name=l101 sig_type=std_logic lab=OUT}
T {copy of CRESET1} 1060 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1240 0 0 {name=CRESET5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1210 0 1 {name=l102 sig_type=std_logic lab=EXTRA}
C {lab_pin.sym} 1000 1270 0 1 {name=l103 sig_type=std_logic lab=OUT}
T {copy of CRESET1} 1060 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1400 0 0 {name=CRESET6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l104 sig_type=std_logic lab=EXTRA}
C {lab_pin.sym} 1000 1430 0 1 {name=l105 sig_type=std_logic lab=OUT}
T {copy of CRESET1} 1060 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -200 0 0 {name=CBIAS model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=l56 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1600 -170 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {2 pF with the 200 kohm in the bias block puts the VBN filter near 0.3 MHz, below the reset loop} 1660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -40 0 0 {name=CBIASC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -70 0 1 {name=l58 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1600 -10 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {1 pF on the 30 kohm of the cascode diode, a 5 MHz filter; a filter as slow as on VBN left a 0.6 us settling tail} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MMILINVN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 120 0 0 {name=l60 sig_type=std_logic lab=MIL}
C {lab_pin.sym} 1620 90 0 1 {name=l61 sig_type=std_logic lab=MILB}
C {lab_pin.sym} 1620 150 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 120 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {minimum inverter for the MIL complement} 1660 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 280 0 0 {name=MMILINVP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 280 0 0 {name=l64 sig_type=std_logic lab=MIL}
C {lab_pin.sym} 1620 250 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 310 0 1 {name=l66 sig_type=std_logic lab=MILB}
C {lab_pin.sym} 1620 280 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {minimum inverter, p side} 1660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 440 0 0 {name=MHOLDN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 440 0 0 {name=l68 sig_type=std_logic lab=MILB}
C {lab_pin.sym} 1620 410 0 1 {name=l69 sig_type=std_logic lab=EXTRA}
C {lab_pin.sym} 1620 470 0 1 {name=l70 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1620 440 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {holds EXTRA to OUT while MIL is low, so the reset plates never float above VDD} 1660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MHOLDP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l72 sig_type=std_logic lab=MIL}
C {lab_pin.sym} 1620 570 0 1 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1620 630 0 1 {name=l74 sig_type=std_logic lab=EXTRA}
C {lab_pin.sym} 1620 600 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {p half of the hold gate for OUT near VDD; minimum size, it carries no signal} 1660 580 0 0 0.2 0.2 {}
