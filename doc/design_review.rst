=======================================
arccapreadout design review findings
=======================================

1. Findings against the plan
============================

The plan was reviewed before design work by working concrete cases through
it. Each finding below is held by a test or a run of the project, named in the
last column. A run named as a signoff row is part of every CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - With HALF falling at the excitation step the coarse residue lay between
       0 and 1 Cu, so a coarse bit dropped by an unsettled decision pushed F to
       its clip (258.5 fF read 0.39 fF low at tt, 208.6 fF read 1.1 fF low).
     - HALF stays high through the coarse search and falls with the final D.
       The residue is centred, and F lies within 64 to 191.
     - Rows ``band_208`` and ``band_258``: transistor conversions of 208.6 and
       258.5 fF in the convert bench, within 0.2 fF after calibration at tt.
   * - R2
     - serious
     - The fine span did not track the coarse step over the capacitor corners
       (139.8 fine codes per Cu at fast, 118.8 at slow), leaving 0.5 to 0.6 fF
       of error after two-point calibration.
     - Attenuation array of the same 1 x 1 um cell, under 25 fF of other
       capacitance on TOP, and a fine-gain calibration that measures S.
     - Rows ``error_40`` to ``error_480`` at slow and fast, and
       ``model_agreement``. The span itself is held by ``fine_span_trim``
       and, after the fine-gain calibration, by ``model_span`` (section 5,
       V1).
   * - R3
     - serious
     - Binary coarse MSBs made the INL near code 31 depend on units the 500 fF
       end point does not use, about 0.36 fF worst of 12 seeds at slow.
     - Seven thermometer groups of eight units in common centroid.
     - Rows ``model_inl`` and ``model_enob``: the model bench takes every
       unit group's charge from a block run of the bridge under the
       sample's mismatch draw, 12 seeds at every corner. The planted fault
       tests/faults/thermometer_unit.patch (one unit left out of a group)
       is caught by ``model_inl``.
   * - R4
     - serious
     - The noise budget left out the op-amp noise frozen on SENSE when the
       unity-gain reset opens (0.15 fF alone at 85 C).
     - MIL adds three more Miller capacitors during reset, and VREF carries
       20 pF.
     - Row ``noise``: the noise bench runs .noise in the reset configuration
       as well as in amplification and prints each term.
   * - R5
     - serious
     - SMP closed during reset put the fine CDAC on the unity-gain loop, with
       37 degrees of phase margin.
     - SMP is open during reset and closes with the excitation step.
     - Row ``amp_reset_stability``: the amp_loop bench in reset with SMP open
       and MIL high.
   * - R6
     - serious
     - Settling had 4 % margin and missed 1.8 us at 85 C with a fixed bench
       current.
     - GBW of at least 50 MHz at every corner, with up to 250 uA.
     - Row ``amp_settling``: the amp_step bench with the 500 fF sensor at
       every corner.
   * - R7
     - serious, estimated
     - A reset switch with about 1 V across it while RES sits at a rail could
       leak 0.3 fF of charge at fast.
     - The reset is a T-switch whose middle node goes to VREF while open.
     - Row ``reset_leakage``: the leakage bench holds RES at each rail for
       6 us at fast and reads the charge leaked onto SENSE.
   * - R8
     - minor
     - 0 fF sat 0.5 Cu above code 0, so a small negative offset clipped.
     - OFS rises with EXC and puts 0 fF at code 192.
     - Row ``function_range`` (headroom_ff of the convert bench) at every
       corner.

2. Findings of the second review
================================

A second reading of the plan raised two more cases. They are held as follows.


