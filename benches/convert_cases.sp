* convert_cases: whole converter on the review's critical sensors
* =============================================================================
* convert_cases.sp  --  transistor conversions of decision bands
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
+ cmp_0 cmp_208 cmp_258 cmp_recover cmp_500
+ ] [
+ rst_0 mil_0 exc_0 t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0
+ b2_0 b1_0 b0_0 half_0 calup_0 caldn_0 smp_0 f7_0 f6_0 f5_0
+ f4_0 f3_0 f2_0 f1_0 f0_0 cmpclk_0 c12_0 c11_0 c10_0 c9_0
+ c8_0 c7_0 c6_0 c5_0 c4_0 c3_0 c2_0 c1_0 c0_0 done_0
+ over_0
+ rst_208 mil_208 exc_208 t6_208 t5_208 t4_208 t3_208 t2_208 t1_208 t0_208
+ b2_208 b1_208 b0_208 half_208 calup_208 caldn_208 smp_208 f7_208 f6_208 f5_208
+ f4_208 f3_208 f2_208 f1_208 f0_208 cmpclk_208 c12_208 c11_208 c10_208 c9_208
+ c8_208 c7_208 c6_208 c5_208 c4_208 c3_208 c2_208 c1_208 c0_208 done_208
+ over_208
+ rst_258 mil_258 exc_258 t6_258 t5_258 t4_258 t3_258 t2_258 t1_258 t0_258
+ b2_258 b1_258 b0_258 half_258 calup_258 caldn_258 smp_258 f7_258 f6_258 f5_258
+ f4_258 f3_258 f2_258 f1_258 f0_258 cmpclk_258 c12_258 c11_258 c10_258 c9_258
+ c8_258 c7_258 c6_258 c5_258 c4_258 c3_258 c2_258 c1_258 c0_258 done_258
+ over_258
+ rst_recover mil_recover exc_recover t6_recover t5_recover t4_recover t3_recover t2_recover t1_recover t0_recover
+ b2_recover b1_recover b0_recover half_recover calup_recover caldn_recover smp_recover f7_recover f6_recover f5_recover
+ f4_recover f3_recover f2_recover f1_recover f0_recover cmpclk_recover c12_recover c11_recover c10_recover c9_recover
+ c8_recover c7_recover c6_recover c5_recover c4_recover c3_recover c2_recover c1_recover c0_recover done_recover
+ over_recover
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

vsup_208 vdd_208 0 {vdd}
xu_208
+ rst_208 mil_208 exc_208 t6_208 t5_208 t4_208 t3_208 t2_208 t1_208 t0_208
+ b2_208 b1_208 b0_208 half_208 calup_208 caldn_208 smp_208 f7_208 f6_208 f5_208
+ f4_208 f3_208 f2_208 f1_208 f0_208 cmpclk_208 c12_208 c11_208 c10_208 c9_208
+ c8_208 c7_208 c6_208 c5_208 c4_208 c3_208 c2_208 c1_208 c0_208 done_208
+ over_208
+ cmp_208 vdd_208 0 converter_unit cs=208.6f

vsup_258 vdd_258 0 {vdd}
xu_258
+ rst_258 mil_258 exc_258 t6_258 t5_258 t4_258 t3_258 t2_258 t1_258 t0_258
+ b2_258 b1_258 b0_258 half_258 calup_258 caldn_258 smp_258 f7_258 f6_258 f5_258
+ f4_258 f3_258 f2_258 f1_258 f0_258 cmpclk_258 c12_258 c11_258 c10_258 c9_258
+ c8_258 c7_258 c6_258 c5_258 c4_258 c3_258 c2_258 c1_258 c0_258 done_258
+ over_258
+ cmp_258 vdd_258 0 converter_unit cs=258.5f

vsup_recover vdd_recover 0 {vdd}
xu_recover
+ rst_recover mil_recover exc_recover t6_recover t5_recover t4_recover t3_recover t2_recover t1_recover t0_recover
+ b2_recover b1_recover b0_recover half_recover calup_recover caldn_recover smp_recover f7_recover f6_recover f5_recover
+ f4_recover f3_recover f2_recover f1_recover f0_recover cmpclk_recover c12_recover c11_recover c10_recover c9_recover
+ c8_recover c7_recover c6_recover c5_recover c4_recover c3_recover c2_recover c1_recover c0_recover done_recover
+ over_recover
+ cmp_recover vdd_recover 0 converter_unit cs={46.45*cu_cell}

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
save start vdd_208 vsup_208#branch
+ xu_0.code12 xu_0.code11 xu_0.code10 xu_0.code9 xu_0.code8 xu_0.code7 xu_0.code6 xu_0.code5
+ xu_0.code4 xu_0.code3 xu_0.code2 xu_0.code1 xu_0.code0 xu_0.done_a xu_0.over_a xu_208.code12
+ xu_208.code11 xu_208.code10 xu_208.code9 xu_208.code8 xu_208.code7 xu_208.code6 xu_208.code5 xu_208.code4
+ xu_208.code3 xu_208.code2 xu_208.code1 xu_208.code0 xu_208.done_a xu_208.over_a xu_258.code12 xu_258.code11
+ xu_258.code10 xu_258.code9 xu_258.code8 xu_258.code7 xu_258.code6 xu_258.code5 xu_258.code4 xu_258.code3
+ xu_258.code2 xu_258.code1 xu_258.code0 xu_258.done_a xu_258.over_a xu_recover.code12 xu_recover.code11 xu_recover.code10
+ xu_recover.code9 xu_recover.code8 xu_recover.code7 xu_recover.code6 xu_recover.code5 xu_recover.code4 xu_recover.code3 xu_recover.code2
+ xu_recover.code1 xu_recover.code0 xu_recover.done_a xu_recover.over_a xu_500.code12 xu_500.code11 xu_500.code10 xu_500.code9
+ xu_500.code8 xu_500.code7 xu_500.code6 xu_500.code5 xu_500.code4 xu_500.code3 xu_500.code2 xu_500.code1
+ xu_500.code0 xu_500.done_a xu_500.over_a
run

* codes, read after DONE
foreach unit 0 208 258 recover 500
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

* time and supply power of the 208 fF converter
meas tran start_time when v(start)=0.8 rise=1
meas tran done_time when v(xu_208.done_a)=0.8 rise=1
let conversion_us = (done_time - start_time)*1e6
let supply_power = -v(vdd_208)*i(vsup_208)
meas tran power_avg avg supply_power from=$&start_time to=$&done_time
let power_mw = power_avg*1e3
echo "conversion_us = $&conversion_us"
echo "power_mw = $&power_mw"
.endc

.end
