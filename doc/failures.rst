==============================
arccapreadout design failures
==============================

Each failure met while the converter was built is kept here with its cause
and its fix. Figures are from the schematic at the corner named.

1. Residue amplifier
====================

The op-amp, its bias and the reset network failed as follows on the way to their first cut.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First-stage output at 0.5 V, input pair in triode.
     - A regular PMOS mirror load has Vt near 1 V.
     - lvt PMOS load.
   * - A0 of 69 to 73 dB against 74 dB.
     - The lvt NMOS has an intrinsic gain of only 50 to 85.
     - L = 2 um on the pair, a cascoded output sink and L = 1.5 um PMOS.
   * - A0 of 72.9 dB at fast.
     - The mirror load ran near triode because its current density did not
       match the second stage.
     - The load is 1/6 of the output device at 1/6 of its current.
   * - Input-referred noise of 0.243 fF (186 uV frozen on SENSE).
     - Bias-line noise through the sink, a 2.95 kohm nulling resistor that
       widened the reset loop, a low-resistance T-switch, a small Cc and the
       MIL switch resistance.
     - A 200 kohm and 2 pF filter on VBN, a 1.7 kohm nulling resistor, a
       smaller T-switch, Cc of 1.64 pF with 80 uA of tail, a wider MIL gate.
       The estimate fell to 0.121 to 0.133 fF.
   * - Reset phase margin of 46.9 degrees at slow.
     - A T-switch of W = 1 and 2 um, chosen for noise, put a pole inside the
       reset loop.
     - 1.5 and 3 um devices.
   * - Settling of 1.64 us at fast.
     - A 200 kohm filter on VBNC left a 0.6 us tail.
     - The VBNC resistor was removed, keeping 1 pF on the diode.
   * - amp_loop printed 272 degrees on a broken amplifier.
     - The loop phase was not wrapped.
     - The phase is taken into (-360, 0] before the margin is formed.

The repairs of the first cut's review failed as follows on the way. Figures
are from the schematic unless the extracted residue amplifier is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first cut's bias never started on the startup bench: VBNC stayed
       at 0.068, 0.046 and 0.079 V (tt, slow, fast) with VBN pulled to VDD,
       so ready_us had no value.
     - MHALFC took its gate from VBNC, which only MHALFC's own branch sets,
       so the zero-current state held itself.
     - MHALFC's gate goes to VDD. ready_us is 0, 0.49 and 0 us.
   * - The tail cascode MTAILC had 13 mV of saturation margin.
     - No headroom under the lvt pair at 0.9 V.
     - MTAILC removed. MSINK then had the smallest margin, 86 mV at slow,
       and a cascode MSINKC of twice the width raised it to 114 mV.
   * - A0 fell to 73.8 dB at fast when MOUT was widened for swing.
     - X rose and the mirror load lost Vds.
     - MLOADD and MLOAD widened from 32 to 48 um.
   * - The op-amp drew 255 uA against its 250 uA budget.
     - Wider tail and output stage.
     - Output stage cut from 150 to 140 uA (MSINK 112 um).
   * - Reset phase margin of 44.2 deg on the extracted amplifier at ss,
       1.7 V and -40 C with res and cap low, a crossing.
     - Low resistors shrink RZERO, which moves the nulling zero.
     - CRESET1 to 3 of 30 um (reset now 5 Cc where the plan has 4 Cc),
       RZERO L = 3 um and CMILLER 26 um. The margin there is 52.2 deg.
   * - Extracted unity-gain frequency of 48.3 MHz at fast (52.0 MHz on the
       schematic).
     - Layout parasitics on X and OUT.
     - The same change as the row above, 50.8 MHz.
   * - The leakage figure came out twice its value (0.0030 fF for 0.0015).
     - ``compose`` read two equal numbers as one difference.
     - The vector is built element by element. The known-answer deck
       leakage_first_small caught it.
   * - measure_settle refused a start at 0 s on the startup bench.
     - With ``uic`` the first stored point lies at 0.2 ns.
     - The start is taken as ``time[0]``.
   * - The swing measure took 4 minutes as a control-language loop.
     - One interpreted step per sweep point.
     - It uses ``meas`` on the gain vector.
   * - The upper swing read 1.409 V on 5 mV sweep steps, 1.434 V on finer.
     - Solver noise on the 1 uV input step that gives the gain.
     - reltol 1e-6 and vntol 1e-10 for the sweep.
   * - A DC sweep of the op-amp inside its loaded fixture needed gmin
       stepping at every point (39 s at slow).
     - The fixture's floating summing node under signoff's solver settings.
     - The swing is measured on its own bench, opamp_swing, which runs in
       7 to 9 s.

