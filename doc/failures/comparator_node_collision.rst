Comparator node name shared by the preamplifier and the RS latch
================================================================

1. Symptom
----------

In the first trim run every comparator near the 0 V threshold gave the same
decision for +3 mV and -3 mV, and the preamplifier outputs sat at 1.5 V.

2. Cause
--------

The series node of the NOR latch's PMOS pair was named SP1 (and SP2), the
names already used for the sources of the signal pair. The latch tied the
preamplifier's degeneration nodes to its own pull-up, which switched the
signal pair off.

3. Fix
------

The NOR latch's internal nodes were renamed NP1 and NP2.
