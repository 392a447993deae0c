===========================================
Output swing, attempt 1: wider output PMOS
===========================================

MOUT was widened from 192 to 288 um (18 fingers) at L = 1.5 um, so that its
Vdsat at 140 uA leaves more room below VDD.

The upper end of the output within 6 dB of peak DC gain became 1.426, 1.373
and 1.491 V at tt, slow and fast (opamp_swing bench, schematic), against
1.45 V. A0 at fast fell to 73.8 dB, below its 74 dB, because X rose and the
mirror load lost Vds. The width was kept and the load was mended in the next
attempt.