The rework for noise, reset settling, settling on a true 0.8 V step and the
lower swing failed as follows. Figures are from the extracted residue
amplifier unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Three more reset Miller plates (9 x Cc in reset) left the noise
       estimate at 0.132 fF at tt (schematic).
     - A quarter of the noise frozen on SENSE came from MSINK and MOUT,
       whose band at SENSE is set by the T-switch pole, not by Cc.
     - A 7.5 kohm resistor in series with the T-switch puts that pole
       near 8 MHz. The estimate is 0.102, 0.105 and 0.099 fF.
   * - Narrow T-switches for the same pole (lvt, W = 0.5 and 1 um) left
       58 deg of reset margin at slow, and three-times longer ones took the
       reset step at RES from -15 to -30 mV at fast (schematic).
     - The narrow lvt devices lose drive at ss and -40 C, and the long ones
       carry three times the channel charge.
     - The series resistor, which adds neither.
   * - The noise bench gave no figure at some corners: the comparator
       transient stopped on a timestep too small, first at RST, then at
       xbias.refc at slow.
     - The transient started from the reset levels, and the 1e12 H hold
       inductor made the matrix ill-conditioned.
     - The controls return to the amplification levels and LHOLD is set
       to 1 uH before the transient. The comparator term is unchanged.
   * - The 2 us reset after a conversion that railed RES left 0.21, 0.26
       and 0.14 fF on SENSE at tt, slow and fast (amp_reset, first cut).
     - RST closing kicks VBN by 6.5 mV through MTAIL's gate, VBN recovers
       through 200 kohm in 0.7 us, and TAIL, which follows it, moves
       charge onto SENSE through MINN's gate after RST opens.
     - RFILTER of 25 kohm. The residual is under 0.001 fF.
   * - amp_step showed a 2.7 mV undershoot with a 690 ns tail, so 1 mV came
       at 1.39 us at tt instead of 0.84 us.
     - OUT couples 1.7 fF onto VBN in the layout, and the same slow VBN
       moved TAIL and so SENSE's charge.
     - The faster VBN of the row above. The tail is gone at 10 us.
   * - With RST high and MIL low the reset loop had 3 to 17 deg of margin
       (1 deg with the series resistor), and RES rang between 0.17 and
       1.89 V for the first 0.5 us of a reset at fast.
     - The sequencer raises MIL half a clock after RST, so the reset loop
       starts with the plain Miller capacitor.
     - The Miller switch takes RST or MIL, through a NOR and an inverter in
       the residue amplifier. RES settles within 0.2 us.
   * - With the series resistor on the RES side the reset step at RES grew
       from 37 to 57 mV at tt.
     - MID, behind the resistor, took less of the SENSE switch's channel
       charge, so more of it reached SENSE.
     - The resistor sits between the switch and SENSE, and MS2P is 1 um.
       The step is 0.7, 5.6 and -6.0 mV at tt, slow and fast.
   * - amp_reset read 0.041 fF of residual at slow on a circuit that had
       settled, and the reset step moved by 4 mV when the tolerances were
       tightened (schematic).
     - The default charge tolerance of 10 fC lets each switch edge inject
       a different charge.
     - chgtol of 1e-18 in amp_reset.
   * - MCASC widened from 1.5 to 2 um met the lower swing at fast (0.294 V)
       but left MSINK 80 mV of saturation margin at slow (schematic).
     - VBNC from a long diode in strong inversion rises with temperature
       against MSINK's Vdsat.
     - Every current-source unit at half density, so MSINK's Vdsat falls
       from 103 to 81 mV at tt, with MCASC at 1.9 um.
   * - The model's amplifier run stopped on a C2 of 1.6e9 fF after the
       noise bench was mended.
     - The noise include left LHOLD at 1 uH and the controls at their
       amplification levels, and the run reads the reset levels and C2
       after it.
     - The include restores the reset levels and the hold after its
       transient.
   * - amp_step stepped RES by 0.749 V at tt, not 0.8 V.
     - Two raw MIM units stepped against a C2 that carries the extracted
       plate parasitic.
     - Four units stepped by 0.9 V: 0.843, 0.852 and 0.828 V.

