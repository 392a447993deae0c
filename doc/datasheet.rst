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
N = 128·D + F = 128·Cs/Cu + 192 with a coarse unit Cu of 10.1 fF at typical.
Every reference is VDD or a ratio of capacitors built from one cell, so a
two-point calibration at 0 and 500 fF removes the corner's gain and offset.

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
                                            arccap_finedac (255 units) TOP
                                                                       |
                                           arccap_comparator (+) <-----+
                                                     VREF -> (-) ----> CMP
    IBIAS 10 uA -> arccap_bias -> VBN, VBNC

    CLK, START, CAL -> arccap_sequencer -> RST MIL EXC T B HALF SMP F CMPCLK
                                        -> CODE[12:0] DONE OVER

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
     - Two-stage Miller op-amp, C2 and the T-switch reset, 330 x 78 um
   * - arccap_finedac
     - schematic
     - 255 units of 1 x 1 um with an attenuation array of the same cell and
       the sampling switch SMP
   * - arccap_comparator
     - schematic
     - StrongARM comparator with SR latch
   * - arccap_bias
     - schematic
     - Wide-swing cascode mirror of the 10 uA bench current
   * - arccap_sequencer
     - SystemVerilog, placed and routed
     - Coarse SAR, residue sampling and fine SAR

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
     - 10 uA bias current into the IP
   * - CLK
     - in
     - 1 MHz conversion clock
   * - RST_N
     - in
     - Asynchronous reset, active low
   * - START
     - in
     - Starts a conversion at a rising clock edge while the IP is idle
   * - CAL
     - in
     - Reserved for the fine-gain calibration, tie low
   * - CODE[12:0]
     - out
     - Conversion result, held until the next conversion ends
   * - DONE
     - out
     - Rises with a new CODE and falls at the next START
   * - OVER
     - out
     - Asserted with CODE when the fine code ends at 0 or 255 or the code
       leaves 0 to 8191
   * - SPAN[7:0]
     - out
     - Fine span for the fine-gain calibration, 128 until it is built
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

The figures below come from the CI run of d499979 (``signoff run
signoff/arccap.toml``), at the three sign-off corners. "Extracted" marks a
bench that holds the drawn residue amplifier, simulated from its extracted
netlist with the other blocks as transistor schematics, and "schematic" a
bench without it. Errors are magnitudes after two-point calibration at
0 and 500 fF.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 12 12 12

   * - Characteristic
     - From
     - Limit
     - tt
     - slow
     - fast
   * - Calibrated error at 40 fF (fF)
     - extracted
     - at most 0.2
     - 0.047
     - 0.052
     - 0.030
   * - Calibrated error at 250 fF (fF)
     - extracted
     - at most 0.2
     - 0.125
     - 0.100
     - 0.034
   * - Calibrated error at 480 fF (fF)
     - extracted
     - at most 0.2
     - 0.060
     - 0.076
     - 0.019
   * - Calibrated error at 208.6 and 258.5 fF (fF)
     - extracted
     - at most 0.2
     - 0.060, 0.135
     -
     -
   * - Calibrated error at 46.45 Cu, trial 32 saturating (fF)
     - extracted
     - at most 0.2
     - 0.076
     - 0.076
     - 0.001
   * - Margin of 0 and 500 fF inside the code range (fF)
     - extracted
     - at least 2
     - 15.1
     - 17.7
     - 12.8
   * - Gain (codes per fF)
     - extracted
     -
     - 11.99
     - 9.99
     - 14.51
   * - Conversion time at 1 MHz (us)
     - extracted
     - at most 24
     - 18.5
     - 18.5
     - 18.5
   * - Amplifier phase margin, amplification (deg)
     - extracted
     - at least 55
     - 88.1
     - 88.8
     - 88.1
   * - Amplifier phase margin, reset (deg)
     - extracted
     - at least 45
     - 70.0
     - 63.3
     - 68.4
   * - Settling to 1 mV after 0.8 V (us)
     - extracted
     - at most 1.8
     - 1.39
     - 1.33
     - 1.39
   * - Bias start-up after a 10 us supply ramp (us)
     - extracted
     - at most 20
     - 0.00
     - 0.51
     - 0.00
   * - Op-amp gain (dB)
     - extracted
     - at least 74
     - 77.9
     - 77.9
     - 75.0
   * - Op-amp unity-gain frequency (MHz)
     - extracted
     - at least 50
     - 58.9
     - 125.2
     - 50.9
   * - Op-amp output swing, high and low (V)
     - extracted
     - at least 1.45, at most 0.3
     - 1.435, 0.287
     - 1.383, 0.243
     - 1.497, 0.324
   * - Charge leaked in 6 us, RES at a rail (fF)
     - extracted
     - at most 0.05
     -
     -
     - 0.0015
   * - Slowest plate or EXC edge (ns)
     - extracted
     - at most 5
     - 1.82
     - 2.37
     - 1.52
   * - Comparator decision for 1 mV (ns)
     - schematic
     - at most 20
     - 1.13
     - 1.59
     - 0.97

