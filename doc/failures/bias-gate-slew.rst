Slow start-up of the DAC gate nets
==================================

1. Symptom
----------

From all nodes at 0 V with a 1 us supply ramp at tt, the reference current
through Rb settled in 0.8 us, but a DAC1 unit current took 16.6 us to stay
within 1% of its final value, against a limit of 10 us.

2. Cause
--------

VBP carries about 60 pF of source-gate capacitance from the DAC1 and DAC2
sources, so it rises with VDD during the ramp. Only the 7.07 uA of its NMOS copy
pulled it down, which took about 10 us. VBN then slewed up from 0 V at the same
current before the units conducted.

3. Fix
------

A start-up branch in the bias block pulls VBP down while VBN is below an NMOS
threshold, and the cascoded replicas on VBP and VBN now carry four DAC1 units
(14.1 uA) instead of two, which halves the final time constant. The following
table gives the settling time of a DAC1 unit current after the fix.

======= ============ ==================
Corner  Settle (us)  Rb voltage / VREF
======= ============ ==================
tt      6.0          1.0000
ss_cold 5.8          1.0000
======= ============ ==================