2. Capacitor arrays
===================

The coarse and fine CDAC failed as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - TOP did not settle at slow (37 mV off after 1 us).
     - The SMP transmission gate of regular devices had about 385 kohm near
       0.9 V at ss, 1.7 V and -40 C.
     - lvt devices, 11 kohm at worst, settling in 139 ns at slow.
   * - Fine span 0.4 % high after the real comparator was connected.
     - The comparator input is 5.3 fF in reset, not the 4 fF assumed.
     - The attenuation counts 16.9 fF of other capacitance on TOP (251 units).
   * - The arrays bench took 180 s of CPU.
     - A time step of 0.1 ns was given as the largest step.
     - 5 ns, with the same ratios.

3. Comparator
=============

The StrongARM comparator failed as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - +1 mV was read as 0 with INP on a floating 1.35 pF plate.
     - Kickback of about 10 mV from the channel charge of a W = 8 um pair.
     - A W = 4 um pair (4.8 mV at tt). Kickback is printed as a figure of
       its own.
   * - 8.5 mV of offset with no mismatch, toward the previous decision.
     - The NAND latch loaded the StrongARM outputs with a state-dependent
       gate capacitance.
     - Two inverters buffer each output before the latch.
   * - comparator_sense_low read 0 at the crossing ff, 1.9 V, -40 C, though
       the output had fallen correctly.
     - The guard against a failed find rejected any level below 0 V, and the
       low output undershot ground by 3 uV.
     - The guard sits at -0.5 V, well below any real output and above the
       -1 V that a failed find leaves.
   * - Noise estimate of 0.42 mV against 0.5 mV.
     - A strong tail left only 0.23 ns of integration.
     - Tail W = 1 um, L = 0.5 um: 0.57 ns of integration, 0.34 mV.

4. Sequencer and converter benches
==================================

The sequencer, its co-simulation and the converter benches failed as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ngspice hung at t = 0 at full CPU with the sequencer in d_cosim.
     - The Icarus shim keeps one 32-bit word a port and hangs on a wider port.
     - The bank's outputs are cut into eight ports of at most 32 bits, which
       holds up to six converters in one run.
   * - A second transient in one deck saw no co-simulator ports.
     - d_cosim does not restart Icarus for a second analysis.
     - One transient a deck. The converter benches convert five sensors in
       parallel, each with its own sequencer inside one Icarus bank.
   * - A second d_cosim instance in one deck stopped with "This VVP
       simulation has already run".
     - Icarus runs one simulation a process.
     - One bank module holds every sequencer of a run.
   * - The bench could read neither the code nor DONE.
     - The ngspice control language took ``>`` as a redirection.
     - Comparisons are written with ``gt``.
   * - The calibration script took the bench's ``done_time`` measure for a
       converter named ``time``.
     - Per-converter lines and ngspice's own measure lines shared their
       prefixes.
     - Every per-converter line starts with ``converter_`` and the script
       reads only that form.
   * - Sequencer testbench checks failed at falling edges.
     - The checks raced the non-blocking updates of the same edge.
     - Checks are made 1 ns after the edge.
   * - The five-converter decks took 12 to 16 min of CPU a corner with the
       extracted amplifier, and ``convert`` at slow was the critical path
       of CI (16.5 min).
     - Five converters in one matrix share every time step.
     - Each conversion of a set runs as its own ngspice process, all five
       at once (scripts/convert_set.py).
   * - A single conversion of 0 fF at tt read code 183 at the default
       tolerance, 182 at ``reltol=1e-4`` and 181 at 5e-5, 3e-5, 1e-5 and
       1e-6.
       As a calibration point this moves every calibrated error by up to
       0.17 fF.
     - Time-step error of the transient, not the circuit. The old
       five-converter deck read 182.
     - The converter bench and the agreement bench run at
       ``reltol=3e-5``, which costs about 1.75 times the CPU of the default
       (154 s against 88 s for one conversion at tt). The mismatch bench
       stayed at the default tolerance for CI time until finding V8 of the
       design review moved the mismatch and crossing conversions to
       ``reltol=3e-5`` as well.
   * - CI took 1744 s, and the flow bench ran out of its 10 minutes.
     - Eight sign-off jobs, each with up to five ngspice runs, loaded the
       8 cores 31 deep, and the decision-band cases repeated the 0 and
       500 fF conversions of the converter bench.
     - The decision-band cases joined the converter bench (eight
       conversions a corner), and the flow has 20 minutes. CI then took
       1458 s at ``reltol=5e-5``.
   * - At ``reltol=5e-5`` the converter bench read error_40 at slow as
       0.144 fF, against 0.052 fF at 3e-5 and 1e-5.
     - The 40 fF code at slow is one code off at 5e-5, though the 0 fF code
       at tt had settled there.
     - The tolerance stays at 3e-5.

