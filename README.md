# arccapreadout

arccapreadout is a two-step SAR capacitance-to-digital converter IP on SKY130
(sky130A, 1.8 V devices) for a MEMS pressure and acceleration sensor. It
converts 0 to 500 fF of sensor capacitance into a 13-bit code in 18 cycles of
a 1 MHz clock, from a 1.7 to 1.9 V supply over -40 to 85 C. A coarse 6-bit
charge-balancing CDAC cancels the sensor at the virtual ground of a residue
amplifier with a gain of 16, and an 8-bit top-plate SAR resolves the residue
with the same StrongARM comparator. The fine range spans two coarse steps, so
coarse decision errors and comparator offset are absorbed. The fine CDAC's
attenuation array is trimmed so that one coarse unit spans 128 fine codes,
and after reset the sequencer measures that span on the chip from 64 pairs of
unit steps and applies it to every code. A real-number SystemVerilog model
of the converter, with its parameters from block runs at each corner,
carries the linearity, noise and calibration figures that a transient
cannot. The datasheet is doc/datasheet.rst.

## 1. Block diagram

```
   EXC pin ---+                      T[6:0] B[2:0] HALF OFS CALUP CALDN
              |                           |  arccap_bridge (66.5 Cu)
        Cs  =====                       =====
              |                           |
  1 pF pad ---+------------ SENSE --------+------- C2 = 4 Cu -------+
                               |                                    |
                               +--(-)  arccap_opamp  ---------------+-- RES
                   VREF -----------(+)  (arccap_resamp, T-switch reset) |
                                                                    [SMP]
                                                                     |
                                          arccap_finedac (255 + 257 units) TOP
                                                                     |
                                         arccap_comparator (+) <-----+
                                                   VREF -> (-) ----> CMP
  IBIAS 10 uA -> arccap_bias -> VBN, VBNC

  CLK, START, CAL -> arccap_sequencer -> RST MIL EXC T B HALF CALUP CALDN SMP F CMPCLK
                                      -> CODE[12:0] SPAN[10:0] CALERR DONE OVER
```

Every logic line reaches the analog blocks through a sky130_fd_sc_hd buffer
in arccap_core, and the comparator output returns through one.

## 2. Results

The table below gives the figures of the specification's rows and of the
project's own rows from the last CI run (`.ci/run` on a clean clone of
d499979, which runs `signoff run` on signoff/resamp.toml and
signoff/arccap.toml), with the bench named in the row. The column "From"
says where a figure comes from. "Extracted" marks a bench that holds the
drawn residue amplifier, simulated from its extracted netlist (Magic,
capacitance only), with the other blocks as transistor schematics with
estimated wire loads. "Schematic" marks a bench without the amplifier.
"Model" marks the real-number model, whose parameters come from block runs
of the same corner and sample on that extracted amplifier and those
schematics. "RTL" is an Icarus simulation, and "routed" the sequencer as
placed and routed by the kit's OpenROAD flow. signoff prints "met on the
schematic" for every row of signoff/arccap.toml because the other blocks
are not drawn, and its notes name the cells that were simulated without a
layout. Errors are magnitudes after two-point calibration at 0 and 500 fF.
A row with samples gives the worst sample at each corner. An empty cell is
a corner that the row does not judge. Rows that are not met, and the
specification's parts not built, are listed in signoff/pending, which CI
prints.

