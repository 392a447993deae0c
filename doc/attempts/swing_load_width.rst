=============================================
Output swing, attempt 2: wider mirror load
=============================================

With MOUT at 288 um, MLOADD and MLOAD were widened from 32 to 48 um so that
the mirror matches the output stage's current density again.

Upper end: 1.426, 1.373 and 1.488 V at tt, slow and fast (opamp_swing bench,
schematic), against 1.45 V. Lower end: 0.284, 0.243 and 0.317 V, against
0.3 V. A0 at fast came back to 75.3 dB and the unity-gain frequency was
50.3 MHz. The sizes were kept.