5. Measurement includes and hand-kept sources
=============================================

The measurement includes, their known-answer decks and the hand-kept array
schematics failed as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The comparator bench lost ``sense_neg_ok``, and a file named
       ``half`` appeared in its run folder.
     - ``<`` and ``>`` in a ``let`` of the control language are output
       redirections.
     - Comparisons are written with ``gt``, ``lt`` and ``ge``.
   * - The noise referral passed a missing input.
     - A failed ``let v[i] = ...`` keeps the slot's old value, and
       ``vector(7)`` had left the index in it.
     - Every slot starts at -1 and is checked.
   * - Checks for a missing input passed silently.
     - ``if x <> y`` with ``x`` missing evaluates as false.
     - Each check is a positive test with an ``else`` branch.
   * - An include's default parameter overrode the bench's value.
     - The last ``.param`` of a name wins, and the include's default came
       after the deck's value.
     - A bench sets its own ``.param`` after the include, and the test
       circuits carry no defaults.
   * - A bus label on the CDAC plates gave nets such as ``plate_t[0]``,
       which ``let`` rejects.
     - ngspice reads the brackets as a vector index.
     - The plate nets keep plain names from comma-separated label lists.
   * - The arrays bench took 71 s of CPU once SENSE carried the residue
       amplifier.
     - Tolerances set for 13 mV steps on an ideal 10 pF stayed in place.
     - ``reltol=1e-4``, since the steps are now 450 mV at RES. The figures
       moved by under 0.4 %.

6. Residue amplifier layout
===========================

The drawn residue amplifier failed as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first output device came out about 190 um tall.
     - The kit generator's ``w`` is the width of one finger.
     - W/nf is passed.
   * - 59 errors in Magic's DRC (metal 5 width, capm.11, metal 3 area).
     - Metal 5 pads under 1.6 um, a 1.1 um gap between capacitor columns,
       small metal 3 pads.
     - 1.6 um metal 5, a 1.4 um column gap with the right half mirrored,
       0.5 um metal 3 pads.
   * - Magic's DRC refused via4 on the MIM top plates.
     - Nothing may stack on the mimcc contacts.
     - Metal 4 stubs lead to via4 pads between the middle rows.
   * - 9.9 fF between RES and SENSE (24 % of C2).
     - RES and SENSE ran side by side in metal 3 inside one T-switch ring.
     - The SENSE half, the RES half and the VREF hold of the T-switch sit in
       rings of their own, and SENSE leaves over the top (3.09 fF).
   * - The converter rows failed at slow and fast on the extracted amplifier
       (error_40 0.70 fF at slow), though the amplifier rows were met.
     - The 3.4 fF between SENSE and RES or OUT in the drawn cell add to C2,
       which moves the gain between the stages by 7 to 11 %, and two-point
       calibration cannot remove that. Of it, 2.2 fF is Magic's extraction
       of the kit MIM unit itself (0.553 fF between its plates beside the
       device), which the schematic bridge lacked.
     - The bridge schematic carries the same 0.553 fF a unit as an estimate
       of its own drawing, and the C2 units stand in one column inside a
       ring of VSS dummies, with SENSE leaving on metal 5 away from every
       RES and OUT line. The excess over the four units' own share fell from
       1.17 to 0.20 fF, and the converter rows are met at every corner
       (error_480 0.172 fF at slow).
   * - The aim of 0.15 fF of excess coupling was missed by 0.05 fF.
     - Every top-plate exit crosses the unit's own metal 3 rim, about 0.047 fF
       each in Magic's extraction even at minimum width.
     - None. Exits from the plate's middle, via4 on the plate, lanes over a
       dummy and VSS metal 4 beside the exit each gave more or the same.
   * - The planted Miller fault was no longer caught once the amplifier was
       simulated extracted (88.1 deg).
     - The patch changed only the schematic, and the benches simulate the
       drawing.
     - The patch makes the same wrong connection in the layout script, and
       its build remakes the layout. amp_loop then prints -85.7 deg.
   * - Settling rose from 1.26 to 1.39 us at tt after the coupling was cut.
     - With less parasitic on C2 the gain is higher, so the output step is
       larger and the feedback factor lower.
     - None needed, within 1.8 us.
   * - With SENSE drawn between the quiet VREF and VSS tracks, the reset
       step at RES rose from 0.7, 5.6 and -6.0 mV to 8.7, 11.4 and 5.0 mV
       (tt, slow, fast, model settling block runs without mismatch), over
       the 10 mV of row ``reset_step`` at slow.
     - The old balance rested on the layout: RSTB's rising edge put
       0.37 fF of coupling into SENSE and cancelled most of the negative
       channel charge that MS2N leaves on the SENSE side. Shielded, RST and
       RSTB couple under 0.01 fF, and the switch's own imbalance shows.
     - MS2N from 1.5 to 1 um, as wide as MS2P: 2.3, 6.9 and -3.8 mV, and
       6.1 to 8.2 mV over the 12 mismatch samples at slow.
   * - Two other sizings of the SENSE switch missed: MS2P at 2 um gave
       -17.4 mV at fast, and MS2N and MS2P both at 0.42 um gave 2.8, 4.6
       and 0.3 mV but a reset margin of 51.1 degrees at slow.
     - The P channel charge grows most at fast (ff, 1.9 V, 85 C) and the N
       charge most at tt, so a wide P overshoots at fast. At minimum width
       the switch's on-resistance adds to the 7.5 kohm series resistor and
       puts a pole near the reset loop's crossover at slow.
     - Both N and P at 1 um (reset margin 72.4, 65.1 and 67.3 degrees).
   * - With the series resistor moved beside MS2N, SENSE took 0.29 fF from
       RST.
     - The resistor's body, which extracts as SENSE, stood 2.5 um from the
       RST gate bar of MS2N; 4 um more left 0.15 fF.
     - The resistor stands between the tail and the input pair, where no
       gate switches: RST 0.004 fF, RSTB 0.002 fF.