<!-- results table: begin -->
| Row | Bench | From | Limit | tt | slow | fast |
|-----|-------|------|-------|----|------|------|
| error_40 | convert | extracted | at most 0.2 fF | 0.047 | 0.052 | 0.030 |
| error_250 | convert | extracted | at most 0.2 fF | 0.125 | 0.100 | 0.034 |
| error_480 | convert | extracted | at most 0.2 fF | 0.060 | 0.076 | 0.019 |
| function_typical | convert | extracted | at most 0.2 fF | 0.125 |  |  |
| function_range | convert | extracted | at least 2 fF | 15.1 | 17.7 | 12.8 |
| conversion_time | convert | extracted | at most 24 us | 18.5 | 18.5 | 18.5 |
| power (analog supply and bias) | convert | extracted | at most 0.65 mW | 0.466 |  |  |
| amp_phase_margin | amp_loop | extracted | at least 55 deg | 88.1 | 88.8 | 88.1 |
| amp_reset_stability | amp_loop | extracted | at least 45 deg | 70.0 | 63.3 | 68.4 |
| amp_settling | amp_step | extracted | at most 1.8 us | 1.39 | 1.33 | 1.39 |
| bias_startup | startup | extracted | at most 20 us | 0.00 | 0.51 | 0.00 |
| noise (85 C, estimate) | noise | extracted | at most 0.15 fF rms | 0.140 | 0.128 | 0.143 |
| model_inl (12 samples) | model | model | at most 0.4 fF | 0.338 | 0.386 | 0.271 |
| model_enob (12 samples) | model | model | at least 9.3 bits | 9.60 | 9.71 | 9.51 |
| model_enob_stretch (stretch, unmet) | model | model | at least 9.8 bits | 9.60 | 9.71 | 9.51 |
| model_agreement | agree | extracted and model | at most 0.15 fF | 0.125 | 0.000 | 0.034 |
| sequencer_bench | sequencer | RTL and model | 0 failures | 0 |  |  |
| sequencer_reset | reset | RTL | 0 unknown outputs | 0 |  |  |
| flow_violations | flow | routed | 0 | 0 |  |  |
| slack_setup_slow, slack_hold_slow | flow | routed | at least 0 ns | | 46.02, 0.88 |  |
| slack_setup_fast, slack_hold_fast | flow | routed | at least 0 ns | |  | 48.72, 0.29 |
| resamp_phase_margin (project) | resamp_margin | extracted | at least 55 deg | 88.1 | 88.8 | 88.1 |
| mismatch_error (project, 4 samples) | convert_mismatch | extracted | at most 0.4 fF | 0.067 to 0.130 |  |  |
| opamp_offset (project, 30 samples) | opamp_offset | extracted | within 20 mV | -1.97 to 2.96 mV |  |  |
| comparator_offset (project, 30 samples, mean and 3 sigma) | comparator_offset | schematic | within 55 mV | -12.1 to 15.2 mV |  |  |
| opamp_gain (project) | opamp | extracted | at least 74 dB | 77.9 | 77.9 | 75.0 |
| opamp_unity_gain (project) | opamp | extracted | at least 50 MHz | 58.9 | 125.2 | 50.9 |
| opamp_saturation (project) | opamp | schematic copy | at least 100 mV | 138 | 122 | 150 |
| opamp_swing_high (project, unmet) | opamp_swing | extracted | at least 1.45 V | 1.435 | 1.383 | 1.497 |
| opamp_swing_low (project, unmet) | opamp_swing | extracted | at most 0.3 V | 0.287 | 0.243 | 0.324 |
| reset_leakage (project) | leakage | extracted | at most 0.05 fF | | | 0.0015 |
| band_208 (project) | convert | extracted | at most 0.2 fF | 0.060 |  |  |
| band_258 (project) | convert | extracted | at most 0.2 fF | 0.135 |  |  |
| saturation_recovery (project) | convert | extracted | at most 0.2 fF | 0.076 | 0.076 | 0.001 |
| plate_edges (project) | arrays | extracted | at most 5 ns | 1.82 | 2.37 | 1.52 |
| comparator_decision (project) | comparator | schematic | at most 20 ns | 1.13 | 1.59 | 0.97 |
<!-- results table: end -->

The corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, -40 C, res and cap high)
and fast (ff, 1.9 V, 85 C, res and cap low). The noise row runs at 85 C at
every corner and is an estimate from .noise, as ngspice has no periodic noise
analysis. The power row counts the analog supply and the 10 uA bias current
over a conversion of 250 fF. The flow's power report adds 11.9 uW
for the sequencer at typical (tt Liberty, 1 MHz, a stated switching
activity), which gives 0.477 mW in all. The flow times the sequencer
with the kit's slow Liberty at 1.6 V and fast Liberty at 1.95 V, because the
kit has none at 1.7 or 1.9 V. The op-amp's saturation margin is read on a
schematic copy of the op-amp beside the drawn one, because the extracted
netlist renumbers its devices. The two swing rows stay unmet after three
recorded attempts (doc/attempts), and the RES window of 0.475 to 1.325 V
that the converter needs at slow lies inside the swing. The stretch row of
the model's ENOB is printed and gates nothing. The crossings of the corners
are in doc/crossings.rst.

