arrays -- coarse and fine CDAC charge steps, edges and sampling
* =============================================================================
* arrays.sp  --  coarse and fine CDAC block bench
* =============================================================================

.option num_threads=1
.option reltol=1e-4 method=gear
.include $ROOT/cells/arccap_wires.spice

* ---------------------------------------------------------------- supplies, bias and reference

Vdd    VDD    0      {vdd}
Vss    VSS    0      0
Vhigh  high   0      {vdd}
Vlow   low    0      0
Ibench VDD    ibias  10u
Xbias  ibias vbn vbnc VDD VSS arccap_bias

* bench reference through 1 kohm onto 20 pF of MIM, as in the core
Vref   vref_src 0    0.9
Rref   vref_src vref 1k
Xcref0 vref VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
Xcref1 vref VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
Xcref2 vref VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
Xcref3 vref VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* ---------------------------------------------------------------- logic drive

* Each line: bench PWL, 1 kohm, sky130_fd_sc_hd__buf_2, block pin
.subckt logic_line source line VDD VSS
Rsource source input 1k
Xbuffer input VSS VSS VDD VDD line sky130_fd_sc_hd__buf_2
.ends logic_line

* The amplifier resets until 3 us, so the large EXC and group edges are
* taken while the reset loop holds SENSE. Every step after 3 us is about one
* unit, because a unit moves RES by VDD/4.
*   1 us   EXCITE 0 -> 1            EXC and OFS rise
*   1.5 us T[0] 1 -> 0              plate fall
*   2 us   T[0] 0 -> 1              plate rise
*   2.5 us EXCITE 1 -> 0            EXC fall
*   3 us   RST falls, MIL at 3.1 us, SMP closes at 3.2 us
*   4 us   CALUP 0 -> 1             RES down one unit
*   6 us   T[0] 1 -> 0, B 0 -> 7    RES up by the group less the binary bits
*   8 us   HALF 1 -> 0              RES up half a unit
Vrst    src_rst    0  pwl(0 {vdd} 3u {vdd} 3.001u 0)
Vmil    src_mil    0  pwl(0 {vdd} 3.1u {vdd} 3.101u 0)
Vexcite src_excite 0  pwl(0 0 1u 0 1.001u {vdd} 2.5u {vdd} 2.501u 0)
Vt0     src_t0     0  pwl(0 {vdd} 1.5u {vdd} 1.501u 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0)
Vbin    src_bin    0  pwl(0 0 6u 0 6.001u {vdd})
Vcalup  src_calup  0  pwl(0 0 4u 0 4.001u {vdd})
Vhalf   src_half   0  pwl(0 {vdd} 8u {vdd} 8.001u 0 10.5u 0 10.501u {vdd})

Xl_rst    src_rst    rst    VDD VSS logic_line
Xl_mil    src_mil    mil    VDD VSS logic_line
Xl_excite src_excite excite VDD VSS logic_line
Xl_t6     high       t6     VDD VSS logic_line
Xl_t5     high       t5     VDD VSS logic_line
Xl_t4     high       t4     VDD VSS logic_line
Xl_t3     high       t3     VDD VSS logic_line
Xl_t2     high       t2     VDD VSS logic_line
Xl_t1     high       t1     VDD VSS logic_line
Xl_t0     src_t0     t0     VDD VSS logic_line
Xl_b2     src_bin    b2     VDD VSS logic_line
Xl_b1     src_bin    b1     VDD VSS logic_line
Xl_b0     src_bin    b0     VDD VSS logic_line
Xl_half   src_half   half   VDD VSS logic_line
Xl_calup  src_calup  calup  VDD VSS logic_line
Xl_caldn  high       caldn  VDD VSS logic_line

* fine CDAC sequence
*   10 us   SMP opens, pedestal
*   10.5 us HALF 0 -> 1, RES down half a unit, droop across the open switch
*   11 us   F 128 -> 0
*   12 us   F 0 -> 128
*   13 us   F 128 -> 255
Vsmp    src_smp    0  pwl(0 0 3.2u 0 3.201u {vdd} 10u {vdd} 10.001u 0)
Vf7     src_f7     0  pwl(0 {vdd} 11u {vdd} 11.001u 0 12u 0 12.001u {vdd})
Vflow   src_flow   0  pwl(0 0 13u 0 13.001u {vdd})

Xl_smp    src_smp    smp    VDD VSS logic_line
Xl_clk    low        clk    VDD VSS logic_line
Xl_f7     src_f7     f7     VDD VSS logic_line
Xl_f6     src_flow   f6     VDD VSS logic_line
Xl_f5     src_flow   f5     VDD VSS logic_line
Xl_f4     src_flow   f4     VDD VSS logic_line
Xl_f3     src_flow   f3     VDD VSS logic_line
Xl_f2     src_flow   f2     VDD VSS logic_line
Xl_f1     src_flow   f1     VDD VSS logic_line
Xl_f0     src_flow   f0     VDD VSS logic_line

