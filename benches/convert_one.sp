* convert_one: one transistor conversion in its own run folder
* =============================================================================
* convert_one.sp  --  single converter, sensor from the run folder
* =============================================================================

* The run folder holds header.spice (models, corner, seed), cells.spice (the
* leaf netlists), sensor.spice (.param sensor), sequencer.spice (the bank's
* d_cosim model and start_at) and the one-converter sequencer image, so that
* a calibration set can run as separate processes that share one mismatch
* draw. START rises at start_at, 2 us, or 24 us after a loaded span.

.option num_threads=1
.include header.spice
.include cells.spice
.include sensor.spice
.include sequencer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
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
vstart  start_source 0      pwl(0 0 {start_at} 0 {start_at+2n} {vdd} {start_at+1u} {vdd} {start_at+1.002u} 0)
rstart  start_source start  1k
cstart  start        0      1p
vcal    cal          0      0

* ---------------------------------------------------------------- sequencers

acontrol [clk rst_n start cal] [clk_d rst_n_d start_d cal_d] logic_in
abank [clk_d rst_n_d start_d cal_d
+ cmp_one
+ ] [
+ rst_one mil_one exc_one t6_one t5_one t4_one t3_one t2_one t1_one t0_one
+ b2_one b1_one b0_one half_one calup_one caldn_one smp_one f7_one f6_one f5_one
+ f4_one f3_one f2_one f1_one f0_one cmpclk_one c12_one c11_one c10_one c9_one
+ c8_one c7_one c6_one c5_one c4_one c3_one c2_one c1_one c0_one done_one
+ over_one
+ ] sequencer_bank

* ---------------------------------------------------------------- converters

vsup_one vdd_one 0 {vdd}
xu_one
+ rst_one mil_one exc_one t6_one t5_one t4_one t3_one t2_one t1_one t0_one
+ b2_one b1_one b0_one half_one calup_one caldn_one smp_one f7_one f6_one f5_one
+ f4_one f3_one f2_one f1_one f0_one cmpclk_one c12_one c11_one c10_one c9_one
+ c8_one c7_one c6_one c5_one c4_one c3_one c2_one c1_one c0_one done_one
+ over_one
+ cmp_one vdd_one 0 converter_unit cs={sensor}

.tran 5n {start_at+20u}

.control
set num_threads=1
save start vdd_one vsup_one#branch xu_one.sense xu_one.vref
+ xu_one.code12 xu_one.code11 xu_one.code10 xu_one.code9 xu_one.code8 xu_one.code7 xu_one.code6 xu_one.code5
+ xu_one.code4 xu_one.code3 xu_one.code2 xu_one.code1 xu_one.code0 xu_one.done_a xu_one.over_a
+ xu_one.xcore.res xu_one.xcore.top xu_one.a_cmpclk xu_one.a_smp
run
wrdata waves.txt v(xu_one.sense) v(xu_one.xcore.res) v(xu_one.xcore.top) v(xu_one.vref) v(xu_one.a_cmpclk) v(xu_one.a_smp)

* START edge, which every later reading follows
let start_time = -1
meas tran start_time when v(start)=0.8 rise=1
if start_time < 0
  echo "convert_one: no START edge"
  quit 1
end
let read_time = start_time + 19.8u
let reset_end = start_time + 1.4u

* code, read after DONE
let code = 0
foreach bit 12 11 10 9 8 7 6 5 4 3 2 1 0
  let level = -1
  meas tran level find v(xu_one.code{$bit}) at=$&read_time
  if level < 0
    echo "convert_one: no level for code bit {$bit}"
    quit 1
  end
  let code = 2*code + (level gt 0.8)
end
let over = -1
let done = -1
meas tran over find v(xu_one.over_a) at=$&read_time
meas tran done find v(xu_one.done_a) at=$&read_time
if over < 0 or done < 0
  echo "convert_one: DONE or OVER was not read"
  quit 1
end
let sensor_ff = @c.xu_one.csensor[capacitance]*1e15
let over = over gt 0.8
let done = done gt 0.8
echo "converter_one_sensor_ff = $&sensor_ff"
echo "converter_one_code = $&code"
echo "converter_one_over = $&over"
echo "converter_one_done = $&done"

* op-amp offset held on SENSE at the end of reset, 0.1 us before RST opens
let held = v(xu_one.sense) - v(xu_one.vref)
let offset = -1
meas tran offset find held at=$&reset_end
if offset = -1
  echo "convert_one: no offset read at the end of reset"
  quit 1
end
let offset_uv = offset*1e6
echo "converter_one_offset_uv = $&offset_uv"

* time and supply power
let done_time = -1
meas tran done_time when v(xu_one.done_a)=0.8 rise=1
if done_time < 0
  echo "convert_one: no DONE edge"
  quit 1
end
let conversion_us = (done_time - start_time)*1e6
let supply_power = -v(vdd_one)*i(vsup_one)
meas tran power_avg avg supply_power from=$&start_time to=$&done_time
let power_mw = power_avg*1e3
echo "conversion_us = $&conversion_us"
echo "power_mw = $&power_mw"
.endc

.end
