=======================================
arccapreadout capacitance-to-digital IP
=======================================

1. Description
==============

arccapreadout converts the capacitance of a MEMS pressure and acceleration
sensor, 0 to 500 fF, into a 13-bit code on SKY130 (sky130A, 1.8 V devices).
It runs from 1.7 to 1.9 V over -40 to 85 C and takes 18 cycles of a 1 MHz
clock for one conversion. The bench supplies the clock, a 10 uA bias current
and the 0.9 V reference, which it feeds through 1 kohm.

The conversion balances charge at a virtual ground. The sensor is driven
from EXC and returns its charge to SENSE, the summing node of a residue
amplifier, so neither the sensor's parasitics nor the coarse CDAC ever move
in voltage. A 6-bit coarse SAR cancels the sensor's charge with a CDAC of
7 thermometer groups of 8 units and binary 4, 2 and 1 unit cells. The
residue left on the feedback capacitor C2 = 4 Cu appears at RES with a gain
of 16, and an 8-bit top-plate SAR resolves it with the same StrongARM
comparator. The fine range covers two coarse steps, so coarse decision
errors and comparator offset are absorbed. The code is
N = 128·D + 128 + 128·(F − 128)/S = 128·Cs/Cu + 192, with a fine span S of
128 codes per Cu. The coarse unit Cu as the converter reads it is 10.68 fF
at typical, 12.82 fF at slow and 8.82 fF at fast (the slope of the codes of
0 and 500 fF in the converter bench of the CI run of c62dc49): the 10.1 fF
of the 2.1 um MIM cell at typical and the 0.553 fF between its plates that
the bridge carries for its drawing (section 13). The fine CDAC's
attenuation array is trimmed to put S at 128, and after reset the sequencer
measures S on the chip and applies it to every code. Every reference is VDD
or a ratio of capacitors built from one cell, so a two-point calibration at
0 and 500 fF removes the corner's gain and offset.

2. Block diagram
================

The signal path is shown below.

::

     EXC pin ---+                      T[6:0] B[2:0] HALF OFS CALUP CALDN
                |                           |  arccap_bridge (66.5 Cu)
          Cs  =====                       =====
                |                           |
    1 pF pad ---+------------ SENSE --------+------- C2 = 4 Cu -------+
                                 |                                    |
                                 +--(-)  arccap_opamp  ---------------+-- RES
                     VREF -----------(+)  (arccap_resamp, T-switch reset)
                                                                      [SMP]
                                                                       |
                                      arccap_finedac (255 + 257 units) TOP
                                                                       |
                                           arccap_comparator (+) <-----+
                                                     VREF -> (-) ----> CMP
    IBIAS 10 uA -> arccap_bias -> VBN, VBNC

    CLK, START, CAL -> arccap_sequencer -> RST MIL EXC T B HALF CALUP CALDN SMP F CMPCLK
                                        -> CODE[12:0] SPAN[10:0] CALERR DONE OVER

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Block
     - View
     - Function
   * - arccap_bridge
     - schematic
     - Coarse CDAC, offset unit OFS, HALF and calibration units, each unit
       a 2.1 x 2.1 um MIM cell with its plate driver
   * - arccap_resamp
     - extracted layout
     - Two-stage Miller op-amp, C2 and the T-switch reset, 457 x 82 um
   * - arccap_finedac
     - schematic
     - 255 units of 1 x 1 um with an attenuation array of 257 units of the
       same cell, and the sampling switch SMP
   * - arccap_comparator
     - schematic
     - StrongARM comparator with SR latch
   * - arccap_bias
     - schematic
     - Wide-swing cascode mirror of the 10 uA bench current
   * - arccap_sequencer
     - SystemVerilog, placed and routed
     - Coarse SAR, residue sampling, fine SAR and the fine-gain
       calibration

3. Pins
=======

