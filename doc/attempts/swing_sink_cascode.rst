==================================================
Output swing, attempt 1 (lower end): wider cascode
==================================================

The output sink cascode MSINKC was widened from 120 to 240 um, first to give
MSINK its 100 mV saturation margin and then to lower the cascode's own Vdsat.

The lower end of the output within 6 dB of peak DC gain became 0.290, 0.248
and 0.323 V at tt, slow and fast (opamp_swing bench, schematic), against
0.3 V. The width was kept (now 224 um for 140 uA).
