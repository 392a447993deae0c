model_noise_no_points -- noise estimate with no point density
* =============================================================================
* model_noise_no_points.sp  --  measure_noise_estimate.inc refuses
* =============================================================================

* An ideal amplifier of gain 1e6 holds SENSE against VREF in both phases,
* so the reset noise on SENSE is that of RES over the gain. The noise at TOP
* is 10 kohm onto 1 pF from RES, plus the current noise of the 1 Tohm from
* SENSE to VREF through C2 and that filter. VREF is 1 kohm onto 20 pF. The
* latch stub falls 0.4 V 0.5 ns after the clock edge with gm = 0.5 mS.
.temp 27
.param vdd=1.8
Vdd     vdd     0       {vdd}
VREFIN  VREFIN  0       dc 0.9 ac 1
RREF    VREFIN  VREF    1k noisy=1
CREF    VREF    0       20p
VRST    RSTIN   0       0
VMIL    MILIN   0       0
VSMP    SMPIN   0       {vdd}

CSUM    SENSE   0       2p
C2      SENSE   RES     40f
RSN     SENSE   VREF    1t
EAMP    RES     0       VREF    SENSE   1e6
LHOLD   RES     SENSE   1e12
IPROBE  0       SENSE   dc 0 ac 0
RTOP    RES     TOP     10k
CTOP    TOP     0       1p

.model stub_nmos nmos level=1 vto=0.5 kp=100u lambda=0
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b stub_nmos w=10u l=1u
.ends
.subckt latch_stub vdd
xm1 vdd gate 0 0 sky130_fd_pr__nfet_01v8
vgate gate 0 1.0
vxp xp 0 pwl(0 1.8 10.6n 1.8 11.6n 0.8 12n 0)
rxp xp 0 1meg
.ends
VNCLK   NCLK    0       pulse(0 {vdd} 10n 1n 1n 498n 1u)
xncomp  vdd     latch_stub

.control

set decision_after = 5n
set decision_stop = 14n
.include $ROOT/benches/measure_noise_estimate.inc
let c2_ff = $ctwo*1e15
let csense_ff = $csense*1e15
let amplifier_uv = $vamp*1e6
let reset_uv = $vreset*1e6
let reference_uv = $vref*1e6
let comparator_uv = comparator_noise*1e6
echo c2_ff = $&c2_ff
echo csense_ff = $&csense_ff
echo amplifier_uv = $&amplifier_uv
echo reset_uv = $&reset_uv
echo reference_uv = $&reference_uv
echo comparator_uv = $&comparator_uv
echo total_ff = $&referral_total_ff
.endc

.end
