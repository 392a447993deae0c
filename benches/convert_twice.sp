* convert_twice: two transistor conversions in a row with START held
* =============================================================================
* convert_twice.sp  --  back-to-back conversions of one sensor
* =============================================================================

* The run folder is laid out as for convert_one.sp. START rises at 2 us and
* stays high, so the sequencer starts again one cycle after the first DONE:
* RST closes at 20.5 us, the plates return at 21 us and RST opens at 22.5 us,
* a reset of 2 us against the 3.5 us of the first conversion.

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
vstart  start_source 0      pwl(0 0 2u 0 2.002u {vdd})
rstart  start_source start  1k
cstart  start        0      1p
vcal    cal          0      0

* ---------------------------------------------------------------- sequencer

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

* ---------------------------------------------------------------- converter

vsup_one vdd_one 0 {vdd}
xu_one
+ rst_one mil_one exc_one t6_one t5_one t4_one t3_one t2_one t1_one t0_one
+ b2_one b1_one b0_one half_one calup_one caldn_one smp_one f7_one f6_one f5_one
+ f4_one f3_one f2_one f1_one f0_one cmpclk_one c12_one c11_one c10_one c9_one
+ c8_one c7_one c6_one c5_one c4_one c3_one c2_one c1_one c0_one done_one
+ over_one
+ cmp_one vdd_one 0 converter_unit cs={sensor}

.tran 5n 40.5u

.control
set num_threads=1
save start xu_one.sense xu_one.vref xu_one.xcore.res xu_one.xcore.top xu_one.a_rst
+ xu_one.code12 xu_one.code11 xu_one.code10 xu_one.code9 xu_one.code8 xu_one.code7 xu_one.code6 xu_one.code5
+ xu_one.code4 xu_one.code3 xu_one.code2 xu_one.code1 xu_one.code0 xu_one.done_a xu_one.over_a
run
wrdata waves.txt v(xu_one.sense) v(xu_one.xcore.res) v(xu_one.xcore.top) v(xu_one.vref) v(xu_one.a_rst)
let sensor_ff = @c.xu_one.csensor[capacitance]*1e15
let held = v(xu_one.sense) - v(xu_one.vref)

* each conversion: code and flags while DONE is high, offset held on SENSE
* 0.1 us before RST opens
foreach pass first second
  if $pass eq first
    set read_at = 21.2u
    set held_at = 3.4u
  else
    set read_at = 40.3u
    set held_at = 22.4u
  end
  let code = 0
  foreach bit 12 11 10 9 8 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(xu_one.code{$bit}) at=$read_at
    if level < 0
      echo "convert_twice: no level for code bit {$bit} of the $pass conversion"
      quit 1
    end
    let code = 2*code + (level gt 0.8)
  end
  let over = -1
  let done = -1
  let offset = -1
  meas tran over find v(xu_one.over_a) at=$read_at
  meas tran done find v(xu_one.done_a) at=$read_at
  meas tran offset find held at=$held_at
  if over < 0 or done < 0 or offset = -1
    echo "convert_twice: DONE, OVER or the held offset of the $pass conversion was not read"
    quit 1
  end
  let over = over gt 0.8
  let done = done gt 0.8
  let offset_uv = offset*1e6
  echo "converter_{$pass}_sensor_ff = $&sensor_ff"
  echo "converter_{$pass}_code = $&code"
  echo "converter_{$pass}_over = $&over"
  echo "converter_{$pass}_done = $&done"
  echo "converter_{$pass}_offset_uv = $&offset_uv"
end

* DONE must have fallen between the two conversions, or the second code is
* only the first one still registered
let between = -1
meas tran between find v(xu_one.done_a) at=22u
if between < 0
  echo "convert_twice: DONE was not read between the conversions"
  quit 1
end
let restarted = between lt 0.8
echo "restarted = $&restarted"

* residue left on RES by the first conversion, just before RST closes
let swing = v(xu_one.xcore.res) - v(xu_one.vref)
let residue = -1
meas tran residue find swing at=20.4u
if residue = -1
  echo "convert_twice: no residue read at the end of the first conversion"
  quit 1
end
let residue_mv = residue*1e3
echo "residue_mv = $&residue_mv"

* drift of the held offset over the last half of the short reset
let drift = -1
meas tran drift find held at=22.0u
if drift = -1
  echo "convert_twice: no offset read inside the short reset"
  quit 1
end
let drift_uv = (offset - drift)*1e6
echo "reset_drift_uv = $&drift_uv"
.endc

.end