.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - serious
     - At fast (Cu = 8.27 fF, Cs = 384 fF, Cs/Cu + 1 = 47.45) trial 32 drives
       RES to the 0 V rail and trial 48 must recover past VREF within 500 ns.
       Saturation recovery and slewing can leave the bit wrongly kept and F
       clipped, about 0.4 fF of error.
     - None needed on this op-amp. Its slew rate with MIL low was 31 to
       38 V/us in the op-amp's scratch transient runs (not a bench of the
       project), against the 5 V/us of the case, and the conversion below
       shows the recovery within the 500 ns. The 18-cycle schedule is kept. The sequencer
       has a parameter (SETTLE_CYCLES) for one extra cycle before each of the
       second to fifth coarse decisions (22 cycles), tested in its Icarus
       bench.
     - Row ``saturation_recovery``: a sensor of 46.45 Cu of the corner in the
       convert bench (384.0 fF at fast, 470.3 fF at tt), within 0.2 fF
       after calibration at every corner. The first schematic runs read
       0.043 (tt), 0.041 (slow) and 0.028 fF (fast), with no OVER. A
       single-converter run at fast outside CI, on the same sensor, ended the
       coarse search at D = 47 with F = 128, so trial 48 was dropped as it
       should be.
   * - S2
     - serious
     - A calibration started from a sensor value that puts F1 at 128 clips F2
       at 0 when S is 130, so S is stored as 128 and every conversion carries
       a code of error at each end of the residue.
     - Calibrate with EXC and OFS held low and D = 0, so HALF puts F1 near 64
       and a rising CALUP unit puts F2 near 192 whatever the sensor value.
     - Row ``model_span``, whose model runs calibrate after reset with EXC
       held low and D = 0 at every corner and sample, and the sequencer
       testbench, which checks that no coarse plate but B[0] moves in a
       calibration and rejects a calibration whose F1 or F2 clips.

3. Findings of the first circuit's review
=========================================

The landed first cut was reviewed as a circuit, with the faults below. Each
is held by the row, test or run in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - critical
     - arccap_bias never started from 0 V. MHALFC and MREFC took their gates
       from VBNC, which only MHALFC's branch set, so VBNC stayed near 0.05 V
       with the bench current through a source that cannot rise above VDD.
     - MHALFC's gate goes to VDD, so MHALF's branch conducts as soon as the
       bench current lifts IBIAS, and VBNC follows. No branch takes its
       gate from a node that only it sets.
     - Row ``bias_startup``: the startup bench ramps the supply from 0 V in
       10 us with no operating point and the bench current through a PMOS
       mirror, at every corner. The unmended bias's failure on this bench is
       kept in the design failures.
   * - C2
     - serious
     - The op-amp's tail cascode MTAILC had 17 to 22 mV between Vds and Vdsat
       at slow and fast.
     - The tail cascode is removed.
     - Row ``opamp_saturation``: the opamp bench prints the smallest
       saturation margin of every op-amp device, at least 100 mV at every
       corner, and ``make crossings`` runs it at the crossings.
   * - C3
     - serious
     - With MIL low the extra Miller capacitors floated on EXTRA, which
       followed OUT to about 2.37 V at fast and turned on the lvt PMOS MIL
       switch through its drain junction.
     - A minimum transmission gate on MIL's complement holds EXTRA to OUT
       while MIL is low.
     - Rows ``saturation_recovery`` at every corner and ``reset_leakage``
       at fast, whose bench holds RES at each rail for 6 us (EXTRA 1.882 V
       with RES at 1.888 V and VDD at 1.9 V).
   * - C4
     - serious
     - The convert benches calibrated one converter with the codes of two
       other converters, which under mismatch have draws of their own.
     - The convert_mismatch command bench runs one converter's conversions of
       0, 40, 250, 480 and 500 fF as five processes on one netlist and seed,
       checks that the op-amp offset each process holds at the end of reset
       is the same, and calibrates with that converter's own end points.
     - Row ``mismatch_error`` (4 samples at tt, at most 0.4 fF), and
       tests/test_convert_mismatch.py, which fails the bench on unequal
       draws.
   * - C5
     - serious
     - The measurement code written into the benches had no test, and the
       comparator's noise term was a typed 0.5 mV.
     - Each measurement is a .control include under benches/ (settling,
       phase margin with its wrap, slowest of several, threshold search,
       comparator noise, noise referral). The noise bench simulates the
       comparator at its own temperature.
     - tests/test_measures.py runs the known-answer decks in tests/cases
       through ``make check``.
   * - C6
     - serious
     - The leaf schematics and the converter decks were written by scripts.
     - The scripts are removed. The schematics and decks are kept by hand,
       arrays as xschem vector instances with the reasons for sizes beside
       the devices, and amp_loop, amp_step and noise share
       benches/amp_fixture.inc.
     - Reading, and the netlists of ``make netlists`` compared device by
       device with those of the scripts before they were removed.
   * - C7
     - minor
     - arrays.sp loaded SENSE with an ideal capacitor, five benches included
       the kit's cell library by an absolute path, and the README's set-up
       paragraph, times and power row were out of date.
     - arrays.sp loads SENSE with arccap_resamp, the absolute includes are
       gone, and the README names what ``make`` needs, takes its times from
       the last CI log and states that the power row excludes the logic.
     - Reading and the CI log.

4. Findings of the model and logic work
=======================================