The pins of the IP are listed below. Logic levels are those of the supply.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - SENSE
     - analog
     - Sensor return, summing node of the residue amplifier
   * - EXC
     - analog out
     - Sensor drive, rises from 0 to VDD at the excitation step
   * - VREF
     - analog in
     - 0.9 V reference, fed through 1 kohm and decoupled by 20 pF inside
   * - IBIAS
     - analog in
     - 10 uA bias current into the IP, from a source on VDD that cannot
       lift IBIAS above VDD (a PMOS mirror, for example)
   * - CLK
     - in
     - 1 MHz conversion clock
   * - RST_N
     - in
     - Asynchronous reset, active low
   * - START
     - in
     - Starts a conversion at a rising clock edge while the IP is idle. A
       START seen during a calibration is kept and served after it
   * - CAL
     - in
     - Starts a fine-gain calibration at a rising clock edge while the IP
       is idle. A calibration also runs once RST_N is released, unless a
       span is loaded then
   * - SPAN_LOAD
     - in
     - Loads SPAN_IN into SPAN on a rising edge, taken at a rising clock
       edge and served once the IP is idle (section 7)
   * - SPAN_IN[10:0]
     - in
     - Span to load, in eighths of a code
   * - CODE[12:0]
     - out
     - Conversion result, held until the next conversion ends
   * - DONE
     - out
     - Rises with a new CODE and falls at the next START. It stays low
       through the calibration after reset
   * - OVER
     - out
     - Asserted with CODE when the fine code ends at 0 or 255 or the code
       leaves 0 to 8191
   * - SPAN[10:0]
     - out
     - Fine span S in eighths of a code, 1024 (128.0) until the first
       calibration or span load is accepted
   * - CALERR
     - out
     - Asserted when a calibration is rejected (F1 or F2 at 0 or 255, or S
       outside 120 to 136) or a loaded span lies outside 960 to 1088, which
       keeps the previous SPAN
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V

4. Operating conditions
=======================

The IP is specified over the conditions below. The sign-off corners pair
slow devices with low supply and cold, and fast devices with high supply
and heat.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock
     -
     - 1 MHz
     -
   * - Reference, through 1 kohm
     -
     - 0.9 V
     -
   * - Bias current
     -
     - 10 uA
     -
   * - Sensor capacitance
     - 0 fF
     -
     - 500 fF
   * - Parasitic on SENSE and on EXC
     -
     - 1 pF each
     -

A bias source whose compliance exceeds VDD, if it is on while VDD ramps,
drives IBIAS and VBN above the supply and overstresses the bias mirror.

The corners of the sign-off are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.7 V
     - -40 C
     - high
   * - fast
     - ff
     - 1.9 V
     - 85 C
     - low

5. Electrical characteristics
=============================