The op-amp's output swing misses its budget of the architecture at the top
at tt and slow and at the bottom at fast. The RES window of 0.475 to 1.325 V
that the converter uses at slow lies inside it, and section 13 gives the
attempts.

6. Mismatch
===========

Mismatch runs use fixed seeds with the kit's mismatch models, at tt for
the transistor rows and at every corner for the model. The transistor
rows and their spread are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 14 16

   * - Characteristic
     - From
     - Samples
     - Limit
     - Least to greatest
   * - Calibrated error of 40, 250 and 480 fF, one converter's own
       conversions (fF)
     - extracted
     - 4
     - at most 0.4
     - 0.067 to 0.130
   * - Op-amp offset stored by the reset (mV)
     - extracted
     - 30
     - within 20
     - -1.97 to 2.96
   * - Comparator offset, mean and 3 sigma (mV)
     - schematic
     - 30
     - within 55
     - -12.1 to 15.2

The mismatch bench runs at ngspice's default tolerance to save CI time, so
each of its figures carries up to two codes (0.17 fF) of time-step error
against its 0.4 fF limit (section 8 gives the tolerance of the converter
bench). The model's linearity under mismatch is in section 8.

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
     - RST holds the op-amp in unity gain across C2 with MIL adding Miller
       capacitance. SMP is open, EXC and OFS low, coarse plates and HALF
       high, fine code 128.
   * - 1
     - excite
     - RST opens on the rising edge. On the falling edge EXC and OFS rise,
       MIL falls, the MSB trial falls and SMP closes. MIL switches only
       internal op-amp nodes, so it falls with EXC rather than 100 ns after
       RST.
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

The figure below shows one conversion of a 250 fF sensor at tt on the
transistor schematic (benches/convert_one.sp, drawn by ``make plot``).

.. image:: conversion_250ff.png

