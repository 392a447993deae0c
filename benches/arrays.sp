arrays -- coarse and fine CDAC charge steps, edges and sampling
* =============================================================================
* arrays.sp  --  coarse and fine CDAC block bench
* =============================================================================

.option num_threads=1
.option reltol=1e-5 vntol=1e-9 abstol=1e-14 chgtol=1e-18 method=gear

* ---------------------------------------------------------------- models and cells

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supplies

Vdd   VDD   0  {vdd}
Vss   VSS   0  0
Vhigh high  0  {vdd}
Vlow  low   0  0

* ---------------------------------------------------------------- logic drive

* Each line: bench PWL, 1 kohm, sky130_fd_sc_hd__buf_2, block pin
.subckt logic_line source line VDD VSS
Rsource source input 1k
Xbuffer input VSS VSS VDD VDD line sky130_fd_sc_hd__buf_2
.ends logic_line

* coarse CDAC sequence
*   1 us  T[0] 1 -> 0        8 Cu
*   2 us  B[2:0] 7 -> 0      7 Cu
*   3 us  CALDN 1 -> 0       1 Cu
*   4 us  HALF 1 -> 0        half unit
*   5 us  EXCITE 0 -> 1      EXC rise, OFS
*   6 us  T[0] 0 -> 1        plate rise
*   7 us  EXCITE 1 -> 0      EXC fall
Vt0     src_t0     0  pwl(0 {vdd} 1u {vdd} 1.001u 0 6u 0 6.001u {vdd})
Vbin    src_bin    0  pwl(0 {vdd} 2u {vdd} 2.001u 0)
Vcaldn  src_caldn  0  pwl(0 {vdd} 3u {vdd} 3.001u 0)
Vhalf   src_half   0  pwl(0 {vdd} 4u {vdd} 4.001u 0)
Vexcite src_excite 0  pwl(0 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0)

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
Xl_calup  low        calup  VDD VSS logic_line
Xl_caldn  src_caldn  caldn  VDD VSS logic_line

* fine CDAC sequence
*   1 us    RES 1.35 -> 0.9 V with SMP closed, settling
*   2 us    SMP opens, pedestal
*   2.5 us  RES back to 1.35 V, droop across the open switch
*   3 us    F 128 -> 0
*   4 us    F 0 -> 128
*   5 us    F 128 -> 255
Vsmp    src_smp    0  pwl(0 {vdd} 2u {vdd} 2.001u 0)
Vf7     src_f7     0  pwl(0 {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})
Vflow   src_flow   0  pwl(0 0 5u 0 5.001u {vdd})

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

* ---------------------------------------------------------------- coarse CDAC

* Bench virtual ground: 10 pF holds the injected charge as a voltage, and
* 100 Gohm to mid-rail only sets its operating point.
Xbridge sense exc excite t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 half calup caldn VDD VSS arccap_bridge
Cground sense 0   10p
Rground sense mid 100G
Vmid    mid   0   {vdd/2}
Csensor exc   sense 500f
Cpad    exc   0   1p

* ---------------------------------------------------------------- fine CDAC

* RES from a bench source through 1 kohm. TOP carries the comparator, held
* in reset as it is whenever F moves, and 10 fF of estimated wire.
Xfine   res top smp f7 f6 f5 f4 f3 f2 f1 f0 VDD VSS arccap_finedac
Vres    res_src 0 pwl(0 1.35 1u 1.35 1.005u 0.9 2.5u 0.9 2.505u 1.35)
Rres    res_src res 1k
Xcomp   top vref clk decision VDD VSS arccap_comparator
Cnext   decision 0 3f
Vref    vref_src 0 0.9
Rref    vref_src vref 1k
Cref    vref 0 20p
Cwire   top 0 10f

* ---------------------------------------------------------------- measures

.save v(VDD) v(sense) v(exc) v(top) v(res) v(xbridge.plate_t0) v(xfine.plate_f7)
.tran 5n 8u

.control
run

meas tran supply     find v(VDD) at=1u
let low  = 0.1*supply
let high = 0.9*supply
let near = 0.9 + supply/5120

* coarse steps, read 50 ns before the next edge
meas tran s_0        find v(sense) at=0.95u
meas tran s_t0       find v(sense) at=1.95u
meas tran s_bin      find v(sense) at=2.95u
meas tran s_cal      find v(sense) at=3.95u
meas tran s_half     find v(sense) at=4.95u

* edges, 10 to 90 %
meas tran plate_fall trig v(xbridge.plate_t0) val=$&high fall=1 targ v(xbridge.plate_t0) val=$&low fall=1
meas tran plate_rise trig v(xbridge.plate_t0) val=$&low rise=1 targ v(xbridge.plate_t0) val=$&high rise=1
meas tran exc_rise   trig v(exc) val=$&low rise=1 targ v(exc) val=$&high rise=1
meas tran exc_fall   trig v(exc) val=$&high fall=1 targ v(exc) val=$&low fall=1
meas tran fine_fall  trig v(xfine.plate_f7) val=$&high fall=1 targ v(xfine.plate_f7) val=$&low fall=1

* sampling and fine steps
meas tran top_res    find v(res) at=1.95u
meas tran smp_settle trig at=1.005u targ v(top) val=$&near fall=1
meas tran top_hold   find v(top) at=2.45u
meas tran top_128    find v(top) at=2.95u
meas tran top_0      find v(top) at=3.95u
meas tran top_128b   find v(top) at=4.95u
meas tran top_255    find v(top) at=5.95u

let group_step_mv   = 1000*(s_0 - s_t0)
let binary_step_mv  = 1000*(s_t0 - s_bin)
let unit_step_mv    = 1000*(s_bin - s_cal)
let half_step_mv    = 1000*(s_cal - s_half)
let group_ratio     = group_step_mv/(binary_step_mv + unit_step_mv)
let half_ratio      = half_step_mv/unit_step_mv
compose edges values $&plate_fall $&plate_rise $&exc_rise $&exc_fall $&fine_fall
let edge_ns         = 1e9*vecmax(edges)
let fine_down_mv    = 1000*(top_0 - top_128)
let fine_up_mv      = 1000*(top_255 - top_128b)
let fine_span_ratio = (top_255 - top_128b - top_0 + top_128)*(256/255)/(supply/2)
let smp_settle_ns   = 1e9*smp_settle
let smp_pedestal_mv = 1000*(top_hold - top_res)
let smp_droop_mv    = 1000*(top_128b - top_hold)
echo "group_step_mv = $&group_step_mv"
echo "binary_step_mv = $&binary_step_mv"
echo "unit_step_mv = $&unit_step_mv"
echo "group_ratio = $&group_ratio"
echo "half_ratio = $&half_ratio"
echo "edge_ns = $&edge_ns"
echo "fine_down_mv = $&fine_down_mv"
echo "fine_up_mv = $&fine_up_mv"
echo "fine_span_ratio = $&fine_span_ratio"
echo "smp_settle_ns = $&smp_settle_ns"
echo "smp_pedestal_mv = $&smp_pedestal_mv"
echo "smp_droop_mv = $&smp_droop_mv"
.endc

.end