A single transistor conversion (`make`) takes about 25 s of CPU on the
schematic, and about 2.5 min with the extracted amplifier at the converter
bench's tolerance (reltol 3e-5). The converter bench runs its eight
conversions as eight ngspice processes at once. The whole of CI (`.ci/run`
on a clean clone with an empty HOME: set-up, `make check`, the layout and
both sign-off runs with their planted faults) took 1568 s
(26.1 min) on 8 cores. A second run, on a clean clone of the commit that
renamed the test cases' report excerpts, with nothing beside the clone (so
signoff had no lock to compare), took 1662 s (27.7 min), so the run time
varies by about 100 s and stays within 30 min by under 3 min.

The figure below shows one conversion of a 250 fF sensor at tt, from the
transistor schematic (benches/convert_one.sp, drawn by `make plot`). RES and
TOP rail during the early coarse trials, SMP opens 2 us after the final
coarse code, and the eight fine decisions bring TOP back to VREF.

![One conversion at tt](doc/conversion_250ff.png)

The residue amplifier as drawn by layout/arccap_resamp.tcl (330 x 78 um) is
shown below: the C2 column inside its ring of dummies, the Miller and filter
capacitors, and the transistor groups in their guard rings (`make picture`).

![arccap_resamp layout](doc/resamp_layout.png)

## 3. Use

Two commands do all set-up on a fresh machine and need nothing but the
tools listed below.

| Command | Action |
|---------|--------|
| `make` | Netlists the schematics, builds the sequencer, converts a 250 fF sensor at tt and prints the code and the capacitance. |
| `make check` | Runs the tests: the calibration, conversion, model and flow-report scripts, the measurement includes on known-answer decks, the model on its design parameters, and the sequencer's self-checking and reset testbenches. |
| `make layout` | Draws arccap_resamp in Magic and writes its GDS under build/. |
| `make signoff` | Runs the sign-off on every configuration in signoff/, as CI does after `make check`. |
| `make plot` | Redraws doc/conversion_250ff.png from a typical conversion. |
| `make picture` | Redraws doc/resamp_layout.png from the drawn residue amplifier. |
| `make model-plots` | Redraws doc/model_transfer.png and doc/model_inl.png from the model runs of the last `make signoff`. |
| `make crossings` | Runs the block benches at the corner crossings (doc/crossings.rst), outside CI. |

`make` needs GNU make, python3 with its venv module (Debian's python3-venv)
and a reachable Python package index, from which it installs numpy and
pytest into build/venv (matplotlib too, which only the plots use). It also
needs the SKY130 kit under PDK_ROOT (/opt/pdk by default) with its xschemrc,
ngspice 45 with the Icarus shim for d_cosim, Icarus Verilog and xschem.
`make layout` adds Magic, and the sign-off adds netgen and KLayout, which it
calls itself, and the kit's stock OpenROAD flow under FLOW_HOME with yosys
and openroad for the sequencer's flow bench. The planted faults need patch.
`signoff`, the project's sign-off tool, must be installed as a command. Only
a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN
means that every failing item is on the pending list, which CI prints.

## 4. Repository

The repository is laid out as follows.

| Folder | Contents |
|--------|----------|
| cells/ | xschem leaves (bridge, residue amplifier with its op-amp, fine CDAC, comparator, bias) and the SPICE levels above them (core, wire loads) |
| layout/ | Magic script of the residue amplifier |
| rtl/ | arccap_sequencer.sv |
| model/ | arccap_model.sv, the real-number model around the sequencer |
| flow/ | OpenROAD flow settings and constraints of the sequencer |
| benches/ | ngspice benches and block runs, their measurement includes, the sequencer's testbenches, the d_cosim sequencer bank and the crossing corners |
| scripts/ | conversion, calibration, model, flow and plot scripts |
| tests/ | pytest tests, known-answer decks and parameter files in tests/cases, and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review findings, design failures, crossings and plots |

## 5. Later work

The fine-gain calibration (S measured from CALU step pairs after reset and
on CAL, applied as 128·(F − 128)/S) is a later mode outside the
specification, because the converter rows are met at every corner without
it. The model puts the fine span at 126.3 to 126.8 codes per Cu against
128, which is the scale error that it would remove. The differential sensor
configuration and an I2C readout follow it.