The figures below come from the CI run of c62dc49 (``.ci/run`` on a clean
clone, which runs ``signoff run`` on signoff/resamp.toml and
signoff/arccap.toml), at the three sign-off corners, with every row of the
specification and of the project. "Extracted" marks a bench that holds the
drawn residue amplifier, simulated from its extracted netlist (each
transistor's fingers as one device, scripts/merge_fingers.py) with the other
blocks as transistor schematics, "schematic" a bench without it, and
"model" the real-number model on block runs of the same netlists. Errors
are magnitudes after two-point calibration at 0 and 500 fF. A row with
samples gives the least and greatest sample. A row marked unmet stands in
signoff/pending (section 13).

.. results table: begin
..
   Generated by make results (scripts/results_table.py) from what the last signoff run of signoff/arccap.toml and signoff/resamp.toml wrote under build/signoff; not edited by hand.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 16 8 8 8

   * - Row
     - Bench
     - From
     - Limit
     - tt
     - slow
     - fast
   * - error_40
     - convert
     - extracted
     - at most 0.2 fF
     - 0.04004
     - 0.04406
     - 0.03032
   * - error_250
     - convert
     - extracted
     - at most 0.2 fF
     - 0
     - 0.05007
     - 0.03445
   * - error_480
     - convert
     - extracted
     - at most 0.2 fF
     - 0.02002
     - 0.0721
     - 0.04961
   * - conversion_time
     - convert
     - extracted
     - at most 24 us
     - 18.5
     - 18.5
     - 18.5
   * - power
     - convert
     - extracted
     - at most 0.65 mW
     - 0.4673
     -
     -
   * - function_typical
     - convert
     - extracted
     - at most 0.2 fF
     - 0.04004
     -
     -
   * - function_range
     - convert
     - extracted
     - at least 2 fF
     - 15.93
     - 18.83
     - 13.44
   * - amp_phase_margin
     - amp_loop
     - extracted
     - at least 55 deg
     - 88.45
     - 88.94
     - 88.63
   * - amp_reset_stability
     - amp_loop
     - extracted
     - at least 45 deg
     - 72.45
     - 64.88
     - 67.16
   * - bias_startup
     - startup
     - extracted
     - at most 20 us
     - 0
     - 0
     - 0
   * - amp_settling
     - amp_step
     - extracted
     - at most 1.8 us
     - 0.8633
     - 0.7184
     - 1.008
   * - noise (85 C)
     - noise
     - extracted
     - at most 0.15 fF rms
     - 0.1011
     - 0.1028
     - 0.09808
   * - model_inl (12 samples)
     - model
     - model
     - at most 0.4 fF
     - 0.1019 to 0.2081
     - 0.1324 to 0.274
     - 0.11 to 0.2143
   * - model_enob (12 samples)
     - model
     - model
     - at least 9.3 bits
     - 10.12 to 10.51
     - 10.17 to 10.76
     - 9.927 to 10.43
   * - model_enob_stretch (12 samples, stretch)
     - model
     - model
     - at least 9.8 bits
     - 10.12 to 10.51
     - 10.17 to 10.76
     - 9.927 to 10.43
   * - model_agreement
     - agree
     - extracted and model
     - at most 0.15 fF
     - 0
     - 0.1001
     - 0.03445
   * - sequencer_bench
     - sequencer
     - RTL and model
     - at most 0
     - 0
     -
     -
   * - sequencer_reset
     - reset
     - RTL
     - at most 0
     - 0
     -
     -
   * - flow_violations
     - flow
     - routed
     - at most 0
     - 0
     -
     -
   * - slack_setup_slow
     - flow
     - routed
     - at least 0 ns
     - 46.1
     -
     -
   * - slack_hold_slow
     - flow
     - routed
     - at least 0 ns
     - 0.8596
     -
     -
   * - slack_setup_fast
     - flow
     - routed
     - at least 0 ns
     - 48.67
     -
     -
   * - slack_hold_fast
     - flow
     - routed
     - at least 0 ns
     - 0.2535
     -
     -
   * - boundary_393_2 (project)
     - boundary
     - extracted
     - at most 0.2 fF
     -
     - 0.05055
     -
   * - boundary_396_2 (project)
     - boundary
     - extracted
     - at most 0.2 fF
     -
     - 0.05476
     -
   * - boundary_397_3 (project)
     - boundary
     - extracted
     - at most 0.2 fF
     -
     - 0.04384
     -
   * - boundary_398_0 (project)
     - boundary
     - extracted
     - at most 0.2 fF
     -
     - 0.05728
     -
   * - boundary_399_1 (project)
     - boundary
     - extracted
     - at most 0.2 fF
     -
     - 0.05882
     -
   * - boundary_402_1 (project)
     - boundary
     - extracted
     - at most 0.2 fF
     -
     - 0.06303
     -
   * - calibration_span_gap (project)
     - pairs
     - extracted
     - at most 1 codes
     - 0.2415
     - 0.1246
     - 0.3604
   * - calibration_span_pairs (project)
     - pairs
     - extracted
     - 127.5 to 128.5 codes
     - 128.2
     - 128
     - 128.2
   * - back_to_back (project)
     - back_to_back
     - extracted
     - at most 1 codes
     -
     - 0
     - 0
   * - mismatch_error (project, 4 samples)
     - convert_mismatch
     - extracted
     - at most 0.4 fF
     - 0.05341 to 0.1251
     -
     -
   * - fine_span_trim (project, 12 samples)
     - model
     - model
     - 127.5 to 128.5 codes
     - 127.8 to 128.1
     - 127.7 to 128
     - 127.6 to 128
   * - model_span (project, 12 samples)
     - model
     - model
     - at most 0.5 codes
     - 0.002472 to 0.3622
     - 0.006865 to 0.2356
     - 0.01447 to 0.4444
   * - model_inl_typical (project)
     - model
     - model
     - at most 0.4 fF
     - 0.06406
     -
     -
   * - comparator_offset (project, 30 samples, mean and 3 sigma)
     - comparator_offset
     - schematic
     - within ±55 mV
     - -12.13 to 15.24
     -
     -
   * - opamp_gain (project)
     - opamp
     - extracted
     - at least 74 dB
     - 77.92
     - 77.91
     - 74.99
   * - opamp_unity_gain (project)
     - opamp
     - extracted
     - at least 50 MHz
     - 58.9
     - 126.4
     - 50.04
   * - opamp_saturation (project)
     - opamp
     - schematic copy
     - at least 100 mV
     - 122.7
     - 106.6
     - 134.1
   * - opamp_offset (project, 30 samples)
     - opamp_offset
     - extracted
     - within ±20 mV
     - -0.4238 to 2.682
     -
     -
   * - reset_leakage (project)
     - leakage
     - extracted
     - at most 0.05 fF
     -
     -
     - 0.001147
   * - opamp_swing_high (project, unmet)
     - opamp_swing
     - extracted
     - at least 1.45 V
     - 1.434
     - 1.382
     - 1.498
   * - opamp_swing_low (project)
     - opamp_swing
     - extracted
     - at most 0.3 V
     - 0.2573
     - 0.2175
     - 0.2901
   * - noise_target (project, 85 C)
     - noise
     - extracted
     - at most 0.12 fF rms
     - 0.1011
     - 0.1028
     - 0.09808
   * - reset_margin (project)
     - amp_loop
     - extracted
     - at least 55 deg
     - 72.45
     - 64.88
     - 67.16
   * - amp_step_size (project)
     - amp_step
     - extracted
     - at least 0.8 V
     - 0.8427
     - 0.8517
     - 0.828
   * - reset_step (project, 12 samples)
     - model
     - model
     - at most 10 mV
     - 0.5442 to 3.251
     - 5.673 to 7.689
     - 2.734 to 5.651
   * - reset_settling (project)
     - amp_reset
     - extracted
     - at most 0.02 fF
     - 0.0001105
     - 5.486e-05
     - 0.0001569
   * - band_208 (project)
     - convert
     - extracted
     - at most 0.2 fF
     - 0.02529
     -
     -
   * - band_258 (project)
     - convert
     - extracted
     - at most 0.2 fF
     - 0.008509
     -
     -
   * - saturation_recovery (project)
     - convert
     - extracted
     - at most 0.2 fF
     - 0.002363
     - 0.08958
     - 0.001094
   * - plate_edges (project)
     - arrays
     - extracted
     - at most 5 ns
     - 1.817
     - 2.366
     - 1.51
   * - comparator_decision (project)
     - comparator
     - schematic
     - at most 20 ns
     - 1.133
     - 1.592
     - 0.975
   * - comparator_sense_high (project)
     - comparator
     - schematic
     - at least 1
     - 1
     - 1
     - 1
   * - comparator_sense_low (project)
     - comparator
     - schematic
     - at least 1
     - 1
     - 1
     - 1
   * - resamp_phase_margin (project)
     - resamp_margin
     - extracted
     - at least 55 deg
     - 88.45
     - 88.93
     - 88.63

.. results table: end

The op-amp's output swing misses its budget of the architecture at the top
at tt and slow. The RES window of 0.475 to 1.325 V that the converter uses
at slow lies inside it, and section 13 gives the attempts. The saturation
margin is read on a schematic copy of the op-amp beside the drawn one,
because the extracted netlist renumbers its devices.

6. Mismatch
===========

Mismatch runs use fixed seeds with the kit's mismatch models, at tt for
the transistor rows and at every corner for the model. The converter's own
calibrated error (row ``mismatch_error``) comes from one converter's
conversions of 0, 40, 250, 480 and 500 fF, run as processes that share one
netlist and seed, at ``reltol=3e-5`` as the converter bench. The op-amp
offset stored by the reset and the comparator offset are rows of their own.
The model's linearity and fine span under mismatch are in section 8.

7. Conversion timing
====================

A conversion takes 18 cycles from the rising clock edge that takes START.
The comparator fires on rising edges and the sequencer moves the capacitor
drives on falling edges, which gives 500 ns of settling before every coarse
decision and 2 us before the residue is sampled. The schedule is given in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Cycles
     - Phase
     - Action
   * - 0
     - reset
     - RST holds the op-amp in unity gain across C2, with the reset Miller
       plates switched in. SMP is open, EXC and OFS low, coarse plates and
       HALF high, fine code 128.
   * - 1
     - excite
     - RST opens on the rising edge. On the falling edge EXC and OFS rise,
       MIL falls, the MSB trial falls and SMP closes.
   * - 2 to 7
     - coarse
     - Compare at each rising edge, keep or drop the trial and set the next
       on the falling edge. HALF stays high.
   * - 7 to 9
     - residue
     - The final coarse code and the fall of HALF are applied at 7.5 us.
       RES settles for 2 us and SMP opens at 9.5 us.
   * - 10 to 17
     - fine
     - Top-plate SAR, one bit a cycle, MSB first, from 128.
   * - 18
     - done
     - CODE and OVER are registered and DONE rises.

With START held high the next conversion starts one cycle after DONE, so
its reset lasts 2 us, with the plates returning 0.5 us after RST closes and
MIL rising with them. The reset Miller plates follow RST as well as MIL, so
the reset loop keeps its margin in that half cycle. Row ``back_to_back``
converts 500 fF twice in a row at slow, where the first conversion leaves
the largest residue, and at fast, and row ``reset_settling`` bounds the charge that the
short reset leaves on SENSE after a conversion that ended at either rail.

The fine-gain calibration runs once RST_N is released and whenever CAL is
taken while the IP is idle. It runs 64 pairs of 24 cycles with EXC and OFS
held low and the coarse code at 0, then a division of 20 cycles, 1557
cycles (1.56 ms at 1 MHz) in all. Each pair follows one reset, so the
op-amp noise frozen on SENSE cancels in the pair's difference. The pairs
step the three single coarse units that can move with EXC low in turn
(CALUP in 22 pairs, CALDN and B[0] in 21 each), as given below.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Cycle of the pair
     - CALUP pair
     - CALDN or B[0] pair
   * - 0
     - reset
     - reset
   * - 1.5
     - HALF falls, SMP closes (F1 near 64)
     - HALF falls and CALUP rises, SMP closes (F1 near 192)
   * - 3.5 to 11
     - SMP opens, fine search of F1
     - SMP opens, fine search of F1
   * - 12.5
     - CALUP rises, SMP closes, F back at 128 (F2 near 192)
     - CALDN or B[0] falls, SMP closes, F back at 128 (F2 near 64)
   * - 14.5 to 22
     - SMP opens, fine search of F2
     - SMP opens, fine search of F2
   * - 23
     - RST closes, F2 − F1 is added
     - RST closes, F1 − F2 is added

SPAN is the sum of the 64 differences in eighths of a code, and every later
code is N = 128·D + 128 + 128·(F − 128)/S, rounded, from a reciprocal of
SPAN made once by the division. The code is ready in the same cycle as
without the calibration.

A transistor run cannot afford the 1.56 ms of the whole calibration, so
the pair bench (benches/calibration_pairs.sp, scripts/pair_bench.py) runs
its first CALUP, CALDN and B[0] pairs on the transistors at 0 fF, at every
corner, with the sequencer's own calibration after reset. A transient has
no noise, so every pair resolves F2 − F1 to exactly 128 codes and the
sequencer's own arithmetic would store 1024. The bench therefore reads
each unit's span from the held TOP levels of the two halves of its pair,
divided by TOP's step per code over the same pair, and compares the mean
with the model's span of the same three units (rows
``calibration_span_pairs`` and ``calibration_span_gap``). The boundary
bench loads that span, rounded to eighths, through the span register
before it converts, as a chip's calibration with its noise would store
it. The other transistor benches build the sequencer with the calibration
after reset off and keep SPAN at 128.0, so their codes are
N = 128·D + F. The calibration over all 64 pairs, with noise, is judged on
the model (section 8).

