model_amplifier -- residue amplifier levels, C2 and noise for the model
* =============================================================================
* model_amplifier.sp  --  reset levels, C2 and the noise estimate
* =============================================================================

.option num_threads=1
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU gives wrong .noise results, so the sparse solver is used
.option sparse
.param decision_delay=10n
.include $ROOT/benches/noise_fixture.inc

.control
set num_threads=1

* noise estimate, with 10 points a decade against the noise bench's 20
set noise_points = 10
set decision_after = 5n
set decision_stop = 15n
.include $ROOT/benches/measure_noise_estimate.inc
* The reset term and one of the two VREF samples are frozen on SENSE as RST
* opens, and the rest is taken as SMP opens, so that the model can draw them
* apart for two samples after one reset.
if referral_ok
  let noise_reset_ff_rms = sqrt(referral_reset_ff^2 + referral_reference_ff^2/2)
  let noise_sample_ff_rms = sqrt(referral_amplifier_ff^2 + referral_comparator_ff^2 + referral_reference_ff^2/2)
  echo noise_reset_ff_rms = $&noise_reset_ff_rms
  echo noise_sample_ff_rms = $&noise_sample_ff_rms
  let c2_full_ff = $ctwo*1e15
  echo c2_full_ff = $&c2_full_ff
else
  quit 1
end

* reset levels: the estimate leaves RST and MIL high and SMP open, and its
* save list holds only the comparator's nodes
delete all
save v(sense) v(vref) v(res)
op
let amp_offset = v(sense) - v(vref)
let reference = v(vref)
echo vref_v = $&reference
echo amp_offset_v = $&amp_offset

* C2 through the virtual ground with no sensor, amplification phase
alter @vrst[dc] = 0
alter @vmil[dc] = 0
alter @vsmp[dc] = $supply
alter @csensor[capacitance] = 1e-21
alter @vrefin[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1k 1k
let c2_empty_ff = 1e15/(2*pi*1e3*abs(v(res)))
echo c2_empty_ff = $&c2_empty_ff
.endc

.end
