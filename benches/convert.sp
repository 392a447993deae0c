* convert: whole converter at one corner, five sensors in one run
* =============================================================================
* convert.sp  --  transistor conversions for two-point calibration
* =============================================================================

.option num_threads=1
.include $ROOT/cells/arccap_core.spice
.include $ROOT/cells/arccap_wires.spice
.include $ROOT/benches/converter_unit.spice

* coarse unit cell at this corner
.param cu_cell = {sw_cap_mim_ca*(2.1 + sw_cap_mim_dw*1e6)**2}

* ---------------------------------------------------------------- clock and controls

* 1 MHz with 2 ns edges through 50 ohm into 2 pF of pad and wire
vclk    clk_source   0      pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk    clk_source   clk    50
cclk    clk          0      2p
vreset  reset_source 0      pwl(0 0 1u 0 1.002u {vdd})
rreset  reset_source rst_n  1k
creset  rst_n        0      1p
vstart  start_source 0      pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0)
rstart  start_source start  1k
cstart  start        0      1p
vcal    cal          0      0

* ---------------------------------------------------------------- sequencers

acontrol [clk rst_n start cal] [clk_d rst_n_d start_d cal_d] logic_in
abank [clk_d rst_n_d start_d cal_d
+ cmp_0 cmp_40 cmp_250 cmp_480 cmp_500
+ ] [
+ rst_0 mil_0 exc_0 t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0
+ b2_0 b1_0 b0_0 half_0 calup_0 caldn_0 smp_0 f7_0 f6_0 f5_0
+ f4_0 f3_0 f2_0 f1_0 f0_0 cmpclk_0 c12_0 c11_0 c10_0 c9_0
+ c8_0 c7_0 c6_0 c5_0 c4_0 c3_0 c2_0 c1_0 c0_0 done_0
+ over_0
+ rst_40 mil_40 exc_40 t6_40 t5_40 t4_40 t3_40 t2_40 t1_40 t0_40
+ b2_40 b1_40 b0_40 half_40 calup_40 caldn_40 smp_40 f7_40 f6_40 f5_40
+ f4_40 f3_40 f2_40 f1_40 f0_40 cmpclk_40 c12_40 c11_40 c10_40 c9_40
+ c8_40 c7_40 c6_40 c5_40 c4_40 c3_40 c2_40 c1_40 c0_40 done_40
+ over_40
+ rst_250 mil_250 exc_250 t6_250 t5_250 t4_250 t3_250 t2_250 t1_250 t0_250
+ b2_250 b1_250 b0_250 half_250 calup_250 caldn_250 smp_250 f7_250 f6_250 f5_250
+ f4_250 f3_250 f2_250 f1_250 f0_250 cmpclk_250 c12_250 c11_250 c10_250 c9_250
+ c8_250 c7_250 c6_250 c5_250 c4_250 c3_250 c2_250 c1_250 c0_250 done_250
+ over_250
+ rst_480 mil_480 exc_480 t6_480 t5_480 t4_480 t3_480 t2_480 t1_480 t0_480
+ b2_480 b1_480 b0_480 half_480 calup_480 caldn_480 smp_480 f7_480 f6_480 f5_480
+ f4_480 f3_480 f2_480 f1_480 f0_480 cmpclk_480 c12_480 c11_480 c10_480 c9_480
+ c8_480 c7_480 c6_480 c5_480 c4_480 c3_480 c2_480 c1_480 c0_480 done_480
+ over_480
+ rst_500 mil_500 exc_500 t6_500 t5_500 t4_500 t3_500 t2_500 t1_500 t0_500
+ b2_500 b1_500 b0_500 half_500 calup_500 caldn_500 smp_500 f7_500 f6_500 f5_500
+ f4_500 f3_500 f2_500 f1_500 f0_500 cmpclk_500 c12_500 c11_500 c10_500 c9_500
+ c8_500 c7_500 c6_500 c5_500 c4_500 c3_500 c2_500 c1_500 c0_500 done_500
+ over_500
+ ] sequencer_bank
.model sequencer_bank d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/arccap_bank5.vvp"]

* ---------------------------------------------------------------- converters

vsup_0 vdd_0 0 {vdd}
xu_0
+ rst_0 mil_0 exc_0 t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0
+ b2_0 b1_0 b0_0 half_0 calup_0 caldn_0 smp_0 f7_0 f6_0 f5_0
+ f4_0 f3_0 f2_0 f1_0 f0_0 cmpclk_0 c12_0 c11_0 c10_0 c9_0
+ c8_0 c7_0 c6_0 c5_0 c4_0 c3_0 c2_0 c1_0 c0_0 done_0
+ over_0
+ cmp_0 vdd_0 0 converter_unit cs=0

vsup_40 vdd_40 0 {vdd}
xu_40
+ rst_40 mil_40 exc_40 t6_40 t5_40 t4_40 t3_40 t2_40 t1_40 t0_40
+ b2_40 b1_40 b0_40 half_40 calup_40 caldn_40 smp_40 f7_40 f6_40 f5_40
+ f4_40 f3_40 f2_40 f1_40 f0_40 cmpclk_40 c12_40 c11_40 c10_40 c9_40
+ c8_40 c7_40 c6_40 c5_40 c4_40 c3_40 c2_40 c1_40 c0_40 done_40
+ over_40
+ cmp_40 vdd_40 0 converter_unit cs=40f