A span kept from an earlier calibration can be loaded instead of measured.
A rising edge of SPAN_LOAD, taken at a rising clock edge, captures SPAN_IN.
The load waits while a conversion, calibration or division runs and is
served at the first rising edge at which the IP is idle, ahead of START and
CAL, which then wait for it. A span from 960 to 1088 (120.0 to 136.0 codes)
is written to SPAN, clears CALERR and starts the division of 20 cycles,
after which every conversion uses it. A span outside that window leaves
SPAN as it was and asserts CALERR, as a rejected calibration does. CODE and
DONE do not change. SPAN_LOAD held high when RST_N is released is served at
the first rising edge and takes the place of the calibration after reset.

The figure below shows one conversion of a 250 fF sensor at tt, with the
residue amplifier extracted (benches/convert_one.sp, drawn by
``make plot``).

.. image:: conversion_250ff.png

The sequencer is placed and routed by the kit's OpenROAD flow for
sky130hd (``python3 scripts/flow.py``, 1501 cells with 146 flip-flops
and the kit's clock gate for CMPCLK, 15481 um2 of cells). Its slack with a
5 % derate is in section 5. The kit has no Liberty at 1.7 or 1.9 V, so slow
is timed at ss, 1.6 V, -40 C and fast at ff, 1.95 V, -40 C. The data
outputs must be valid 450 ns before the next clock edge of either polarity,
and CMP may arrive up to 100 ns after CMPCLK rises.

The self-checking testbench around the model (benches/sequencer_tb.sv)
converts sensor values on the design parameters and on a skewed parameter
set through the whole schedule, with START held across DONE and pulsed
during a conversion, at 18 and 22 cycles a conversion. It checks every
kind of calibration pair, SPAN from all 64 pairs, the code at spans above
and below 128, a rejected calibration, a START kept through a calibration
and CAL run again. It loads spans at both ends of the window and on either
side of 128, refuses 959 and 1089, and loads during a conversion, during a
calibration, together with START and CAL, and at the release of RST_N.
The reset testbench counts outputs left unknown through a calibration and
two conversions.

8. Transfer and linearity
=========================

The linearity over the whole range comes from the real-number model
(model/arccap_model.sv) around the sequencer's RTL. The model balances the
charge at SENSE from the charge that each coarse control line and
calibration unit moves in a block run of the bridge, divides it by C2 as
seen through the virtual ground with the sensor's load, settles RES with
the measured time constant and slew, adds the op-amp offset, the reset step
and the comparator offset, and resolves the held residue with the fine
CDAC's measured bit steps at TOP. Its input-referred noise is drawn at
each reset and at each sampling from a seeded source. Every parameter
comes from block runs at the same corner and sample
(benches/model_arrays.sp, model_amplifier.sp, model_settling.sp and
model_comparator.sp, run by scripts/model_parameters.py on the extracted
amplifier and the other blocks' schematics). The parameters at each corner
without mismatch, from the agreement bench's block runs of the CI run, are
given below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - tt
     - slow
     - fast
   * - Thermometer group charge (fC)
     - -153.8
     - -174.3
     - -134.0
   * - Unit charge of CALUP, CALDN and B[0] (fC)
     - 19.22
     - 21.79
     - 16.76
   * - C2 through the virtual ground, 0 and 500 fF sensor (fF)
     - 43.17, 43.24
     - 51.75, 51.81
     - 35.83, 35.92
   * - Fine span before calibration (codes per Cu, 128 by design)
     - 127.97
     - 127.86
     - 127.80
   * - Settling time constant (ns) and slew (V/us)
     - 124.1, 25.4
     - 101.8, 30.4
     - 143.3, 22.1
   * - Op-amp offset and reset step (mV)
     - 1.19, 2.27
     - 0.95, 6.95
     - 1.75, -3.84
   * - Comparator offset (mV)
     - 2.03
     - 1.72
     - 2.34
   * - Noise frozen at reset and at sampling, corner temperature (fF rms)
     - 0.084, 0.033
     - 0.067, 0.030
     - 0.092, 0.033

The fine span is set in two steps. The residue is 1.1 % short of VDD/4 per
coarse unit (finite op-amp gain at a noise gain near 60, and the plate
parasitic across C2), so the attenuation array has 257 units instead of
the 251 that the capacitance on TOP alone calls for, which puts the span
within 0.5 codes of 128 at every corner and sample (row
``fine_span_trim``). The calibration then measures the span on the chip
(row ``model_span``, its distance from 128 after the calibration). What
remains after it is the mismatch of the three calibration units against the
mean coarse unit, about 0.1 codes rms, and the noise of the pairs, 0.05 to
0.1 codes rms.

The model bench runs the calibration after reset, converts 16 times each
at 0 and 500 fF for the two-point calibration and then a ramp of 2001
points over 0 to 500 fF, once with its noise on and once with it off, for
12 mismatch samples at each corner. INL is the largest calibrated error
with the noise off, and ENOB is log2(500 fF / (sqrt(12) · rms error)) with
the noise on. Both ramps calibrate the span from the same noisy pairs, as
the chip always does.

The transfer curve of the first sample of each corner is shown below. Both
plots are drawn by ``make model-plots`` (scripts/plot_model.py) from the
codes files of the model runs of the CI run above.

.. image:: model_transfer.png

The calibrated error of every sample, noise off, lies in the bands below.
The steps between coarse groups come from the coarse units' mismatch.

.. image:: model_inl.png

The agreement bench compares the model with the transistors at 250 fF (row
``model_agreement``), each side calibrated on its own 0 and 500 fF
conversions with the noise off. The transistor runs have no fine-gain
calibration, so the model runs without it there too.

The model slews RES at one rate both ways. The extracted amplifier leaves
the high rail more slowly than that, so the model is optimistic for a
coarse decision taken just after a trial that rails RES high. Such a
decision is right wherever the new target lies above VREF, and the fine
range absorbs a wrong one of under 0.5 Cu.

The converter benches run each conversion at ``reltol=3e-5``. At ngspice's
default tolerance the 0 fF code at tt lands two codes away from the code
that 3e-5 and 1e-5 agree on, which would move every calibrated error by up
to 0.17 fF, and at 5e-5 the 40 fF code at slow is still one code off.

9. Noise
========

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise is an estimate from .noise and is stated as such.
The noise bench takes the reset phase on SENSE, the amplification phase at
TOP, the reference's 1 kohm on 20 pF sampled twice, and the comparator's
integration noise from a transient, and refers each to the input through
C2. In reset six Miller plates lower the op-amp's bandwidth and a 7.5 kohm
resistor sits between the T-switch and SENSE, which narrows the noise that
is frozen on SENSE when RST opens. The terms at 85 C, the worst
temperature, are given below (noise bench of the CI run, extracted
amplifier).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term (fF rms, estimate)
     - tt
     - slow
     - fast
   * - Op-amp and switch noise frozen at reset
     - 0.093
     - 0.094
     - 0.091
   * - Amplification phase, sampled on TOP
     - 0.027
     - 0.030
     - 0.024
   * - Comparator
     - 0.009
     - 0.011
     - 0.008
   * - VREF sampled twice
     - 0.031
     - 0.032
     - 0.029
   * - Total (limit 0.15, project target 0.12)
     - 0.102
     - 0.104
     - 0.099

The model takes the same estimate at the corner's own temperature (section 8),
so slow is judged at -40 C and tt at 27 C.

10. Power
=========

The supply power at tt is given below. The analog figure is the mean over
a conversion of 250 fF (converter bench, extracted amplifier), with the
10 uA bias current drawn from the same supply. The logic figure is the
flow's power report at typical (tt Liberty, 25 C, 1.8 V, 1 MHz, one
transition on each data input every ten cycles and register activity as
OpenSTA propagates it).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Power
     - From
   * - Analog supply and bias
     - 0.467 mW
     - extracted
   * - Sequencer
     - 42.1 uW
     - routed
   * - Total (limit 0.65 mW)
     - 0.509 mW
     -

The sequencer's share grew from 11.9 uW with the fine-gain calibration's
registers, divider and multiplier (35.5 uW), and to 42.1 uW with the span
register, whose inputs the report toggles as often as START although a
host writes them once.

The architecture's budget of 0.5 mW is exceeded by 9 uW, while the
specification's 0.65 mW is met.

11. Corner crossings
====================

Each block's shortest bench was also run at five crossings of process,
supply and temperature outside CI (``make crossings``, doc/crossings.rst),
with the residue amplifier extracted. Every row of the specification holds
there, and the conversion set reads 250 fF within 0.05 fF after
calibration at each crossing. Two budgets of the architecture are missed at
crossings. The op-amp's unity-gain frequency is 49.2 MHz at ff, 1.7 V,
85 C and 45.3 MHz at ff, 1.9 V, 85 C with resistors and capacitors high,
against 50 MHz, while the settling it serves stays within 1.02 us. The top
of the output swing misses at the 1.7 V crossings as it does at the
sign-off corners.

12. Layout
==========

The residue amplifier is drawn by layout/arccap_resamp.tcl in Magic
(457 x 82 um, ``make layout``), with C2 inside its ring of dummies, the
Miller, reset and filter capacitors, the poly resistors, and the transistor
groups in their guard rings. It passes DRC in Magic and KLayout and LVS in
netgen, and every bench that holds it simulates its extracted netlist
(capacitance only), with each transistor's fingers as one device
(``make merged``), as the main command does. The sequencer is placed and routed by the kit's OpenROAD
flow (``python3 scripts/flow.py``).

.. image:: resamp_layout.png

13. Open rows
=============

The rows below stay open. Every one is listed in signoff/pending, which CI
prints. The stretch ENOB of 9.8 bits is met by every sample at every corner
(9.93 bits at least, at fast).

.. list-table::
   :header-rows: 1
   :widths: 26 20 54

   * - Row
     - Figure
     - Reason
   * - opamp_swing_high (budget of the architecture)
     - 1.434 V at tt and 1.382 V at slow, against 1.45 V
     - Unmet after the attempts recorded in doc/attempts. Each raised the
       top at slow by 24 to 47 mV of the 68 mV needed and took the gain at
       fast below 74 dB. The RES window of 0.475 to 1.325 V at slow lies
       inside the swing.
   * - Op-amp unity-gain frequency at two hot ff crossings
     - 49.2 and 45.3 MHz, against 50 MHz
     - Outside CI (doc/crossings.rst). The settling it serves is met there.
   * - mim_unit_extraction
     - 0.553 fF for each 2.1 um unit
     - tool: Magic's extraction of the kit's MIM unit adds a plate-to-plate
       capacitance, about 0.47 fF of which the capm plate would shield in
       silicon, so the schematic bridge carries the same estimate for each
       unit until it is drawn from C2's unit cell.
   * - differential_mode, i2c_readout
     -
     - Later modes of the specification, not built.
