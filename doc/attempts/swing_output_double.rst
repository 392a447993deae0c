================================================
Output swing, attempt 4: output stage doubled
================================================

MOUT was doubled from 288 to 576 um (36 fingers) at L = 1.5 um, and the
mirror load MLOADD and MLOAD from 48 to 96 um with it, so that X still sits
at the mirror's level. The op-amp was otherwise that of the reset noise
rework (MSINK 224 um at 140 uA, VBNC from MCASC of 1.9 um).

Upper end: 1.490, 1.429 and 1.562 V at tt, slow and fast (opamp_swing bench,
schematic), against 1.45 V and 1.434, 1.382 and 1.498 V before. A0 at fast
fell from 75.0 to 73.8 dB, below its 74 dB, and the unity-gain frequency at
fast from 55.8 to 49.5 MHz, below its 50 MHz, because the doubled gate of
MOUT loads X. The change was not kept.

Twice the width at the same current moves the top by 47 mV at slow, where
68 mV are missing, while the gain at fast has 1 dB to give.