The sequencer is placed and routed by the kit's OpenROAD flow for
sky130hd (``python3 scripts/flow.py``, 295 cells with 51 flip-flops
and the kit's clock gate for CMPCLK, 3339 um2 of cells). Its timing with a 5 %
derate is given below. The kit has no Liberty at 1.7 or 1.9 V, so slow is
timed at ss, 1.6 V, -40 C and fast at ff, 1.95 V, -40 C. The data outputs
must be valid 450 ns before the next clock edge of either polarity, and CMP
may arrive up to 100 ns after CMPCLK rises.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (routed)
     - Limit
     - slow
     - fast
   * - Worst setup slack (ns)
     - at least 0
     - 46.02
     - 48.72
   * - Worst hold slack (ns)
     - at least 0
     - 0.88
     - 0.29
   * - Routing, antenna and DRC violations
     - 0
     - 0
     -

The self-checking testbench around the model (benches/sequencer_tb.sv)
converts 62 sensor values on the design parameters and 200 on a skewed
parameter set through the whole schedule, with START held across DONE and
pulsed during a conversion, at 18 and 22 cycles a conversion. It found
0 failures. The reset testbench found
0 outputs unknown after reset.

8. Transfer and linearity
=========================

The linearity over the whole range comes from the real-number model
(model/arccap_model.sv) around the sequencer's RTL. The model balances the
charge at SENSE from the charge that each coarse control line moves in a
block run of the bridge, divides it by C2 as seen through the virtual
ground with the sensor's load, settles RES with the measured time constant
and slew, adds the op-amp offset, the reset step and the comparator offset,
and resolves the held residue with the fine CDAC's measured bit steps at
TOP. Its input-referred noise is drawn once a conversion from a seeded
source. Every parameter comes from block runs at the same corner and
sample (benches/model_arrays.sp, model_amplifier.sp, model_settling.sp and
model_comparator.sp, run by scripts/model_parameters.py on the extracted
amplifier and the other blocks' schematics). The parameters at each corner
without mismatch, from the agreement bench's block runs, are given below.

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
   * - C2 through the virtual ground, 0 and 500 fF sensor (fF)
     - 43.17, 43.24
     - 51.75, 51.81
     - 35.83, 35.92
   * - Fine span (codes per Cu, 128 by design)
     - 126.5
     - 126.4
     - 126.3
   * - Settling time constant (ns) and slew (V/us)
     - 110.6, 20.5
     - 94.4, 24.5
     - 123.9, 18.3
   * - Op-amp offset and reset step (mV)
     - 1.17, 36.23
     - 0.93, 39.72
     - 1.73, 27.55
   * - Comparator offset (mV)
     - 2.03
     - 1.72
     - 2.34
   * - Input-referred noise at the corner's temperature (fF rms)
     - 0.125
     - 0.085
     - 0.143

The model bench converts 16 times each at 0 and 500 fF for the two-point
calibration and then a ramp of 2001 points over 0 to 500 fF, once with its
noise on and once with it off, for 12 mismatch samples at each corner. INL
is the largest calibrated error with the noise off, and ENOB is
log2(500 fF / (sqrt(12) · rms error)) with the noise on. The table gives
the least and greatest of the 12 samples.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 18 18

   * - Figure (model)
     - Limit
     - tt
     - slow
     - fast
   * - INL, noise off (fF)
     - at most 0.4
     - 0.186 to 0.338
     - 0.232 to 0.386
     - 0.189 to 0.271
   * - ENOB, noise on (bits)
     - at least 9.3 (9.8 stretch)
     - 9.60 to 10.06
     - 9.71 to 10.35
     - 9.51 to 9.86
   * - ENOB, noise off (bits)
     -
     - 10.04 to 11.30
     - 9.95 to 10.75
     - 10.40 to 11.07
   * - Fine span (codes per Cu)
     -
     - 126.4 to 126.8
     - 126.3 to 126.7
     - 126.3 to 126.7

With the noise off the ENOB is set by the quantisation, the scale error of
the fine span against 128 codes per Cu and the coarse units' mismatch. The
noise costs the rest. The stretch ENOB of 9.8 bits is missed by part of
the samples at every corner, and most often at fast, where the noise is
largest.

The transfer curve of the first sample of each corner is shown below. Both
plots are drawn by ``make model-plots`` (scripts/plot_model.py) from the
codes files of the model runs of the CI run above.

.. image:: model_transfer.png

The calibrated error of every sample, noise off, lies in the bands below.
The sawtooth of one coarse unit's period comes from the fine span's scale
error, and the steps between groups from the coarse units' mismatch.

.. image:: model_inl.png

The model and the transistors agree as follows at 250 fF (agreement bench,
noise off, each side calibrated on its own 0 and 500 fF conversions). Each
reading is quantised to a code, 0.083 fF at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Reading of 250 fF (fF)
     - tt
     - slow
     - fast
   * - Transistors, extracted amplifier
     - 250.125
     - 250.100
     - 250.034
   * - Model
     - 250.000
     - 250.100
     - 250.069
   * - Gap (limit 0.15)
     - 0.125
     - 0.000
     - 0.034

The model slews RES at one rate both ways. The extracted amplifier leaves
the high rail more slowly than that, so the model is optimistic for a
coarse decision taken just after a trial that rails RES high. Such a
decision is right wherever the new target lies above VREF, and the fine
range absorbs a wrong one of under 0.5 Cu.

The converter bench and the agreement bench run each conversion at
``reltol=3e-5``. At ngspice's default tolerance the 0 fF code at tt lands
two codes away from the code that 3e-5 and 1e-5 agree on, which would move
every calibrated error by up to 0.17 fF, and at 5e-5 the 40 fF code at slow
is still one code off.

9. Noise
========

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise is an estimate from .noise and is stated as such.
The noise bench takes the reset phase on SENSE, the amplification phase at
TOP, the reference's 1 kohm on 20 pF sampled twice, and the comparator's
integration noise from a transient, and refers each to the input through
C2. The terms at 85 C, the worst temperature, are given below (extracted
amplifier).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term (fF rms, estimate)
     - tt
     - slow
     - fast
   * - Op-amp and switch noise frozen at reset
     - 0.133
     - 0.119
     - 0.138
   * - Amplification phase, sampled on TOP
     - 0.028
     - 0.030
     - 0.025
   * - Comparator
     - 0.009
     - 0.011
     - 0.008
   * - VREF sampled twice
     - 0.031
     - 0.032
     - 0.029
   * - Total (limit 0.15)
     - 0.140
     - 0.128
     - 0.143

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
     - 0.466 mW
     - extracted
   * - Sequencer
     - 11.9 uW
     - routed
   * - Total (limit 0.65 mW)
     - 0.477 mW
     -

The architecture's budget of 0.5 mW is met as well.

11. Corner crossings
====================

Each block's shortest bench was also run at five crossings of process,
supply and temperature outside CI (``make crossings``, doc/crossings.rst),
with the residue amplifier extracted. Every row that this run covers holds
there, and the conversion set reads 250 fF within 0.10 fF after
calibration at each crossing. Two budgets of the architecture are missed at
crossings. The op-amp's unity-gain frequency is 49.0 MHz at ff, 1.7 V, 85 C
and 45.2 MHz at ff, 1.9 V, 85 C with resistors and capacitors high, against
50 MHz, while the settling it serves stays within 1.48 us. The output swing
misses at the 1.7 V and 85 C crossings as it does at the sign-off corners.

12. Layout
==========

The residue amplifier is drawn by layout/arccap_resamp.tcl in Magic
(330 x 78 um, ``make layout``), with C2 inside its ring of dummies, the
Miller and filter capacitors, and the transistor groups in their guard
rings. It passes DRC in Magic and KLayout and LVS in netgen, and every
bench that holds it simulates its extracted netlist (capacitance only).
The sequencer is placed and routed by the kit's OpenROAD flow
(``python3 scripts/flow.py``).

.. image:: resamp_layout.png

13. Open rows
=============

The rows below stay open. All but the stretch row, which gates nothing,
are listed in signoff/pending, which CI prints. Each has three recorded
attempts or a stated reason.

.. list-table::
   :header-rows: 1
   :widths: 26 20 54

   * - Row
     - Figure
     - Reason
   * - opamp_swing_high (budget of the architecture)
     - 1.435 V at tt and 1.383 V at slow, against 1.45 V
     - Unmet after three recorded attempts (doc/attempts). The RES window
       of 0.475 to 1.325 V at slow lies inside the swing.
   * - opamp_swing_low (budget of the architecture)
     - 0.324 V at fast, against 0.3 V (met at tt and slow)
     - Unmet after three recorded attempts. A lower VBNC would take the
       output sink below its 100 mV saturation margin at slow.
   * - Op-amp unity-gain frequency at two hot ff crossings
     - 49.0 and 45.2 MHz, against 50 MHz
     - Outside CI (doc/crossings.rst). The settling it serves is met there.
   * - model_enob_stretch (stretch)
     - 9.51 bits at fast, against 9.8
     - A stretch row, printed and gating nothing. The noise estimate at
       85 C sets it.
   * - mim_unit_extraction
     - 0.553 fF for each 2.1 um unit
     - tool: Magic's extraction of the kit's MIM unit adds a plate-to-plate
       capacitance that the device model already holds, so the schematic
       bridge carries the same estimate for each unit.
