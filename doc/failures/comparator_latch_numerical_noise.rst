Comparator decisions scattered by the solver tolerance
======================================================

1. Symptom
----------

With the kit's default tolerance (reltol of 1e-3) the decisions of a
comparator were not monotonic in the input. Within about 4 mV of the
switching point the outcome changed from one input step to the next.

2. Cause
--------

The latch resolves a current difference of about 0.1% of its branch currents
for 1 mV at the input. A relative tolerance of 1e-3 lets Newton iterations
leave errors of the same size, so the decision followed the solver.

3. Fix
------

The trim testbench first ran with reltol of 1e-4. At 1e-4 and 1e-5 the
switching points agreed within 0.1 mV, while 3e-4 still scattered by
0.2 mV. On the quantizer cell, where each bisection ends within 0.5 mV of
the switching point, the testbench runs at 3e-4. There, 3e-4 and 1e-4 gave
the same decisions and the same codes and offsets for two seeds at tt,
-40 C and 1.62 V, and 3e-4 took 30% less CPU time.