* ---------------------------------------------------------------- coarse CDAC and residue amplifier

Xbridge sense exc excite t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 half calup caldn VDD VSS arccap_bridge
Csensor exc   sense 500f
Cpad    sense VSS   1p
Cexc    exc   VSS   1p
Xresamp sense res res vref rst mil vbn vbnc VDD VSS arccap_resamp

* ---------------------------------------------------------------- fine CDAC and comparator

* The comparator is held in reset, as it is whenever F moves.
Xfine   res top smp f7 f6 f5 f4 f3 f2 f1 f0 VDD VSS arccap_finedac
Xcomp   top vref clk decision VDD VSS arccap_comparator
Xcload  decision VSS VSS VDD VDD decision_b sky130_fd_sc_hd__buf_2
Xwires  sense res top vref exc decision VSS arccap_wires

* ---------------------------------------------------------------- measures

.control
set num_threads=1
save v(VDD) v(res) v(exc) v(top) v(xbridge.plate_t0) v(xfine.plate_f7)
tran 5n 14u

let supply = -1
meas tran supply find v(VDD) at=1u
let low  = 0.1*supply
let high = 0.9*supply

* coarse steps at RES, read 50 ns before the next edge
let res_start = -1
let res_unit = -1
let res_group = -1
let res_half = -1
meas tran res_start  find v(res) at=3.95u
meas tran res_unit   find v(res) at=5.95u
meas tran res_group  find v(res) at=7.95u
meas tran res_half   find v(res) at=9.95u

* edges, 10 to 90 %; a failed one stays at -1 and measure_slowest refuses it
let plate_fall = -1
let plate_rise = -1
let exc_rise = -1
let exc_fall = -1
let fine_fall = -1
meas tran plate_fall trig v(xbridge.plate_t0) val=$&high fall=1 targ v(xbridge.plate_t0) val=$&low fall=1
meas tran plate_rise trig v(xbridge.plate_t0) val=$&low rise=1 targ v(xbridge.plate_t0) val=$&high rise=1
meas tran exc_rise   trig v(exc) val=$&low rise=1 targ v(exc) val=$&high rise=1
meas tran exc_fall   trig v(exc) val=$&high fall=1 targ v(exc) val=$&low fall=1
meas tran fine_fall  trig v(xfine.plate_f7) val=$&high fall=1 targ v(xfine.plate_f7) val=$&low fall=1
compose slowest_times values $&plate_fall $&plate_rise $&exc_rise $&exc_fall $&fine_fall
.include $ROOT/benches/measure_slowest.inc

* sampling and fine steps
let top_res = -1
let top_hold = -1
let top_128 = -1
let top_0 = -1
let top_128b = -1
let top_255 = -1
meas tran top_res    find v(top) at=9.95u
meas tran top_hold   find v(top) at=10.45u
meas tran top_128    find v(top) at=10.95u
meas tran top_0      find v(top) at=11.95u
meas tran top_128b   find v(top) at=12.95u
meas tran top_255    find v(top) at=13.95u

let unit_step_mv    = 1000*(res_start - res_unit)
let group_excess_mv = 1000*(res_group - res_unit)
let half_step_mv    = 1000*(res_half - res_group)
let group_ratio     = group_excess_mv/unit_step_mv
let half_ratio      = half_step_mv/unit_step_mv
let edge_ns         = 1e9*slowest_time
let fine_down_mv    = 1000*(top_0 - top_128)
let fine_up_mv      = 1000*(top_255 - top_128b)
let fine_span_ratio = (top_255 - top_128b - top_0 + top_128)*(256/255)/(supply/2)
let smp_pedestal_mv = 1000*(top_hold - top_res)
let smp_droop_mv    = 1000*(top_128 - top_hold)
echo "unit_step_mv = $&unit_step_mv"
echo "group_excess_mv = $&group_excess_mv"
echo "half_step_mv = $&half_step_mv"
echo "group_ratio = $&group_ratio"
echo "half_ratio = $&half_ratio"
echo "edge_ns = $&edge_ns"
echo "fine_down_mv = $&fine_down_mv"
echo "fine_up_mv = $&fine_up_mv"
echo "fine_span_ratio = $&fine_span_ratio"
echo "smp_pedestal_mv = $&smp_pedestal_mv"
echo "smp_droop_mv = $&smp_droop_mv"
.endc

.end
