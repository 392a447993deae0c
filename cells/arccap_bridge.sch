v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
arccap_bridge.sch  --  coarse CDAC, offset unit and excitation driver
=============================================================================} -900 -700 0 0 0.4 0.4 {}
C {iopin.sym} -860 -440 0 0 {name=p1 lab=SENSE}
C {opin.sym} -860 -410 0 0 {name=p2 lab=EXC}
C {ipin.sym} -860 -380 0 0 {name=p3 lab=EXCITE}
C {ipin.sym} -860 -350 0 0 {name=p4 lab=T[6:0]}
C {ipin.sym} -860 -320 0 0 {name=p5 lab=B[2:0]}
C {ipin.sym} -860 -290 0 0 {name=p6 lab=HALF}
C {ipin.sym} -860 -260 0 0 {name=p7 lab=CALUP}
C {ipin.sym} -860 -230 0 0 {name=p8 lab=CALDN}
C {iopin.sym} -860 -200 0 0 {name=p9 lab=VDD}
C {iopin.sym} -860 -170 0 0 {name=p10 lab=VSS}
T {unit array} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -440 0 0 {name=CT6[7:0] model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -470 0 0 {name=l1 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 0 -410 0 0 {name=l2 sig_type=std_logic lab=plate_t6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -440 0 0 {name=CT5[7:0] model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -470 0 0 {name=l3 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 200 -410 0 0 {name=l4 sig_type=std_logic lab=plate_t5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -440 0 0 {name=CT4[7:0] model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -470 0 0 {name=l5 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 400 -410 0 0 {name=l6 sig_type=std_logic lab=plate_t4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -440 0 0 {name=CT3[7:0] model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -470 0 0 {name=l7 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 600 -410 0 0 {name=l8 sig_type=std_logic lab=plate_t3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -440 0 0 {name=CT2[7:0] model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -470 0 0 {name=l9 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 800 -410 0 0 {name=l10 sig_type=std_logic lab=plate_t2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -440 0 0 {name=CT1[7:0] model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -470 0 0 {name=l11 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1000 -410 0 0 {name=l12 sig_type=std_logic lab=plate_t1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -440 0 0 {name=CT0[7:0] model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -470 0 0 {name=l13 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1200 -410 0 0 {name=l14 sig_type=std_logic lab=plate_t0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -240 0 0 {name=CB2[3:0] model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -270 0 0 {name=l15 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 0 -210 0 0 {name=l16 sig_type=std_logic lab=plate_b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -240 0 0 {name=CB1[1:0] model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l17 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 200 -210 0 0 {name=l18 sig_type=std_logic lab=plate_b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -240 0 0 {name=CB0 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -270 0 0 {name=l19 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 400 -210 0 0 {name=l20 sig_type=std_logic lab=plate_b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -240 0 0 {name=COFS model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -270 0 0 {name=l21 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 600 -210 0 0 {name=l22 sig_type=std_logic lab=plate_ofs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -240 0 0 {name=CHALF model=cap_mim_m3_1 W=1.44 L=1.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -270 0 0 {name=l23 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 800 -210 0 0 {name=l24 sig_type=std_logic lab=plate_half}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -240 0 0 {name=CCALUP model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -270 0 0 {name=l25 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1000 -210 0 0 {name=l26 sig_type=std_logic lab=plate_calup}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -240 0 0 {name=CCALDN model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -270 0 0 {name=l27 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1200 -210 0 0 {name=l28 sig_type=std_logic lab=plate_caldn}
T {Every unit that sets a ratio is a 2.1 x 2.1 um MIM cell (Cu, 10.1 fF nominal, 8.3 fF at cap low), so that the
6-bit step stays at 8 fF or more at every corner and dW shifts every group alike. HALF is 1.44 x 1.44 um,
near 0.5 Cu; its error is an offset that two-point calibration removes. Every unit is its own instance,
and so its own mismatch draw.

Layout places the units row by row as below. Each thermometer group and B[2], B[1] sit in pairs that
mirror about the array centre, two units of each group in every quadrant, and a ring of grounded
dummies surrounds the 8 x 8 core.
     T0    T1    T2    T3    T3    T4    T5    T6
     T4    T5    T6    B2    B2    T0    T1    T2
     T6    T5    T4    T3    T2    T1    T0    T6
     T2    T1    T0    B0    B1    T5    T4    T3
     T3    T4    T5    B1   OFS    T0    T1    T2
     T6    T0    T1    T2    T3    T4    T5    T6
     T2    T1    T0    B2    B2    T6    T5    T4
     T6    T5    T4    T3    T3    T2    T1    T0
     --    -- CALUP  HALF    -- CALDN    --    --} 1500 -560 0 0 0.3 0.3 {}
T {layout estimate} 0 -100 0 0 0.4 0.4 {}
T {The bridge is not drawn yet. Magic extracts the kit's 2.1 um MIM unit, as drawn in the residue amplifier's C2,
with 0.553 fF between its plates beside the device (0.281 fF for the 1.44 um HALF unit), so each group carries
that estimate for its units. C2 is simulated extracted, and the ratio of the two arrays then sees the same unit.} 0 -60 0 0 0.3 0.3 {}
C {capa.sym} 0 -40 0 0 {name=CPT6 value=4.424f m=1}
C {lab_pin.sym} 0 -70 0 0 {name=l200 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 0 -10 0 0 {name=l201 sig_type=std_logic lab=plate_t6}
C {capa.sym} 200 -40 0 0 {name=CPT5 value=4.424f m=1}
C {lab_pin.sym} 200 -70 0 0 {name=l202 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 200 -10 0 0 {name=l203 sig_type=std_logic lab=plate_t5}
C {capa.sym} 400 -40 0 0 {name=CPT4 value=4.424f m=1}
C {lab_pin.sym} 400 -70 0 0 {name=l204 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 400 -10 0 0 {name=l205 sig_type=std_logic lab=plate_t4}
C {capa.sym} 600 -40 0 0 {name=CPT3 value=4.424f m=1}
C {lab_pin.sym} 600 -70 0 0 {name=l206 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 600 -10 0 0 {name=l207 sig_type=std_logic lab=plate_t3}
C {capa.sym} 800 -40 0 0 {name=CPT2 value=4.424f m=1}
C {lab_pin.sym} 800 -70 0 0 {name=l208 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 800 -10 0 0 {name=l209 sig_type=std_logic lab=plate_t2}
C {capa.sym} 1000 -40 0 0 {name=CPT1 value=4.424f m=1}
C {lab_pin.sym} 1000 -70 0 0 {name=l210 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1000 -10 0 0 {name=l211 sig_type=std_logic lab=plate_t1}
C {capa.sym} 1200 -40 0 0 {name=CPT0 value=4.424f m=1}
C {lab_pin.sym} 1200 -70 0 0 {name=l212 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1200 -10 0 0 {name=l213 sig_type=std_logic lab=plate_t0}
C {capa.sym} 0 160 0 0 {name=CPB2 value=2.212f m=1}
C {lab_pin.sym} 0 130 0 0 {name=l214 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 0 190 0 0 {name=l215 sig_type=std_logic lab=plate_b2}
C {capa.sym} 200 160 0 0 {name=CPB1 value=1.106f m=1}
C {lab_pin.sym} 200 130 0 0 {name=l216 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 200 190 0 0 {name=l217 sig_type=std_logic lab=plate_b1}
C {capa.sym} 400 160 0 0 {name=CPB0 value=0.553f m=1}
C {lab_pin.sym} 400 130 0 0 {name=l218 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 400 190 0 0 {name=l219 sig_type=std_logic lab=plate_b0}
C {capa.sym} 600 160 0 0 {name=CPOFS value=0.553f m=1}
C {lab_pin.sym} 600 130 0 0 {name=l220 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 600 190 0 0 {name=l221 sig_type=std_logic lab=plate_ofs}
C {capa.sym} 800 160 0 0 {name=CPHALF value=0.281f m=1}
C {lab_pin.sym} 800 130 0 0 {name=l222 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 800 190 0 0 {name=l223 sig_type=std_logic lab=plate_half}
C {capa.sym} 1000 160 0 0 {name=CPCALUP value=0.553f m=1}
C {lab_pin.sym} 1000 130 0 0 {name=l224 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1000 190 0 0 {name=l225 sig_type=std_logic lab=plate_calup}
C {capa.sym} 1200 160 0 0 {name=CPCALDN value=0.553f m=1}
C {lab_pin.sym} 1200 130 0 0 {name=l226 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1200 190 0 0 {name=l227 sig_type=std_logic lab=plate_caldn}
T {plate drivers} 0 980 0 0 0.4 0.4 {}
T {Every group has the same two-inverter driver, so every charge step arrives at the same time.
Input inverter 0.42/0.15 n and 0.84/0.15 p, the minimum, loads its buf_2 with about 2 fF.
Output inverter 1/0.15 n and 2/0.15 p swings an 8 Cu group (81 fF) 10 to 90 % in under 1 ns at every corner.} 0 1030 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPTA[6:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l29 sig_type=std_logic lab=T[6:0]}
C {lab_pin.sym} 20 1170 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1230 0 1 {name=l31 sig_type=std_logic lab=drive_t[6:0]}
C {lab_pin.sym} 20 1200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1290 0 0 {name=MNTA[6:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1290 0 0 {name=l33 sig_type=std_logic lab=T[6:0]}
C {lab_pin.sym} 20 1260 0 1 {name=l34 sig_type=std_logic lab=drive_t[6:0]}
C {lab_pin.sym} 20 1320 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1290 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPTB[6:0] W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l37 sig_type=std_logic lab=drive_t[6:0]}
C {lab_pin.sym} 220 1170 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1230 0 1 {name=l39 sig_type=std_logic lab=plate_t6,plate_t5,plate_t4,plate_t3,plate_t2,plate_t1,plate_t0}
C {lab_pin.sym} 220 1200 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1290 0 0 {name=MNTB[6:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1290 0 0 {name=l41 sig_type=std_logic lab=drive_t[6:0]}
C {lab_pin.sym} 220 1260 0 1 {name=l42 sig_type=std_logic lab=plate_t6,plate_t5,plate_t4,plate_t3,plate_t2,plate_t1,plate_t0}
C {lab_pin.sym} 220 1320 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1290 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MPBA[2:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l45 sig_type=std_logic lab=B[2:0]}
C {lab_pin.sym} 520 1170 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1230 0 1 {name=l47 sig_type=std_logic lab=drive_b[2:0]}
C {lab_pin.sym} 520 1200 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1290 0 0 {name=MNBA[2:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1290 0 0 {name=l49 sig_type=std_logic lab=B[2:0]}
C {lab_pin.sym} 520 1260 0 1 {name=l50 sig_type=std_logic lab=drive_b[2:0]}
C {lab_pin.sym} 520 1320 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1290 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=MPBB[2:0] W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1200 0 0 {name=l53 sig_type=std_logic lab=drive_b[2:0]}
C {lab_pin.sym} 720 1170 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1230 0 1 {name=l55 sig_type=std_logic lab=plate_b2,plate_b1,plate_b0}
C {lab_pin.sym} 720 1200 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1290 0 0 {name=MNBB[2:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1290 0 0 {name=l57 sig_type=std_logic lab=drive_b[2:0]}
C {lab_pin.sym} 720 1260 0 1 {name=l58 sig_type=std_logic lab=plate_b2,plate_b1,plate_b0}
C {lab_pin.sym} 720 1320 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1290 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPHALFA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l61 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 20 1470 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1530 0 1 {name=l63 sig_type=std_logic lab=drive_half}
C {lab_pin.sym} 20 1500 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1590 0 0 {name=MNHALFA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1590 0 0 {name=l65 sig_type=std_logic lab=HALF}
C {lab_pin.sym} 20 1560 0 1 {name=l66 sig_type=std_logic lab=drive_half}
C {lab_pin.sym} 20 1620 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1590 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MPHALFB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=l69 sig_type=std_logic lab=drive_half}
C {lab_pin.sym} 220 1470 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1530 0 1 {name=l71 sig_type=std_logic lab=plate_half}
C {lab_pin.sym} 220 1500 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1590 0 0 {name=MNHALFB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1590 0 0 {name=l73 sig_type=std_logic lab=drive_half}
C {lab_pin.sym} 220 1560 0 1 {name=l74 sig_type=std_logic lab=plate_half}
C {lab_pin.sym} 220 1620 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1590 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=MPCALUPA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1500 0 0 {name=l77 sig_type=std_logic lab=CALUP}
C {lab_pin.sym} 520 1470 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1530 0 1 {name=l79 sig_type=std_logic lab=drive_calup}
C {lab_pin.sym} 520 1500 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 1590 0 0 {name=MNCALUPA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1590 0 0 {name=l81 sig_type=std_logic lab=CALUP}
C {lab_pin.sym} 520 1560 0 1 {name=l82 sig_type=std_logic lab=drive_calup}
C {lab_pin.sym} 520 1620 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1590 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 1500 0 0 {name=MPCALUPB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1500 0 0 {name=l85 sig_type=std_logic lab=drive_calup}
C {lab_pin.sym} 720 1470 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1530 0 1 {name=l87 sig_type=std_logic lab=plate_calup}
C {lab_pin.sym} 720 1500 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 1590 0 0 {name=MNCALUPB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1590 0 0 {name=l89 sig_type=std_logic lab=drive_calup}
C {lab_pin.sym} 720 1560 0 1 {name=l90 sig_type=std_logic lab=plate_calup}
C {lab_pin.sym} 720 1620 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1590 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MPCALDNA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=l93 sig_type=std_logic lab=CALDN}
C {lab_pin.sym} 1020 1470 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1530 0 1 {name=l95 sig_type=std_logic lab=drive_caldn}
C {lab_pin.sym} 1020 1500 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1590 0 0 {name=MNCALDNA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1590 0 0 {name=l97 sig_type=std_logic lab=CALDN}
C {lab_pin.sym} 1020 1560 0 1 {name=l98 sig_type=std_logic lab=drive_caldn}
C {lab_pin.sym} 1020 1620 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1590 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPCALDNB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l101 sig_type=std_logic lab=drive_caldn}
C {lab_pin.sym} 1220 1470 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1530 0 1 {name=l103 sig_type=std_logic lab=plate_caldn}
C {lab_pin.sym} 1220 1500 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1590 0 0 {name=MNCALDNB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1590 0 0 {name=l105 sig_type=std_logic lab=drive_caldn}
C {lab_pin.sym} 1220 1560 0 1 {name=l106 sig_type=std_logic lab=plate_caldn}
C {lab_pin.sym} 1220 1620 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1590 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MPOFSA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=l109 sig_type=std_logic lab=EXCITE}
C {lab_pin.sym} 1520 1470 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1530 0 1 {name=l111 sig_type=std_logic lab=drive_ofs}
C {lab_pin.sym} 1520 1500 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1590 0 0 {name=MNOFSA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1590 0 0 {name=l113 sig_type=std_logic lab=EXCITE}
C {lab_pin.sym} 1520 1560 0 1 {name=l114 sig_type=std_logic lab=drive_ofs}
C {lab_pin.sym} 1520 1620 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1590 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1500 0 0 {name=MPOFSB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1500 0 0 {name=l117 sig_type=std_logic lab=drive_ofs}
C {lab_pin.sym} 1720 1470 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 1530 0 1 {name=l119 sig_type=std_logic lab=plate_ofs}
C {lab_pin.sym} 1720 1500 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1590 0 0 {name=MNOFSB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1590 0 0 {name=l121 sig_type=std_logic lab=drive_ofs}
C {lab_pin.sym} 1720 1560 0 1 {name=l122 sig_type=std_logic lab=plate_ofs}
C {lab_pin.sym} 1720 1620 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1590 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {OFS follows EXCITE, so the offset unit rises with the excitation step.} 1500 1420 0 0 0.3 0.3 {}
T {excitation driver} 0 1900 0 0 0.4 0.4 {}
T {Output inverter 4/0.15 n and 10/0.15 p in two fingers drives the 1 pF pad and a 0.5 pF sensor in 1.9 ns (2.4 ns at slow).
Input inverter 1/0.15 n and 2.5/0.15 p keeps the fan-out near 4.} 0 1950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MPEXCA W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l125 sig_type=std_logic lab=EXCITE}
C {lab_pin.sym} 20 2070 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2130 0 1 {name=l127 sig_type=std_logic lab=drive_exc}
C {lab_pin.sym} 20 2100 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2190 0 0 {name=MNEXCA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2190 0 0 {name=l129 sig_type=std_logic lab=EXCITE}
C {lab_pin.sym} 20 2160 0 1 {name=l130 sig_type=std_logic lab=drive_exc}
C {lab_pin.sym} 20 2220 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2190 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2100 0 0 {name=MPEXCB W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2100 0 0 {name=l133 sig_type=std_logic lab=drive_exc}
C {lab_pin.sym} 220 2070 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2130 0 1 {name=l135 sig_type=std_logic lab=EXC}
C {lab_pin.sym} 220 2100 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2190 0 0 {name=MNEXCB W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2190 0 0 {name=l137 sig_type=std_logic lab=drive_exc}
C {lab_pin.sym} 220 2160 0 1 {name=l138 sig_type=std_logic lab=EXC}
C {lab_pin.sym} 220 2220 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2190 0 1 {name=l140 sig_type=std_logic lab=VSS}
