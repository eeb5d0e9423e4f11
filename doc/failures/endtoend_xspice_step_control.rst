End-to-end testbench ran twice as many time points as the dc testbench
======================================================================

1. Symptom
----------

The first run of the end-to-end testbench at tt took 1569 s of CPU for
about 300 cycles, about 105 time points a cycle, where the dc testbench
takes about 60 a cycle of the same modulator.

2. Cause
--------

Any XSPICE device in a deck makes ngspice lower its truncation error
tolerance (trtol) from 7 to 1 for the whole circuit. The bridges and the
d_cosim instance of the controller are XSPICE devices, so every transistor
was stepped as if the deck held only analog parts with a tight tolerance.

3. Fix
------

The deck sets ``xtrtol=7``, the step control that the dc testbench runs
with. The next run at tt took 910 s of CPU with the same figures, and the
CI run of commit 96f2ce3 took 674 s.
