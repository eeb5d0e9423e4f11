Comparator offset from the previous decision
============================================

1. Symptom
----------

The first comparator showed about 5 mV of systematic offset toward a high
output, and the decision at a small input depended on the cycle before.

2. Cause
--------

The latch nodes drove a NAND RS latch directly. The input capacitance of a
NAND gate depends, through its Miller capacitance, on the state it holds, so
the two latch nodes see different loads after each decision. This is the
likely cause; it was not isolated by a run of its own.

3. Fix
------

Each latch node now drives an inverter, whose output returns low at every
reset, and the inverters set a NOR RS latch. The load on both latch nodes is
then the same whatever decision is held. Without mismatch the comparator at
the 0 V threshold now switches at -0.5 mV.
