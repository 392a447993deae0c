===================================================
Output swing, attempt 5: less current in MOUT
===================================================

The output stage current was cut from 140 to 100 uA (MSINK and MSINKC from
224 to 160 um), so that MOUT at 288 um runs at a lower current density and
a smaller Vdsat.

Upper end: 1.464, 1.406 and 1.534 V at tt, slow and fast (opamp_swing bench,
schematic), against 1.45 V and 1.434, 1.382 and 1.498 V before. A0 at fast
fell from 75.0 to 73.4 dB, below its 74 dB, because MOUT's output
resistance falls faster with Vds at low current density than gm rises, and
the reset phase margin at fast fell from 69.3 to 64.3 deg. The change was
not kept.

A 29 % cut in current moves the top by 24 mV at slow, where 68 mV are
missing, and the gain at fast already fails at this current.
