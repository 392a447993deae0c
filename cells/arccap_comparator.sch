v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
arccap_comparator.sch  --  StrongARM latch with NAND set-reset latch
=============================================================================} -100 -1160 0 0 0.4 0.4 {}
C {ipin.sym} -100 -1000 0 0 {name=p1 lab=INP}
C {ipin.sym} -100 -960 0 0 {name=p2 lab=INN}
C {ipin.sym} -100 -920 0 0 {name=p3 lab=CLK}
C {opin.sym} -100 -880 0 0 {name=p4 lab=OUT}
C {iopin.sym} -100 -840 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -800 0 0 {name=p6 lab=VSS}
T {StrongARM latch} 100 -1030 0 0 0.4 0.4 {}
T {output buffers} 1100 -430 0 0 0.4 0.4 {}
T {set-reset latch} 1700 -1030 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -330 0 1 {name=l2 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 -270 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair: W*L for 15 mV offset at 3 sigma, no larger, as its gate charge kicks the floating top plate} 260 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M2 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 720 -330 0 1 {name=l6 sig_type=std_logic lab=dn}
C {lab_pin.sym} 720 -270 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matched to M1} 760 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -150 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 -150 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 470 -180 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 470 -120 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -150 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail: weak, so a 1.2 ns integration keeps the noise near 0.35 mV} 510 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M4 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l13 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 -530 0 1 {name=l14 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 -470 0 1 {name=l15 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 -500 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {latch NMOS: long L for matching} 260 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=M5 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -500 0 0 {name=l17 sig_type=std_logic lab=xp}
C {lab_pin.sym} 720 -530 0 1 {name=l18 sig_type=std_logic lab=xn}
C {lab_pin.sym} 720 -470 0 1 {name=l19 sig_type=std_logic lab=dn}
C {lab_pin.sym} 720 -500 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {matched to M4} 760 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M6 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l21 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 -730 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -670 0 1 {name=l23 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 -700 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {latch PMOS: long L for matching} 260 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=M7 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -700 0 0 {name=l25 sig_type=std_logic lab=xp}
C {lab_pin.sym} 720 -730 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -670 0 1 {name=l27 sig_type=std_logic lab=xn}
C {lab_pin.sym} 720 -700 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {matched to M6} 760 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -900 0 0 {name=l29 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 -930 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -870 0 1 {name=l31 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 -900 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {precharge: minimum, 500 ns to reset} 260 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -900 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 -930 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -870 0 1 {name=l35 sig_type=std_logic lab=xn}
C {lab_pin.sym} 720 -900 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {precharge: minimum, 500 ns to reset} 760 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -900 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -900 0 0 {name=l37 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1120 -930 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -870 0 1 {name=l39 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1120 -900 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {clears the pair drains, no memory} 1160 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -700 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1120 -730 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -670 0 1 {name=l43 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1120 -700 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {clears the pair drains, no memory} 1160 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l45 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 -330 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -270 0 1 {name=l47 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 1220 -300 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {buffer: small load on xp, state-independent} 1260 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l49 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 -180 0 1 {name=l50 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 1220 -120 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -150 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {buffer: small load on xp, state-independent} 1260 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -300 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -300 0 0 {name=l53 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 1470 -330 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 -270 0 1 {name=l55 sig_type=std_logic lab=xpd}
C {lab_pin.sym} 1470 -300 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {buffer: minimum} 1510 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -150 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -150 0 0 {name=l57 sig_type=std_logic lab=xpb}
C {lab_pin.sym} 1470 -180 0 1 {name=l58 sig_type=std_logic lab=xpd}
C {lab_pin.sym} 1470 -120 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 -150 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {buffer: minimum} 1510 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l61 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1220 70 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 130 0 1 {name=l63 sig_type=std_logic lab=xnb}
C {lab_pin.sym} 1220 100 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {matched to M12} 1260 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l65 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1220 220 0 1 {name=l66 sig_type=std_logic lab=xnb}
C {lab_pin.sym} 1220 280 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {matched to M13} 1260 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 100 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 100 0 0 {name=l69 sig_type=std_logic lab=xnb}
C {lab_pin.sym} 1470 70 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 130 0 1 {name=l71 sig_type=std_logic lab=xnd}
C {lab_pin.sym} 1470 100 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {matched to M14} 1510 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 250 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 250 0 0 {name=l73 sig_type=std_logic lab=xnb}
C {lab_pin.sym} 1470 220 0 1 {name=l74 sig_type=std_logic lab=xnd}
C {lab_pin.sym} 1470 280 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 250 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {matched to M15} 1510 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -900 0 0 {name=l77 sig_type=std_logic lab=xpd}
C {lab_pin.sym} 1820 -930 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -870 0 1 {name=l79 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1820 -900 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {NAND: minimum} 1860 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -700 0 0 {name=l81 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1820 -730 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -670 0 1 {name=l83 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1820 -700 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {NAND: minimum} 1860 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -500 0 0 {name=l85 sig_type=std_logic lab=xpd}
C {lab_pin.sym} 1820 -530 0 1 {name=l86 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1820 -470 0 1 {name=l87 sig_type=std_logic lab=stp}
C {lab_pin.sym} 1820 -500 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {NAND: minimum} 1860 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l89 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1820 -330 0 1 {name=l90 sig_type=std_logic lab=stp}
C {lab_pin.sym} 1820 -270 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -300 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {NAND: minimum} 1860 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -900 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -900 0 0 {name=l93 sig_type=std_logic lab=xnd}
C {lab_pin.sym} 2320 -930 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -870 0 1 {name=l95 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2320 -900 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {matched to M20} 2360 -920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -700 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -700 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 -730 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -670 0 1 {name=l99 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2320 -700 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {matched to M21} 2360 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -500 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -500 0 0 {name=l101 sig_type=std_logic lab=xnd}
C {lab_pin.sym} 2320 -530 0 1 {name=l102 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2320 -470 0 1 {name=l103 sig_type=std_logic lab=stn}
C {lab_pin.sym} 2320 -500 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {matched to M22} 2360 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -300 0 0 {name=l105 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 -330 0 1 {name=l106 sig_type=std_logic lab=stn}
C {lab_pin.sym} 2320 -270 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -300 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {matched to M23} 2360 -320 0 0 0.25 0.25 {}
