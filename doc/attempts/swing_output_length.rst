=============================================
Output swing, attempt 3: shorter output PMOS
=============================================

MOUT's length was cut from 1.5 to 1.2 um to lower its Vdsat further.

Upper end: 1.449, 1.392 and 1.520 V at tt, slow and fast (opamp_swing bench,
schematic), against 1.45 V. Lower end: 0.271, 0.232 and 0.303 V, against
0.3 V. Neither end was met at every corner, and A0 at fast fell to 72.3 dB,
below its 74 dB, so the change was not kept.

Both ends are set by the output devices' Vdsat at 140 uA, within a supply of
1.7 V at slow. A lower VBNC would move the lower end down but would take
MSINK below its 100 mV saturation margin at slow, and a shorter or wider
output device costs the gain that the 74 dB budget needs. The converter
itself needs RES within 0.475 to 1.325 V at slow, which the present swing
holds.
