* =============================================================================
* arccap_core.spice  --  converter core: analog blocks and interface cells
* =============================================================================

.subckt arccap_core SENSE EXC VREF IBIAS
+ RST MIL EXCITE T[6] T[5] T[4] T[3] T[2] T[1]
+ T[0] B[2] B[1] B[0] HALF CALUP CALDN SMP F[7]
+ F[6] F[5] F[4] F[3] F[2] F[1] F[0] CMPCLK CMP
+ VDD VSS

* ---------------------------------------------------------------- analog blocks

xbridge  SENSE EXC excite_b t_6_b t_5_b t_4_b t_3_b t_2_b t_1_b t_0_b b_2_b b_1_b b_0_b
+ half_b calup_b caldn_b VDD VSS arccap_bridge
xresamp  SENSE RES RES VREF rst_b mil_b vbn vbnc VDD VSS arccap_resamp
xfinedac RES TOP smp_b f_7_b f_6_b f_5_b f_4_b f_3_b f_2_b f_1_b f_0_b VDD VSS arccap_finedac
xcomp    TOP VREF cmpclk_b cmp_raw VDD VSS arccap_comparator
xbias    IBIAS vbn vbnc VDD VSS arccap_bias
xwires   SENSE RES TOP VREF EXC cmp_raw VSS arccap_wires

* ---------------------------------------------------------------- reference decoupling

* 20 pF holds VREF against the 1 kohm feed: four 50 x 50 um MIM plates of 5 pF
xcref0   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref1   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref2   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref3   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ---------------------------------------------------------------- interface cells

* buf_2 gives about 5 ns edges into the leaves' driver inputs
xbuf_rst      RST     VSS VSS VDD VDD rst_b     sky130_fd_sc_hd__buf_2
xbuf_mil      MIL     VSS VSS VDD VDD mil_b     sky130_fd_sc_hd__buf_2
xbuf_excite   EXCITE  VSS VSS VDD VDD excite_b  sky130_fd_sc_hd__buf_2
xbuf_t6       T[6]    VSS VSS VDD VDD t_6_b     sky130_fd_sc_hd__buf_2
xbuf_t5       T[5]    VSS VSS VDD VDD t_5_b     sky130_fd_sc_hd__buf_2
xbuf_t4       T[4]    VSS VSS VDD VDD t_4_b     sky130_fd_sc_hd__buf_2
xbuf_t3       T[3]    VSS VSS VDD VDD t_3_b     sky130_fd_sc_hd__buf_2
xbuf_t2       T[2]    VSS VSS VDD VDD t_2_b     sky130_fd_sc_hd__buf_2
xbuf_t1       T[1]    VSS VSS VDD VDD t_1_b     sky130_fd_sc_hd__buf_2
xbuf_t0       T[0]    VSS VSS VDD VDD t_0_b     sky130_fd_sc_hd__buf_2
xbuf_b2       B[2]    VSS VSS VDD VDD b_2_b     sky130_fd_sc_hd__buf_2
xbuf_b1       B[1]    VSS VSS VDD VDD b_1_b     sky130_fd_sc_hd__buf_2
xbuf_b0       B[0]    VSS VSS VDD VDD b_0_b     sky130_fd_sc_hd__buf_2
xbuf_half     HALF    VSS VSS VDD VDD half_b    sky130_fd_sc_hd__buf_2
xbuf_calup    CALUP   VSS VSS VDD VDD calup_b   sky130_fd_sc_hd__buf_2
xbuf_caldn    CALDN   VSS VSS VDD VDD caldn_b   sky130_fd_sc_hd__buf_2
xbuf_smp      SMP     VSS VSS VDD VDD smp_b     sky130_fd_sc_hd__buf_2
xbuf_f7       F[7]    VSS VSS VDD VDD f_7_b     sky130_fd_sc_hd__buf_2
xbuf_f6       F[6]    VSS VSS VDD VDD f_6_b     sky130_fd_sc_hd__buf_2
xbuf_f5       F[5]    VSS VSS VDD VDD f_5_b     sky130_fd_sc_hd__buf_2
xbuf_f4       F[4]    VSS VSS VDD VDD f_4_b     sky130_fd_sc_hd__buf_2
xbuf_f3       F[3]    VSS VSS VDD VDD f_3_b     sky130_fd_sc_hd__buf_2
xbuf_f2       F[2]    VSS VSS VDD VDD f_2_b     sky130_fd_sc_hd__buf_2
xbuf_f1       F[1]    VSS VSS VDD VDD f_1_b     sky130_fd_sc_hd__buf_2
xbuf_f0       F[0]    VSS VSS VDD VDD f_0_b     sky130_fd_sc_hd__buf_2
xbuf_cmpclk   CMPCLK  VSS VSS VDD VDD cmpclk_b  sky130_fd_sc_hd__buf_2
xbuf_cmp      cmp_raw VSS VSS VDD VDD CMP       sky130_fd_sc_hd__buf_2

.ends arccap_core
