opamp -- op-amp open-loop gain, unity-gain frequency and saturation margins
* =============================================================================
* opamp.sp  --  op-amp open loop with its converter load
* =============================================================================

.option num_threads=1
.include $ROOT/cells/arccap_wires.spice
.include $ROOT/benches/amp_fixture.inc

* -----------------------------------------------------------------------------
* Bench reference and amplification phase
* -----------------------------------------------------------------------------

VREFIN  VREFIN VSS    0.9
VRST    RSTIN  VSS    0
VMIL    MILIN  VSS    0
VSMP    SMPIN  VSS    {vdd}

* -----------------------------------------------------------------------------
* Residue amplifier opened at the summing node
* -----------------------------------------------------------------------------

* The op-amp input SENSE is driven, so the output carries its converter load:
* C2, the fine CDAC through SMP and the wires. C2 also feeds the drive forward
* to the output, as in the converter. LFEED closes the loop at DC only, through
* VLEVEL, so the output rests at 0.9 V while SENSE stays near VREF. In the ac
* analysis SENSE follows VDRIVE through CDRIVE.
XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp
LFEED   RES    FEED   1e12
VLEVEL  FEED   SENSE  0
CDRIVE  SENSE  DRIVE  1
VDRIVE  DRIVE  VSS    dc 0 ac 1

* -----------------------------------------------------------------------------
* Schematic op-amp for the saturation margins
* -----------------------------------------------------------------------------

* A drawn residue amplifier is simulated extracted, with its devices
* renumbered, so the margins are read on a schematic copy of the op-amp. It
* follows VREF in unity gain, which puts its output at the 0.9 V of the
* loaded op-amp above, and it shares that op-amp's bias lines.
.include $ROOT/build/xschem/arccap_opamp.spice
XMARGIN VREF MARGIN MARGIN MIL VBN VBNC VDD VSS arccap_opamp

.control
set num_threads=1

* open-loop gain and unity-gain frequency at the reset level
ac dec 20 10 1e9
let gain = v(res)/v(sense)
let gaindb = db(gain)
let opamp_gain_db = gaindb[0]
let unity_gain = gain
.include $ROOT/benches/measure_unity.inc
if unity_ok
  let unity_gain_mhz = unity_frequency/1e6
  echo gain_db = $&opamp_gain_db
  echo unity_gain_mhz = $&unity_gain_mhz
end

* saturation margins of the schematic copy
op
set saturation_devices = ( m.xmargin.xmtail.msky130_fd_pr__nfet_01v8 m.xmargin.xminp.msky130_fd_pr__nfet_01v8_lvt m.xmargin.xminn.msky130_fd_pr__nfet_01v8_lvt m.xmargin.xmloadd.msky130_fd_pr__pfet_01v8_lvt m.xmargin.xmload.msky130_fd_pr__pfet_01v8_lvt m.xmargin.xmout.msky130_fd_pr__pfet_01v8_lvt m.xmargin.xmsink.msky130_fd_pr__nfet_01v8 m.xmargin.xmsinkc.msky130_fd_pr__nfet_01v8 )
.include $ROOT/benches/measure_saturation.inc
if saturation_ok
  let saturation_mv = saturation_min*1e3
  echo saturation_device: $saturation_device
  echo saturation_mv = $&saturation_mv
end
.endc

.end