Building the model's block runs and the sequencer's flow brought up the
cases below. None needed a change of circuit. Each is held by the row or
run in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - minor
     - The extracted amplifier moves RES by about 36 mV when RST opens and
       MIL falls (39.9 mV at slow), against 1.8 mV on the schematic, and
       RES takes about 0.7 us to settle from it. It uses that much of the
       212 mV by which the coarse and fine ranges overlap.
     - None needed: the step is a constant that calibration removes, and
       the residue window stays inside the overlap with the op-amp and
       comparator offsets added.
     - The model takes the step from its settling block run
       (``reset_step_v``), so rows ``model_inl``, ``model_enob`` and
       ``model_agreement`` carry it.
   * - M2
     - minor
     - RES leaves the high rail slowly (70 mV in the first 0.2 us of the
       settling block run, and 28 mV in 500 ns in a conversion of 250 fF
       at tt where the new target stayed above VREF). The model slews at
       one rate both ways, so it is optimistic after a trial that rails
       RES high.
     - None needed: a decision taken while RES is still coming down from
       the high rail is right wherever the new target is above VREF, and a
       target below VREF drives the amplifier hard. A wrong decision of
       under 0.5 Cu is absorbed by the fine range.
     - Transistor rows ``error_40`` (trials that rail RES high and are then
       kept), ``saturation_recovery`` and ``model_agreement`` at every
       corner.
   * - M3
     - minor
     - CMPCLK was the clock ANDed with an enable, which OpenSTA does not
       time when no register sits behind the gate.
     - Synthesis takes the kit's latch clock gate, and simulation models
       the same latch.
     - Rows ``slack_setup_slow``, ``slack_hold_slow``, ``slack_setup_fast``
       and ``slack_hold_fast`` from the flow's STA, which times the gate's
       enable.
   * - M4
     - minor
     - RST_N is asynchronous with no synchroniser, and the benches release
       it on a falling edge, which races the falling-edge registers.
     - None needed while START is low at release, because every register
       then keeps its reset value on either side of the race. RST_N is a
       false path in the flow's constraints.
     - Row ``sequencer_reset``: the reset testbench releases RST_N and
       counts outputs that are X or Z through two conversions.
   * - M5
     - serious
     - A transistor conversion at ngspice's default tolerance read 0 fF at
       tt two codes away from the code that tighter tolerances settle on,
       which moves every calibrated error by up to 0.17 fF against the
       0.2 fF limit.
     - The converter bench and the agreement bench run at ``reltol=3e-5``,
       where the codes of 0 fF at tt and 40 fF at slow match those at
       1e-5. Each conversion runs as its own process to keep CI within
       its time.
     - Rows ``error_40`` to ``error_480``, ``band_208``, ``band_258``,
       ``saturation_recovery``, ``model_agreement`` and, since finding V8,
       ``mismatch_error``.

5. Findings of the built converter's review
===========================================

