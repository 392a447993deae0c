# arccapreadout

arccapreadout is a two-step SAR capacitance-to-digital converter IP on SKY130
(sky130A, 1.8 V devices) for a MEMS pressure and acceleration sensor. It
converts 0 to 500 fF of sensor capacitance into a 13-bit code in 18 cycles of
a 1 MHz clock, from a 1.7 to 1.9 V supply over -40 to 85 C. A coarse 6-bit
charge-balancing CDAC cancels the sensor at the virtual ground of a residue
amplifier with a gain of 16, and an 8-bit top-plate SAR resolves the residue
with the same StrongARM comparator. The fine range spans two coarse steps, so
coarse decision errors and comparator offset are absorbed.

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
                                          arccap_finedac (255 + 251 units) TOP
                                                                     |
                                         arccap_comparator (+) <-----+
                                                   VREF -> (-) ----> CMP
  IBIAS 10 uA -> arccap_bias -> VBN, VBNC

  CLK, START, CAL -> arccap_sequencer -> RST MIL EXC T B HALF SMP F CMPCLK
                                      -> CODE[12:0] DONE OVER
```

Every logic line reaches the analog blocks through a sky130_fd_sc_hd buffer
in arccap_core, and the comparator output returns through one.

## 2. Results

The table below gives the figures of the specification and of the project's
own rows. Every figure comes from the transistor schematic with estimated wire
loads (nothing is drawn yet), simulated by `signoff run signoff/arccap.toml`
with the bench named in the row. Errors are magnitudes after two-point
calibration at 0 and 500 fF. An empty cell is a corner that the row does not
cover, and a figure in parentheses was printed at a corner that its row does
not judge. Rows that are not met, and parts not built yet, are listed in
signoff/pending, which CI prints.

| Row | Bench | Limit | tt | slow | fast |
|-----|-------|-------|----|------|------|
| error_40 | convert | at most 0.2 fF | 0.025 | 0.046 | 0.023 |
| error_250 | convert | at most 0.2 fF | 0.040 | 0.048 | 0.000 |
| error_480 | convert | at most 0.2 fF | 0.013 | 0.119 | 0.044 |
| function_typical | convert | at most 0.2 fF | 0.040 |  |  |
| function_range | convert | at least 2 fF | 15.2 | 17.9 | 12.9 |
| conversion_time | convert | at most 24 us | 18.5 | 18.5 | 18.5 |
| power | convert | at most 0.65 mW | 0.434 |  |  |
| amp_phase_margin | amp_loop | at least 55 deg | 89.4 | 89.7 | 89.4 |
| amp_reset_stability | amp_loop | at least 45 deg | 72.0 | 54.6 | 68.4 |
| amp_settling | amp_step | at most 1.8 us | 1.14 | 0.94 | 1.39 |
| noise (85 C, estimate) | noise | at most 0.15 fF rms | 0.130 | 0.121 | 0.133 |
| model_inl, model_enob | model | 0.4 fF, 9.3 bits | not built | not built | not built |
| model_agreement | agree | at most 0.15 fF | not built | not built | not built |
| sequencer_bench, sequencer_reset | sequencer, reset | 0 failures, 0 unknown | not built |  |  |
| flow and slack rows | flow | 0 violations, slack 0 ns | not built |  |  |
| band_208 (project) | convert_cases | at most 0.2 fF | 0.037 | (0.035) | (0.062) |
| band_258 (project) | convert_cases | at most 0.2 fF | 0.042 | (0.074) | (0.040) |
| saturation_recovery (project) | convert_cases | at most 0.2 fF | 0.043 | 0.041 | 0.028 |
| plate_edges (project) | arrays | at most 5 ns | 1.86 | 2.41 | 1.55 |
| comparator_decision (project) | comparator | at most 20 ns | 1.13 | 1.59 | 0.98 |

The corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, -40 C, res and cap high)
and fast (ff, 1.9 V, 85 C, res and cap low). The noise row runs at 85 C at
every corner and is an estimate from .noise, as ngspice has no periodic noise
analysis. A single transistor conversion (`make`) takes about 45 s of CPU. A
converter bench runs five conversions in one ngspice process, whose shared
time steps make it take about 10.5 min of CPU, or 2.1 min a conversion. The
whole of CI (`.ci/run` on a clean clone: set-up, `make check` and the sign-off
run with its planted fault) took 10.5 min on 8 cores, of which the sign-off's
simulations took 9.8 min.

The figure below shows one conversion of a 250 fF sensor at tt, from the
transistor schematic (benches/typical.sp, drawn by `make plot`). RES and TOP
rail during the early coarse trials, SMP opens 2 us after the final coarse
code, and the eight fine decisions bring TOP back to VREF.

![One conversion at tt](doc/conversion_250ff.png)

## 3. Use

Two commands do all set-up on a fresh machine and need nothing but the
tools listed below.

| Command | Action |
|---------|--------|
| `make` | Netlists the schematics, builds the sequencer, converts a 250 fF sensor at tt and prints the code and the capacitance. |
| `make check` | Runs the tests: the calibration, conversion and measurement scripts, the measurement includes on known-answer decks, and the sequencer's self-checking Icarus testbench. |
| `make layout` | Draws arccap_resamp in Magic and writes its GDS under build/. |
| `make signoff` | Runs the sign-off on every configuration in signoff/, as CI does after `make check`. |
| `make plot` | Redraws doc/conversion_250ff.png from a typical conversion. |
| `make picture` | Redraws doc/resamp_layout.png from the drawn residue amplifier. |
| `make crossings` | Runs the block benches at the corner crossings (doc/crossings.rst), outside CI. |

`make` needs GNU make, python3 with its venv module (Debian's python3-venv)
and a reachable Python package index, from which it installs numpy and
pytest into build/venv (matplotlib too, which only `make plot` uses). It also
needs the SKY130 kit under PDK_ROOT (/opt/pdk by default) with its xschemrc,
ngspice 45 with the Icarus shim for d_cosim, Icarus Verilog and xschem.
`make layout` adds Magic, and the sign-off adds netgen and KLayout, which it
calls itself. The planted faults need patch. `signoff`, the project's
sign-off tool, must be installed as a command. Only a last line of
SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every
failing item is on the pending list, which CI prints.

## 4. Repository

The repository is laid out as follows.

| Folder | Contents |
|--------|----------|
| cells/ | xschem leaves (bridge, residue amplifier with its op-amp, fine CDAC, comparator, bias) and the SPICE levels above them (core, wire loads) |
| layout/ | Magic script of the residue amplifier |
| rtl/ | arccap_sequencer.sv |
| benches/ | ngspice benches, their measurement includes, the d_cosim sequencer bank and the crossing corners |
| scripts/ | conversion, calibration and plot scripts |
| tests/ | pytest tests, known-answer decks in tests/cases, the sequencer testbench and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review findings, design failures, crossings and plots |

## 5. Later work

The fine-gain calibration (S measured from CALU step pairs after reset and
on CAL, applied as 128·(F − 128)/S) is a later mode outside the
specification, because the converter rows are met at every corner without
it. The differential sensor configuration and an I2C readout follow it.
