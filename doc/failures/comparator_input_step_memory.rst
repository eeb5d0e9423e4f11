Comparator decision disturbed after a large input step
======================================================

1. Symptom
----------

In the first runs of the trim testbench on the quantizer cell, the
untrimmed offset of comparator 0 read -8.3 mV where a search over the full
window had read -6.4 mV (tt, -40 C, 1.62 V, seed 1). The search of
comparator 0 began right after that of comparator 6, so the shared input
stepped from +375 mV to -383 mV between two cycles.

2. Cause
--------

The first decision after that 758 mV step was 1 with the input 1.75 mV
below the switching point, and the decisions of the following cycles at
the same input were 0. A code change alone gave no wrong decision. A step
of 50 mV either way moved the switching point by 0.23 mV. The node that
settles slowly was not isolated. The quantizer input also steps every
cycle in the loop, where the effect of this memory is not known yet.

3. Fix
------

The testbench runs one cycle at the first input of every search and
ignores its decision, and it measures the untrimmed switching points from
comparator 6 down, so the input never steps by more than about 190 mV
before a search.