The converter with every row of the specification built was run from a
clean clone and read as a whole, with 33 conversions of sensor values that
no bench uses. The cases below were found. Each is held by the row, test or
run in the last column, and every row named is part of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - serious
     - The fine span was 126.4 to 126.8 codes per Cu against 128 (finite
       op-amp gain at a noise gain near 60, and the plate parasitic across
       C2), so every coarse boundary carried a step of about 1.4 codes
       that two-point calibration leaves. Conversions just above a
       boundary at slow read +0.22 fF.
     - The attenuation array has 257 units instead of 251, which puts the
       span at 127.6 to 128.2 codes per Cu over the three corners and 12
       mismatch samples. The sequencer measures the span after reset and
       on CAL from 64 pairs that step CALUP, CALDN and B[0] in turn, each
       pair after one reset so that the noise frozen at reset cancels, and
       applies it to every code as 128·(F − 128)/S.
     - Rows ``boundary_393_2`` to ``boundary_402_1`` (six conversions
       across the boundary from 31 to 32 units at slow, with the span of
       the corner's first transistor calibration pairs loaded through the
       span register, within 0.2 fF), ``calibration_span_pairs`` and
       ``calibration_span_gap`` (the first three pairs on transistors at
       every corner, read from the held TOP levels, against the model),
       ``fine_span_trim`` (127.5 to 128.5 codes per Cu before the
       calibration), ``model_span`` (within 0.5 codes of 128 after it, with
       the model's noise on) and ``model_inl``, 12 samples at each corner.
   * - V2
     - serious
     - The noise estimate was 0.143 fF at fast against 0.15 fF, 96 % of it
       the op-amp noise frozen on SENSE when the reset opens.
     - Reset adds six Miller plates (about 9 Cc), switched in by RST or
       MIL so that the loop is never left without them, and a 7.5 kohm
       poly resistor between the T-switch and SENSE narrows the noise
       that is frozen. The tail and output sink run at half the current
       density.
     - Rows ``noise_target`` (at most 0.12 fF at 85 C) and
       ``reset_margin`` (at least 55 degrees in reset) at every corner.
   * - V3
     - serious
     - In the drawn amplifier SENSE runs beside RST, RSTB and VBN, and RES
       stepped by 36 to 40 mV when the reset opened, against 1.8 mV on the
       schematic.
     - SENSE runs between quiet VREF and VSS tracks over its whole length,
       above every switching and bias line of its side of the row, and the
       series resistor stands between the tail and the input pair: RST and
       RSTB couple under 0.01 fF and VBN 0.18 fF. The switch's own charge
       then showed (8.7, 11.4 and 5.0 mV), and the SENSE switch's N half
       is 1 um instead of 1.5 um, as wide as its P half: 2.3, 6.9 and
       -3.8 mV (tt, slow, fast, extracted, without mismatch).
     - Row ``reset_step`` (at most 10 mV, the model's settling block run,
       12 mismatch samples at each corner), and signoff/resamp.toml's
       SIGNOFF PASS with its layout fault caught.
   * - V4
     - serious
     - amp_step stepped RES by 0.749 V, not 0.8 V, and read the final value
       2.95 us after the step, before a 690 ns tail from the bias nodes had
       settled.
     - Four unit cells step SENSE by 0.9 V, each final value is read after
       a 12 us hold, and VBN's filter resistor is 25 kohm instead of
       200 kohm.
     - Rows ``amp_step_size`` (at least 0.8 V at RES) and
       ``amp_settling`` at every corner.
   * - V5
     - serious
     - With START held the reset between conversions lasts 2 us, and no
       transistor bench had run two conversions in a row. A reset
       transient after a conversion that ends at a rail left 0.14 to
       0.26 fF on SENSE, and the reset loop had 1 to 17 degrees of margin
       in the 0.5 us before MIL rose.
     - MIL's plates follow RST or MIL, and the reset settles to under
       0.0002 fF.
     - Rows ``back_to_back`` (two 500 fF conversions with START held at
       slow and fast, the second within one code of a single conversion) and
       ``reset_settling`` (at most 0.02 fF after the 2 us reset) at every
       corner.
   * - V6
     - minor
     - The swing budget's top fell below the RES window at the 1.7 V hot
       crossings while the crossing record said it stayed inside, and
       opamp_swing_low had one attempt of its own.
     - The output sink at half the current density meets the low end
       (0.217 to 0.291 V). The top is unmet after four recorded attempts
       of its own, and the crossing record says where it falls short.
     - Rows ``opamp_swing_low`` and ``opamp_swing_high`` (pending, with its
       attempts), and ``make crossings``.
   * - V7
     - minor
     - The tool row on MIM extraction did not say that most of the
       plate-to-plate capacitance comes from the capm layer's plane in the
       kit's tech file.
     - The pending row states the split (0.47 fF of it shielded in
       silicon, 0.21 fF real). The bridge drawn from C2's unit cell is
       the rest of the fix.
     - Reading; the drawn bridge.
   * - V8
     - minor
     - The mismatch bench and the crossing conversions ran at the default
       tolerance, which can move a calibrated error by 0.17 fF.
     - Both run at ``reltol=3e-5``, as the converter bench does.
     - Row ``mismatch_error`` and ``make crossings``.
   * - V9
     - minor
     - ``make`` read a 250 fF sensor as 236.99 fF from a stale unit value,
       took no sensor or corner, accepted -10 fF, and hand-typed figures
       disagreed between documents.
     - ``make SENSOR=... CORNER=...`` rejects bad input before simulating,
       converts 0 fF, the value and 500 fF at the corner with the residue
       amplifier extracted from its layout, prints the code, DONE, OVER,
       the conversion time and the power, and reads the capacitance from
       that corner's own calibration. ``make results`` writes the README's
       results table from the sign-off's own values.
     - tests/test_typical_conversion.py and tests/test_results_table.py.
   * - V10
     - serious
     - A bias source with compliance above VDD, on while VDD ramped, drove
       IBIAS and VBN up to 52.3 V.
     - The datasheet asks for a source on VDD that cannot lift IBIAS above it.
     - Row ``bias_startup`` (PMOS mirror).
