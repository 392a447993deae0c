startup -- bias start-up from 0 V with a compliance-limited bench current
* =============================================================================
* startup.sp  --  bias mirror start-up on a supply ramp
* =============================================================================

.option num_threads=1

* -----------------------------------------------------------------------------
* Supply and reference ramps
* -----------------------------------------------------------------------------

VDD     VDD    0      pwl(0 0 10u {vdd})
VSS     VSS    0      0
VREFIN  VREFIN VSS    pwl(0 0 10u 0.9)
RREF    VREFIN VREF   1k
XCREF0  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCREF1  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCREF2  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCREF3  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* -----------------------------------------------------------------------------
* Bench current through a PMOS mirror
* -----------------------------------------------------------------------------

* The reference sink gives 10 uA only while its node has 0.2 V across it, so
* neither it nor the mirror can force a node beyond the rails. The mirror
* output cannot rise above VDD, as a real source cannot.
BREF    PREF   VSS    i = 10u*min(1, max(0, v(pref)/0.2))
XMPREF  PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMPOUT  IBIAS PREF VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* -----------------------------------------------------------------------------
* Bias with its load: the residue amplifier in reset
* -----------------------------------------------------------------------------

XBIAS   IBIAS VBN VBNC VDD VSS arccap_bias
XBUFRST VDD VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
XBUFMIL VDD VSS VSS VDD VDD MIL sky130_fd_sc_hd__buf_2
XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp
CSENSOR VSS    SENSE  500f
CPAD    SENSE  VSS    1p

.control
set num_threads=1
save v(vbn) v(vbnc) v(vdd)
tran 20n 60u 0 100n uic

* final levels, read before any is judged
let final_vbn = 1e30
let final_vbnc = 1e30
let final_vdd = 1e30
meas tran final_vbn find v(vbn) at=59.9u
meas tran final_vbnc find v(vbnc) at=59.9u
meas tran final_vdd find v(vdd) at=59.9u
let started_vbn = final_vbn
let started_vbnc = final_vbnc
let started_supply = final_vdd
if final_vdd >= 1e30
  let started_supply = 0
end
.include $ROOT/benches/measure_started.inc

* VBN and VBNC within 1 % of final
* The band is searched from the first stored point, because the bias can lie
* inside it before the ramp ends, and the time is then counted from the end
* of the ramp, or zero. With uic the first point lies just after 0.
if started
  let settle_start = time[0]
  let settle_end = 59.9u
  let settle_wave = v(vbn)
  let settle_band = 0.01*final_vbn
  .include $ROOT/benches/measure_settle.inc
  let ready_vbn = settle_time
  let settle_wave = v(vbnc)
  let settle_band = 0.01*final_vbnc
  .include $ROOT/benches/measure_settle.inc
  let ready_vbnc = settle_time
  let ready_vbn_us = max(ready_vbn - 10u, 0)*1e6
  let ready_vbnc_us = max(ready_vbnc - 10u, 0)*1e6
  let ready_us = max(ready_vbn_us, ready_vbnc_us)
  echo vbn_v = $&final_vbn
  echo vbnc_v = $&final_vbnc
  echo ready_vbn_us = $&ready_vbn_us
  echo ready_vbnc_us = $&ready_vbnc_us
  echo ready_us = $&ready_us
end
.endc

.end
