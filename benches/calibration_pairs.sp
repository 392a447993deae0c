* calibration_pairs: first fine-gain calibration pairs after reset, on transistors
* =============================================================================
* calibration_pairs.sp  --  first three calibration pairs of one converter
* =============================================================================

* The run folder is laid out as for convert_one.sp, with the sequencer image
* that calibrates at reset. START stays low, so the pairs begin on the first
* rising edge after RST_N is released (1.5 us), 24 cycles each, and the run
* stops after the CALUP, CALDN and B[0] pairs.

* A run without noise resolves every pair to a whole number of codes, so the
* span is taken from TOP less VREF, held after SMP opens and before the first
* fine decision of each half. The difference of the two held levels is
* divided by TOP's step per fine code, which the same pair gives as its two
* swings from F = 128 to F1 and to F2 over F2 - F1.

.option num_threads=1
.include header.spice
.include cells.spice
.include sensor.spice
.include sequencer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/arccap_core.spice
.include $ROOT/cells/arccap_wires.spice
.include $ROOT/benches/converter_unit.spice

* ---------------------------------------------------------------- clock and controls

* 1 MHz with 2 ns edges through 50 ohm into 2 pF of pad and wire
vclk    clk_source   0      pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk    clk_source   clk    50
cclk    clk          0      2p
vreset  reset_source 0      pwl(0 0 1u 0 1.002u {vdd})
rreset  reset_source rst_n  1k
creset  rst_n        0      1p
vstart  start_source 0      0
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

.tran 5n 73.5u

.control
set num_threads=1
save xu_one.vref xu_one.xcore.res xu_one.xcore.top
+ xu_one.a_rst xu_one.a_half xu_one.a_calup xu_one.a_caldn xu_one.a_b0 xu_one.a_smp xu_one.a_cmpclk
+ xu_one.a_f7 xu_one.a_f6 xu_one.a_f5 xu_one.a_f4 xu_one.a_f3 xu_one.a_f2 xu_one.a_f1 xu_one.a_f0
run
wrdata waves.txt v(xu_one.xcore.top) v(xu_one.xcore.res) v(xu_one.vref)
+ v(xu_one.a_rst) v(xu_one.a_half) v(xu_one.a_calup) v(xu_one.a_caldn) v(xu_one.a_b0)
+ v(xu_one.a_smp) v(xu_one.a_cmpclk)
+ v(xu_one.a_f7) v(xu_one.a_f6) v(xu_one.a_f5) v(xu_one.a_f4)
+ v(xu_one.a_f3) v(xu_one.a_f2) v(xu_one.a_f1) v(xu_one.a_f0)

* each pair starts 24 us after the last; its second half runs 11 us after
* the first, as the RTL's cycle localparams place it
foreach pair 0 1 2
  foreach half 1 2
    let start = 1.5e-6 + 24e-6*$pair + 11e-6*($half - 1)

    * SMP opens 3.5 us into the half and the comparator first fires at 4 us
    let held_at = start + 3.95e-6
    let top_held = -1
    let vref_held = -1
    meas tran top_held find v(xu_one.xcore.top) at=$&held_at
    meas tran vref_held find v(xu_one.vref) at=$&held_at

    * last fine bit at 11.5 us, no decision at 12 us
    let end_at = start + 11.95e-6
    let top_end = -1
    let vref_end = -1
    meas tran top_end find v(xu_one.xcore.top) at=$&end_at
    meas tran vref_end find v(xu_one.vref) at=$&end_at

    if top_held = -1 or vref_held = -1 or top_end = -1 or vref_end = -1
      echo "calibration_pairs: a TOP or VREF level of half $half of pair $pair was not read"
      quit 1
    end

    * F as resolved, just before the falling edge at 12.5 us that steps the
    * unit or ends the pair
    let code_at = start + 12.45e-6
    let code = 0
    foreach bit 7 6 5 4 3 2 1 0
      let level = -1
      meas tran level find v(xu_one.a_f{$bit}) at=$&code_at
      if level < 0
        echo "calibration_pairs: no level for F[$bit] in half $half of pair $pair"
        quit 1
      end
      let code = 2*code + (level gt 0.8)
    end

    echo "pair{$pair}_f{$half} = $&code"
    echo "pair{$pair}_top_held{$half} = $&top_held"
    echo "pair{$pair}_vref_held{$half} = $&vref_held"
    echo "pair{$pair}_top_end{$half} = $&top_end"
    echo "pair{$pair}_vref_end{$half} = $&vref_end"
  end
end
.endc

.end
