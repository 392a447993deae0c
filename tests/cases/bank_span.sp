bank_span -- span load of the one-converter sequencer bank through d_cosim
* =============================================================================
* bank_span.sp  --  known answer of the bank's +span load
* =============================================================================

* CMP is held high, so every trial is dropped and the conversion ends at
* D = 0 and F = 0, with OVER. Its code is 128 - 1024 (128 / SPAN), which is
* 0 at SPAN 1024 and 8 at SPAN 1088. The load's division holds off the START
* of 2 us, so DONE rises at 41.5 us instead of 20.5 us.

.option num_threads=1

* ---------------------------------------------------------------- clock and controls

vclk    clk_source   0      pulse(0 1.8 0.5u 2n 2n 498n 1u)
rclk    clk_source   clk    50
cclk    clk          0      2p
vreset  reset_source 0      pwl(0 0 1.2u 0 1.202u 1.8)
rreset  reset_source rst_n  1k
creset  rst_n        0      1p
vstart  start_source 0      pwl(0 0 2u 0 2.002u 1.8 3u 1.8 3.002u 0)
rstart  start_source start  1k
cstart  start        0      1p
vcal    cal          0      0
vcmp    cmp_source   0      pwl(0 0 0.1u 0 0.102u 1.8)
rcmp    cmp_source   cmp    1k
ccmp    cmp          0      1p

* ---------------------------------------------------------------- bank

acontrol [clk rst_n start cal cmp] [clk_d rst_n_d start_d cal_d cmp_d] logic_in
abank [clk_d rst_n_d start_d cal_d cmp_d] [
+ rst mil exc t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 half calup caldn smp f7 f6 f5 f4 f3 f2 f1 f0
+ cmpclk c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done over
+ ] sequencer_bank
.model sequencer_bank d_cosim simulation="ivlng" sim_args=["arccap_bank1.vvp" "+span=1088"]

aread [c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done over]
+ [code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done_a over_a]
+ logic_out

.model logic_in  adc_bridge in_low=0.9 in_high=0.9
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

.tran 10n 45u

.control
set num_threads=1
run

* DONE edge
let done_time = -1
meas tran done_time when v(done_a)=0.9 rise=1
if done_time < 0
  echo "bank_span: DONE never rose"
  quit 1
end
let done_us = done_time*1e6
echo "bank_done_us = $&done_us"

* code and OVER, read after DONE
let code = 0
foreach bit 12 11 10 9 8 7 6 5 4 3 2 1 0
  let level = -1
  meas tran level find v(code{$bit}) at=44u
  if level < 0
    echo "bank_span: no level for code bit {$bit}"
    quit 1
  end
  let code = 2*code + (level gt 0.9)
end
let over_level = -1
meas tran over_level find v(over_a) at=44u
if over_level < 0
  echo "bank_span: OVER was not read"
  quit 1
end
let over_flag = over_level gt 0.9
echo "bank_code = $&code"
echo "bank_over = $&over_flag"
.endc

.end
