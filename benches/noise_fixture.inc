* =============================================================================
* noise_fixture.inc  --  residue amplifier and comparator for .noise
* =============================================================================

* The deck sets decision_delay, the time of the comparator's clock edge.
.include $ROOT/cells/arccap_wires.spice
.include $ROOT/benches/amp_fixture.inc

* -----------------------------------------------------------------------------
* Bench reference and phase controls
* -----------------------------------------------------------------------------

* Amplification levels. measure_noise_estimate.inc moves the controls to the
* reset levels by their DC values.
VREFIN  VREFIN VSS    dc 0.9 ac 1
VRST    RSTIN  VSS    0
VMIL    MILIN  VSS    0
VSMP    SMPIN  VSS    {vdd}

* -----------------------------------------------------------------------------
* Residue amplifier
* -----------------------------------------------------------------------------

* LHOLD gives the amplification phase its reset operating point and is open
* above 1 Hz. IPROBE measures C2 through the virtual ground.
XRESAMP SENSE RES RES VREF RST MIL VBN VBNC VDD VSS arccap_resamp
LHOLD   RES    SENSE  1e12
IPROBE  VSS    SENSE  dc 0 ac 0

* -----------------------------------------------------------------------------
* Comparator decision for its noise estimate
* -----------------------------------------------------------------------------

* A second comparator decides 1 mV at decision_delay, its clock through a
* buffer as CMPCLK arrives in the core and both inputs on the top plate's
* 1.35 pF through 1 kohm. It is held in reset in the .noise runs and stays
* apart from the amplifier.
VNCLK   NCLKIN  VSS   pulse(0 {vdd} {decision_delay} 2n 2n 498n 1u)
RNCLK   NCLKIN  NCLKB 50
CNCLK   NCLKB   VSS   2p
XNBUF   NCLKB VSS VSS VDD VDD NCLK sky130_fd_sc_hd__buf_2
VNINP   NINPIN  VSS   0.901
RNINP   NINPIN  NINP  1k
CNINP   NINP    VSS   1.35p
VNINN   NININ   VSS   0.9
RNINN   NININ   NINN  1k
CNINN   NINN    VSS   1.35p
XNCOMP  NINP NINN NCLK NOUT VDD VSS arccap_comparator
XNLOAD  NOUT VSS VSS VDD VDD NOUTB sky130_fd_sc_hd__buf_2
