First OTA short of DC gain
==========================

1. Symptom
----------

The first sizing of ota1 gave 49 to 58 dB of DC gain in its integrator, under
the 60 dB target, with the lowest value at ff_hot.

2. Cause
--------

The input pair and the second-stage driver had L = 0.5 um, and the 40 kOhm
common-mode sense resistors loaded the output next to R2 of the second
integrator (20 kOhm). The driver's output conductance (50 uS) and R2 set the
second-stage gain near 9.

3. Fix
------

The input pair went to L = 1 um, the fixed load to L = 1.5 um with W/L 20/1.5
so that it stays saturated at ff_hot, the driver to W/L 96/1 and the sense
resistors to 80 kOhm. The DC gain is now 60.7 dB at ff_hot and 64 to 66 dB at
the other corners.
