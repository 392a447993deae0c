=================================
arccapreadout corner crossings
=================================

The sign-off corners pair slow devices with low supply and cold, and fast
devices with high supply and heat. Each block's shortest bench was also run
once at the crossings that the specification's ranges allow, outside CI, by
``make crossings`` (benches/crossings.toml, logs in build/crossings). The
residue amplifier is simulated extracted and the other blocks as
schematics, as in CI. Every figure below comes from that run, made on the
design of commit 2305e6a, except the two rows of the reset loop (amp_loop's
reset margin and amp_reset), which were run again on the design of commit
1a4a771 with ``signoff sim benches/crossings.toml BENCH --corner CROSSING``
after the SENSE switch's N half went from 1.5 to 1 um.

1. Crossing corners
===================

The five crossings are listed below. Resistors and capacitors are typical
where no column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 20

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives
   * - fast_hot_low
     - ff
     - 1.7 V
     - 85 C
     - typical
   * - slow_hot_low
     - ss
     - 1.7 V
     - 85 C
     - typical
   * - fast_cold_high
     - ff
     - 1.9 V
     - -40 C
     - typical
   * - slow_cold_passives_low
     - ss
     - 1.7 V
     - -40 C
     - res and cap low
   * - fast_hot_passives_high
     - ff
     - 1.9 V
     - 85 C
     - res and cap high

2. Figures
==========

The table gives each row's figure at the five crossings, in the order of the
table above. A figure in bold misses its limit. The conversion set converts
0, 250 and 500 fF as three processes at ``reltol=3e-5`` and calibrates on
0 and 500 fF (the convert_set command bench, scripts/convert_mismatch.py
0 250 500).

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 12 12 12 12

   * - Row (bench)
     - Limit
     - fast hot low
     - slow hot low
     - fast cold high
     - slow cold, passives low
     - fast hot, passives high
   * - bias_startup (startup)
     - at most 20 us
     - 0
     - 0
     - 0
     - 0
     - 0
   * - amp_phase_margin (amp_loop)
     - at least 55 deg
     - 88.5
     - 88.5
     - 88.4
     - 88.8
     - 88.4
   * - amp_reset_stability and reset_margin (amp_loop)
     - at least 45 and 55 deg
     - 69.7
     - 65.2
     - 75.6
     - 55.5
     - 76.2
   * - amp_settling (amp_step)
     - at most 1.8 us
     - 0.993
     - 1.020
     - 0.711
     - 0.765
     - 0.954
   * - amp_step_size (amp_step)
     - at least 0.8 V
     - 0.838
     - 0.842
     - 0.843
     - 0.831
     - 0.849
   * - reset_settling (amp_reset)
     - at most 0.02 fF
     - 0.00020
     - 0.00002
     - 0.00004
     - 0.00005
     - 0.00030
   * - opamp_gain (opamp)
     - at least 74 dB
     - 74.5
     - 77.5
     - 78.5
     - 77.9
     - 75.0
   * - opamp_unity_gain (opamp)
     - at least 50 MHz
     - **49.2**
     - 57.0
     - 70.8
     - 97.1
     - **45.3**
   * - opamp_saturation (opamp)
     - at least 100 mV
     - 130.0
     - 135.3
     - 106.3
     - 106.6
     - 134.1
   * - opamp_swing_high (opamp_swing)
     - at least 1.45 V
     - **1.298**
     - **1.318**
     - 1.557
     - **1.384**
     - 1.496
   * - opamp_swing_low (opamp_swing)
     - at most 0.3 V
     - 0.287
     - 0.288
     - 0.220
     - 0.217
     - 0.291
   * - comparator_decision (comparator)
     - at most 20 ns
     - 1.06
     - 1.50
     - 0.91
     - 1.59
     - 0.98
   * - comparator_sense_high and _low (comparator)
     - both 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - plate_edges (arrays)
     - at most 5 ns
     - 1.70
     - 2.12
     - 1.55
     - 2.35
     - 1.52
   * - error_250_ff (convert_set)
     - at most 0.2 fF
     - 0.042
     - 0.042
     - 0
     - 0.034
     - 0.050
   * - headroom_ff (convert_set)
     - at least 2 fF
     - 16.3
     - 16.0
     - 16.0
     - 13.2
     - 19.2

3. What the crossings found
===========================

Every row of the specification holds at the five crossings, and the
conversion set reads 250 fF within 0.05 fF after calibration at each.

The first run of the amplifier benches at slow_cold_passives_low gave a
reset phase margin of 44.2 deg on the extracted amplifier, because low
resistors shrink the nulling resistor. Larger reset Miller plates, a longer
nulling resistor and a smaller CMILLER mended it, and the corner stays in
benches/crossings.toml. It is still the corner of least reset margin:
58.4 deg, and 55.5 deg since the SENSE switch's N half is 1 um, whose
on-resistance adds to the series resistor's there.

The comparator bench read -1 mV as 1 at fast_cold_high, though the output
had fallen. Its check refused any level below 0 V and the output undershot
ground by 3 uV. The check was mended and the bench now reads both senses
there.

Two budgets of the architecture are missed at crossings and stand in
signoff/pending. The op-amp's unity-gain frequency falls to 49.2 MHz at
fast_hot_low and 45.3 MHz at fast_hot_passives_high, against 50 MHz,
while the settling that it serves stays within 1.02 us. The top of the
output swing misses at the 1.7 V crossings as it does at the sign-off
corners. At fast_hot_low and slow_hot_low it is 1.298 and 1.318 V, below
the 1.325 V top of the RES window, so a residue at the top of that window
meets an op-amp that has lost more than 6 dB of its DC gain. The
conversion set still reads 250 fF within 0.042 fF there.
