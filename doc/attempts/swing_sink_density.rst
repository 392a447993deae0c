====================================================
Output swing, lower end: half-density mirror
====================================================

Every NMOS current source of the bias and the op-amp got two 4 um fingers
for each 5 uA instead of one (MREF 16 um, MHALF 8 um, MTAIL 160 um, MSINK
224 um), which brings MSINK's Vdsat from 103 to 81 mV at tt. The cascode
bias diode MCASC was widened from 1.5 to 1.9 um, which lowers VBNC by about
45 mV and SINK with it.

Lower end: 0.257, 0.218 and 0.290 V at tt, slow and fast (opamp_swing bench,
schematic), against 0.3 V and 0.287, 0.244 and 0.323 V before. The
smallest saturation margin became 122.7, 106.6 and 134.1 mV, against
100 mV. The change was kept, and the extracted residue amplifier reads
0.257, 0.217 and 0.291 V.

Widening MCASC alone (1.5 to 2 um) had reached 0.294 V at fast but left
80 mV of margin on MSINK at slow, and 1.8 um gave 0.303 V at fast with
94 mV at slow. The denser mirror had no room to lower VBNC at slow.
