Trim testbench figure clipped by its search window
==================================================

1. Symptom
----------

The worst offset after trim read 12.7 mV at tt and at ss_cold, both at
-40 C, and never more. The untrimmed offsets read up to 39.5 mV.

2. Cause
--------

The switching point was bisected within 12.8 mV either side of each
threshold in 0.2 mV steps. A comparator 12.6 mV or more off, and one that
never flips, ended at the edge of the window and printed 12.7 mV, so the
real worst offset was unknown.

3. Fix
------

Each switching point is now searched within half an LSB (62.5 mV) either
side of its threshold. When every decision of the bisection agrees, the end
of the window on that side is tried, and a comparator that gives the same
decision there reads 1000 mV. The unit tests cover a 30 mV residue of
either sign, a comparator that never flips and one just inside the window.