7. Model, block runs and sequencer
==================================

The real-number model, the block runs that give it its parameters, the
sequencer's testbenches and its flow failed as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model read every parameter into the wrong slot, and vvp stopped
       on an operand width mismatch.
     - Icarus compares strings wrongly in a ``case`` statement, and has no
       associative arrays.
     - Names are looked up in a table of strings by a loop.
   * - Equal thermometer groups read from -152.9 to -154.4 fC.
     - ``meas integ`` of the holding source's current sums over time points.
     - The current charges a 1 F capacitor, read before and after each edge,
       at ``reltol=3e-4`` (0.02 fC left at 1e-3).
   * - The reset step read 11.7 mV at ``reltol=1e-3`` against 35.2 mV at
       1e-4 and 35.3 mV at 1e-5.
     - The step comes from a few fC of charge injection that a loose
       tolerance smears.
     - The settling deck runs at 1e-4 with ``bypass`` off, which also moved
       the time constant from 106.9 to 113.6 ns.
   * - The operating point after the noise estimate had no ``v(sense)``.
     - The save list of the noise runs carried over.
     - ``delete all`` and a new save list before the operating point.
   * - The sampling pedestal read 0.878 V of moving RES.
     - It was read while RES still came back from the high rail.
     - It is read after the small step, and the return step was dropped.
   * - The check that RES sits on a rail failed at the high rail.
     - The high rail creeps by 2.9 mV in 100 ns.
     - The rail must hold within 10 mV over its last 100 ns.
   * - The model bench stopped at every corner run without mismatch.
     - signoff sets SIGNOFF_SEED empty when a row has no samples.
     - An empty seed draws with seed 1.
   * - The sequencer testbench counted a CMPCLK pulse before any conversion.
     - A reset level set in its declaration gives Icarus no edge at time 0,
       so the asynchronous reset never fired and the enable stayed unknown.
     - RST_N starts unknown and falls at 1 ns.
   * - STA left the gated comparator clock's enable untimed.
     - OpenSTA infers a clock-gating check only where a register sits
       behind the gate, and CMPCLK leaves the block. Data checks set by
       hand became zero-cycle checks against the wrong edge.
     - Synthesis takes the kit's latch clock gate (sky130_fd_sc_hd__dlclkp_1),
       whose enable STA times, and simulation models the same latch.
   * - The sequencer testbench failed its reset state with the clock gate.
     - A latch closed while CLK is high keeps CMPCLK high through a reset.
     - CMPCLK is the gate's output ANDed with the enable, which cannot
       glitch because the enable only rises after a low gated clock.
   * - The first flow run had five slew violations at slow.
     - The inputs were given 2 ns edges against the slow Liberty's 1.5 ns.
     - The clock has its 1.2 ns (20 to 80 %) and the other inputs are
       driven by a buf_2, as the interface buffers do in silicon.
   * - The logic power read about 1 mW and then NaN.
     - A switching activity is taken against CMPCLK, which has no period.
     - The activity is given as a density per ns.

