====================================================
Output swing, attempt 6: doubled MOUT at 120 uA
====================================================

Attempts 4 and 5 were joined: MOUT at 576 um and its mirror load at 96 um,
with the output stage at 120 uA (MSINK and MSINKC 192 um).

Upper end: 1.501, 1.438 and 1.575 V at tt, slow and fast (opamp_swing bench,
schematic), against 1.45 V. A0 at fast fell to 73.2 dB and the unity-gain
frequency at fast to 47.8 MHz, below their 74 dB and 50 MHz. The change was
not kept.

The upper end is set by MOUT's Vdsat within the 1.7 V supply at slow, and
every step that lowers it costs the gain at fast. The budget of 1.45 V
needs the gain to hold within 250 mV of VDD at slow, and with every width
and current tried here the 6 dB point stayed 260 to 320 mV under VDD there,
while A0 at fast fell below 74 dB before it came near. The row stays
unmet. The converter's RES window of 0.475 to 1.325 V at slow lies
inside the swing at the three corners.
