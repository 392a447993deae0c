v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
arccap_finedac.sch  --  8-bit fine CDAC with sampling switch
=============================================================================} -900 -700 0 0 0.4 0.4 {}
C {iopin.sym} -860 -440 0 0 {name=p1 lab=RES}
C {iopin.sym} -860 -410 0 0 {name=p2 lab=TOP}
C {ipin.sym} -860 -380 0 0 {name=p3 lab=SMP}
C {ipin.sym} -860 -350 0 0 {name=p4 lab=F[7:0]}
C {iopin.sym} -860 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -860 -290 0 0 {name=p6 lab=VSS}
T {unit array} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -440 0 0 {name=CF7[127:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -470 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 -410 0 0 {name=l2 sig_type=std_logic lab=plate_f7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -440 0 0 {name=CF6[63:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -470 0 0 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 200 -410 0 0 {name=l4 sig_type=std_logic lab=plate_f6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -440 0 0 {name=CF5[31:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -470 0 0 {name=l5 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 400 -410 0 0 {name=l6 sig_type=std_logic lab=plate_f5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -440 0 0 {name=CF4[15:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -470 0 0 {name=l7 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 600 -410 0 0 {name=l8 sig_type=std_logic lab=plate_f4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -440 0 0 {name=CF3[7:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -470 0 0 {name=l9 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 800 -410 0 0 {name=l10 sig_type=std_logic lab=plate_f3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -440 0 0 {name=CF2[3:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -470 0 0 {name=l11 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1000 -410 0 0 {name=l12 sig_type=std_logic lab=plate_f2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -440 0 0 {name=CF1[1:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -470 0 0 {name=l13 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1200 -410 0 0 {name=l14 sig_type=std_logic lab=plate_f1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -440 0 0 {name=CF0 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -470 0 0 {name=l15 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1400 -410 0 0 {name=l16 sig_type=std_logic lab=plate_f0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -440 0 0 {name=CA[256:0] model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -470 0 0 {name=l17 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1600 -410 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {Units are 1 x 1 um MIM cells, 2.645 fF nominal, each its own instance and mismatch draw. F[k] switches 2^k units, 255 in all.
The attenuation units (CA) are the same cell as the switched ones, so the fine span tracks the coarse step across
capacitor corners. With the other capacitance on TOP (10 fF of wire, 5.3 fF of comparator input in reset and 1.6 fF
of switch junction and overlap, 16.9 fF in all) 251 of them would make 256 codes move TOP by VDD/2. The residue is
1.1 % short of VDD/4 per coarse unit (finite op-amp gain at a noise gain near 60, and the plate parasitic across C2),
so 257 units shrink the fine step by the same amount and put the span at 127.8 to 128.0 codes per unit at tt, slow and fast.
Layout deals point-symmetric pairs from the array centre outwards to the bits and the attenuation units, F[0] and one
attenuation unit share the centre pair, and the 512 sites of the 16 x 32 array take the 255 bit units and the 257
attenuation units, with a ring of grounded dummies around it.} 0 -360 0 0 0.3 0.3 {}
T {plate drivers} 0 1480 0 0 0.4 0.4 {}
T {All bits have the same driver, so they switch together. Input inverter 0.42/0.15 n and 0.84/0.15 p, the minimum.
Output inverter 1/0.15 n and 2/0.15 p swings F[7] (128 units, 340 fF) 10 to 90 % in 1.0 ns (1.5 ns at slow).} 0 1530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MPFA[7:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1700 0 0 {name=l19 sig_type=std_logic lab=F[7:0]}
C {lab_pin.sym} 20 1670 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1730 0 1 {name=l21 sig_type=std_logic lab=drive_f[7:0]}
C {lab_pin.sym} 20 1700 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1790 0 0 {name=MNFA[7:0] W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1790 0 0 {name=l23 sig_type=std_logic lab=F[7:0]}
C {lab_pin.sym} 20 1760 0 1 {name=l24 sig_type=std_logic lab=drive_f[7:0]}
C {lab_pin.sym} 20 1820 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1790 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MPFB[7:0] W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1700 0 0 {name=l27 sig_type=std_logic lab=drive_f[7:0]}
C {lab_pin.sym} 220 1670 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1730 0 1 {name=l29 sig_type=std_logic lab=plate_f7,plate_f6,plate_f5,plate_f4,plate_f3,plate_f2,plate_f1,plate_f0}
C {lab_pin.sym} 220 1700 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1790 0 0 {name=MNFB[7:0] W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1790 0 0 {name=l31 sig_type=std_logic lab=drive_f[7:0]}
C {lab_pin.sym} 220 1760 0 1 {name=l32 sig_type=std_logic lab=plate_f7,plate_f6,plate_f5,plate_f4,plate_f3,plate_f2,plate_f1,plate_f0}
C {lab_pin.sym} 220 1820 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1790 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {sampling switch} 0 1980 0 0 0.4 0.4 {}
T {Low-threshold transmission gate, 1/0.15 n and 2/0.35 p (the shortest lvt pfet). Standard devices pass almost nothing near 0.9 V
at 1.7 V and -40 C (about 400 kohm), these give 11 kohm at worst, which settles TOP to 0.1 LSB well inside 500 ns into 1.35 pF.
It is kept this small because its junctions count against the capacitance on TOP and its channel charge lands on TOP when it opens.
When off, each gate lies beyond its source by the signal's distance from the rail, so lvt leakage stays small.
SMP inverter: minimum.} 0 2030 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPSMP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l35 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 20 2170 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2230 0 1 {name=l37 sig_type=std_logic lab=smp_b}
C {lab_pin.sym} 20 2200 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2290 0 0 {name=MNSMP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2290 0 0 {name=l39 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 20 2260 0 1 {name=l40 sig_type=std_logic lab=smp_b}
C {lab_pin.sym} 20 2320 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2290 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2200 0 0 {name=MPSW W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2200 0 0 {name=l43 sig_type=std_logic lab=smp_b}
C {lab_pin.sym} 320 2170 0 1 {name=l44 sig_type=std_logic lab=RES}
C {lab_pin.sym} 320 2230 0 1 {name=l45 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 320 2200 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2290 0 0 {name=MNSW W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2290 0 0 {name=l47 sig_type=std_logic lab=SMP}
C {lab_pin.sym} 320 2260 0 1 {name=l48 sig_type=std_logic lab=RES}
C {lab_pin.sym} 320 2320 0 1 {name=l49 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 320 2290 0 1 {name=l50 sig_type=std_logic lab=VSS}
