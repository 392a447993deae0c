v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
arccap_bias.sch  --  wide-swing NMOS cascode bias mirror
============================================================} 0 -400 0 0 0.35 0.35 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 0 -270 0 0 {name=p2 lab=VBN}
C {opin.sym} 0 -240 0 0 {name=p3 lab=VBNC}
C {iopin.sym} 0 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MREF W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 -230 0 1 {name=l2 sig_type=std_logic lab=REFC}
C {lab_pin.sym} 420 -170 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit of every NMOS current source, two 4 um fingers for each 5 uA, Vdsat near 80 mV at tt} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MREFC W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -40 0 0 {name=l5 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 420 -70 0 1 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 -10 0 1 {name=l7 sig_type=std_logic lab=REFC}
C {lab_pin.sym} 420 -40 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {cascode like those of the op-amp, so that the mirrors see equal Vds} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 120 0 0 {name=RFILTER L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 90 0 1 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 400 150 0 1 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 380 120 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {about 25 kohm to the mirror gates, a noise filter near 1 MHz with the capacitor and gates on VBN; carries no DC. 200 kohm left VBN so slow that a reset kick moved TAIL, and so SENSE, for microseconds} 460 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MHALF W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 250 0 1 {name=l13 sig_type=std_logic lab=HALFC}
C {lab_pin.sym} 420 310 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 280 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {half a unit, 5 uA for the cascode bias branch} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MHALFC W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 440 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 410 0 1 {name=l17 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 420 470 0 1 {name=l18 sig_type=std_logic lab=HALFC}
C {lab_pin.sym} 420 440 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {gate at VDD, not VBNC: from 0 V this branch conducts as soon as IBIAS rises, so it starts VBNC} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPDIODE W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l20 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 420 570 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 630 0 1 {name=l22 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 420 600 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {unity PMOS mirror, L = 1 for matching} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 760 0 0 {name=MPOUT W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 760 0 0 {name=l24 sig_type=std_logic lab=PDIODE}
C {lab_pin.sym} 420 730 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 790 0 1 {name=l26 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 420 760 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {returns 5 uA into the cascode diode} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 920 0 0 {name=MCASC W=1.9 L=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 920 0 0 {name=l28 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 420 890 0 1 {name=l29 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 420 950 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 920 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {puts VBNC near 0.88 V and SINK near 0.2 V: 0.1 V of margin on MSINK at slow and the lower swing under 0.3 V at fast} 460 900 0 0 0.2 0.2 {}