vsup_250 vdd_250 0 {vdd}
xu_250
+ rst_250 mil_250 exc_250 t6_250 t5_250 t4_250 t3_250 t2_250 t1_250 t0_250
+ b2_250 b1_250 b0_250 half_250 calup_250 caldn_250 smp_250 f7_250 f6_250 f5_250
+ f4_250 f3_250 f2_250 f1_250 f0_250 cmpclk_250 c12_250 c11_250 c10_250 c9_250
+ c8_250 c7_250 c6_250 c5_250 c4_250 c3_250 c2_250 c1_250 c0_250 done_250
+ over_250
+ cmp_250 vdd_250 0 converter_unit cs=250f

vsup_480 vdd_480 0 {vdd}
xu_480
+ rst_480 mil_480 exc_480 t6_480 t5_480 t4_480 t3_480 t2_480 t1_480 t0_480
+ b2_480 b1_480 b0_480 half_480 calup_480 caldn_480 smp_480 f7_480 f6_480 f5_480
+ f4_480 f3_480 f2_480 f1_480 f0_480 cmpclk_480 c12_480 c11_480 c10_480 c9_480
+ c8_480 c7_480 c6_480 c5_480 c4_480 c3_480 c2_480 c1_480 c0_480 done_480
+ over_480
+ cmp_480 vdd_480 0 converter_unit cs=480f

vsup_500 vdd_500 0 {vdd}
xu_500
+ rst_500 mil_500 exc_500 t6_500 t5_500 t4_500 t3_500 t2_500 t1_500 t0_500
+ b2_500 b1_500 b0_500 half_500 calup_500 caldn_500 smp_500 f7_500 f6_500 f5_500
+ f4_500 f3_500 f2_500 f1_500 f0_500 cmpclk_500 c12_500 c11_500 c10_500 c9_500
+ c8_500 c7_500 c6_500 c5_500 c4_500 c3_500 c2_500 c1_500 c0_500 done_500
+ over_500
+ cmp_500 vdd_500 0 converter_unit cs=500f

.tran 5n 22u

.control
set num_threads=1
save start vdd_250 vsup_250#branch
+ xu_0.code12 xu_0.code11 xu_0.code10 xu_0.code9 xu_0.code8 xu_0.code7 xu_0.code6 xu_0.code5
+ xu_0.code4 xu_0.code3 xu_0.code2 xu_0.code1 xu_0.code0 xu_0.done_a xu_0.over_a xu_40.code12
+ xu_40.code11 xu_40.code10 xu_40.code9 xu_40.code8 xu_40.code7 xu_40.code6 xu_40.code5 xu_40.code4
+ xu_40.code3 xu_40.code2 xu_40.code1 xu_40.code0 xu_40.done_a xu_40.over_a xu_250.code12 xu_250.code11
+ xu_250.code10 xu_250.code9 xu_250.code8 xu_250.code7 xu_250.code6 xu_250.code5 xu_250.code4 xu_250.code3
+ xu_250.code2 xu_250.code1 xu_250.code0 xu_250.done_a xu_250.over_a xu_480.code12 xu_480.code11 xu_480.code10
+ xu_480.code9 xu_480.code8 xu_480.code7 xu_480.code6 xu_480.code5 xu_480.code4 xu_480.code3 xu_480.code2
+ xu_480.code1 xu_480.code0 xu_480.done_a xu_480.over_a xu_500.code12 xu_500.code11 xu_500.code10 xu_500.code9
+ xu_500.code8 xu_500.code7 xu_500.code6 xu_500.code5 xu_500.code4 xu_500.code3 xu_500.code2 xu_500.code1
+ xu_500.code0 xu_500.done_a xu_500.over_a
run

* codes, read after DONE
foreach unit 0 40 250 480 500
  let code = 0
  foreach bit 12 11 10 9 8 7 6 5 4 3 2 1 0
    meas tran level find v(xu_{$unit}.code{$bit}) at=21.8u
    let code = 2*code + (level gt 0.8)
  end
  meas tran over find v(xu_{$unit}.over_a) at=21.8u
  meas tran done find v(xu_{$unit}.done_a) at=21.8u
  let sensor = @c.xu_{$unit}.csensor[capacitance]*1e15
  let over = over gt 0.8
  let done = done gt 0.8
  echo "converter_{$unit}_sensor_ff = $&sensor"
  echo "converter_{$unit}_code = $&code"
  echo "converter_{$unit}_over = $&over"
  echo "converter_{$unit}_done = $&done"
end

* time and supply power of the 250 fF converter
meas tran start_time when v(start)=0.8 rise=1
meas tran done_time when v(xu_250.done_a)=0.8 rise=1
let conversion_us = (done_time - start_time)*1e6
let supply_power = -v(vdd_250)*i(vsup_250)
meas tran power_avg avg supply_power from=$&start_time to=$&done_time
let power_mw = power_avg*1e3
echo "conversion_us = $&conversion_us"
echo "power_mw = $&power_mw"
.endc

.end