8. Converter benches
====================

The benches of two conversions in a row and of a coarse boundary, and the
main command, failed as follows. Figures are from the extracted residue
amplifier unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The deck of two conversions stopped with "no such vector" when it
       read the residue left on RES.
     - ``meas ... find`` takes a vector, not an expression of two nodes.
     - The difference is made a vector with ``let`` first.
   * - The residue read at 9.4 us at slow came out near mid-range for a
       sensor that ends next to a coarse boundary.
     - The architecture's times count from the first clock edge after
       START, which is at 2.5 us in the benches, so HALF falls at 10 us and
       SMP opens at 12 us. At 9.4 us RES was still coming back from the rail.
     - The residue is read just before RST closes again (20.4 us), when the
       fine SAR has ended.
   * - The boundary from 31 to 32 coarse units at slow, found on the
       schematic at 397.7 fF, lay 1.1 fF below the extracted one.
     - The extracted reset step moves the 0 fF code from 189 to 178, which
       shifts every coarse boundary by the same charge.
     - The boundary is taken from extracted conversions of 0, 398 and
       500 fF (398.8 fF), and the four values sit 0.4 and 1.5 fF to each
       side of it, so they still straddle it if the step moves by 1 fF.
   * - A conversion run outside signoff, with the header and netlist of a
       sign-off run, held 915.0 uV of offset on SENSE at slow against
       927.4 uV in that run, so the main command did not simulate as the
       sign-off does.
     - signoff points ngspice at its own start-up settings, which select
       HSPICE compatibility as the kit's ngspice settings do, and runs
       outside it had none.
     - The main command writes the kit's settings into build/typical/spice
       and points ``SPICE_USERINIT_DIR`` there. The codes at tt (195, 3187
       and 6187 for 0, 250 and 500 fF, schematic) did not move.
   * - After the reset network was reworked, three of the four boundary
       values at slow lay above the boundary from 31 to 32 units.
     - The reset step at RES fell from 39 to 5.6 mV, which moved the 0 fF
       code from 178 to 188 and the boundary from 398.8 to 397.65 fF.
     - The values are 396.2, 397.3, 398.0 and 399.1 fF, 0.35 and 1.45 fF
       to each side of the new boundary (codes 4156 and 4163 on either
       side of it).
   * - The main command read 250 fF as 249.67 fF at tt on the schematics.
     - The bridge units carry the plate parasitic of the drawn C2, which
       the schematic C2 lacks, so the stage ratio was about 5 % off.
     - The main command simulates the residue amplifier from its
       extraction (now the sign-off's, ``make merged``) and reads
       249.96 fF.
   * - The first whole sign-off run with the calibration pairs stopped the
       boundary, convert_mismatch and flow benches on their time-outs of
       15, 10 and 20 minutes (CI run of 5f45bc4, 51 min).
     - The benches ran side by side, near 30 processes on 8 cores, and the
       boundary bench's pair run alone took 11 minutes before its
       conversions began.
     - The converter benches' time-outs are 25 to 40 minutes and the
       flow's 40. The next run passed in 54.8 min, which signoff/pending
       listed against the 30 minutes that CI aims at.
   * - CI took 54.8 min with 366 min of user CPU (CI run of 6b18dc3).
     - A transistor conversion spent about 40 % of its time in the 214
       finger devices of the drawn amplifier, the agreement bench repeated
       the converter bench's 0, 250 and 500 fF and the boundary bench the
       slow calibration pairs, the planted thermometer fault ran model_inl's
       36 mismatch samples after the sign-off (304 s), and the tests ran
       alone before it.
     - The benches simulate signoff's extraction with each transistor's
       fingers as one device (scripts/merge_fingers.py), a run with the
       same inputs is simulated once in a sign-off run, the fault is judged
       on the typical model alone (row ``model_inl_typical``), and the tests
       run beside the sign-off. With the shared runs and the fault alone,
       CI took 41.3 min and 318 min of CPU (1a4a771); with the merged
       fingers too, 28.2 min and 195 min (4dba5f9), and 30.4 min and
       218 min on the next commit (78c94d7), where the sequencer's flow
       ended the run. With four threads for the flow instead of two,
       27.4 min and 211 min (c62dc49).

The boundary bench was also run once at slow without the fine-gain
calibration, with SPAN at 128.0 (``signoff sim signoff/arccap.toml
boundary --corner slow`` before the span load was added). The six values
read within 0.028 fF (393.2 fF 0.028, 396.2 fF 0.025, 397.3 fF 0.023,
398.0 fF 0.022, 399.1 fF 0.021 and 402.1 fF 0.018 fF, all low). With the
span of the first three transistor pairs loaded, the run gave the same
codes, because those pairs read 127.97 codes per unit at slow, which
rounds to SPAN 1024, the value without the calibration.

9. Sequencer calibration and model
==================================

The fine-gain calibration in the sequencer, its benches and the model that
carries it failed as follows. Model figures are from the block runs of the
schematic bridge, fine CDAC, comparator and bias with the extracted residue
amplifier, 12 samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The fine span after calibration missed 0.5 codes at slow (0.530) and
       fast (0.759), with 0.495 at tt.
     - S is read on the one CALUP unit, whose mismatch against the mean
       coarse unit alone moves it by up to 0.41 codes (0.2 codes rms), and
       eight pairs leave 0.25 codes rms of sample noise and quantisation.
       On the same block runs 16, 32 and 64 CALUP pairs gave 0.759, 0.632
       and 0.506 codes at fast, so more pairs alone cannot meet the row.
     - The pairs step the three single coarse units that can move with EXC
       low (CALUP, CALDN and B[0]) in turn, 64 pairs in all. The model bench
       (``signoff sim signoff/arccap.toml model`` at each corner) then gives
       0.324, 0.323 and 0.292 codes (tt, slow, fast, worst of 12 samples,
       sample 5 at each corner). The units alone leave 0.10 codes
       rms (0.22 codes at most), and the noise of the pairs 0.05 to 0.1
       codes rms.
   * - Without noise the calibration read S to a whole code, and the span
       error reached 1.03 codes (0.82 codes with the 64 pairs of three
       units).
     - Every pair of a unit resolved alike, so nothing dithered the fine
       search.
     - The calibration is judged with the model's noise on, as the chip
       always has it. The model draws its noise at the same points whether
       it applies it or not, so the ramp without noise calibrates from the
       same draws as the ramp with it.
   * - The sequencer testbench read CODE 2 codes from ideal at whole coarse
       units, with S measured as 127.
     - The design values put F1 and F2 exactly on decision levels, and the
       rounding of reals resolved the two ties apart.
     - The testbench calibrates with the model's calibration noise on.
   * - The conversion after a calibration started a cycle late in the
       testbench, and the next CAL was lost.
     - The testbench waited for the pairs and the 20 cycles of the
       division, while the sequencer returns idle one rising edge later,
       on the edge that ends the division.
     - The testbench waits for that edge.
   * - A planted edit that drops a START arriving in the pairs was not
       caught.
     - The testbench's second START pulse, in the division, set the pending
       START again.
     - Each pulse is given in a calibration of its own.
   * - The testbench did not compile, and a message came out blank.
     - ``before`` is a reserved word, Icarus takes no outputs on a
       function, and it loses a string that comes out of ``?:``.
     - Renamed, two functions for the code bounds, and ``if`` for the
       message strings.
   * - The sequencer with three kinds of pair did not compile in Icarus.
     - The next unit was assigned from a ``?:`` of enum constants, which
       Icarus takes as a plain vector that needs a cast.
     - A ``case`` on the unit.
   * - A pair log whose CALUP held step was doubled still read 128.15
       codes against 128.3 in the pair bench's test, and passed the check
       against F2 − F1.
     - The step per code is the chord of the pair's own two searches, which
       takes the held levels in, so the span rests on the end levels.
     - The check against F2 − F1 (two codes) is aimed at the end levels,
       and its test moves an end level by 48 mV.
