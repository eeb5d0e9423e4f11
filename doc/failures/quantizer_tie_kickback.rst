Tied comparator inputs disturbed by latch kickback
==================================================

1. Symptom
----------

In TEST with the loop railed, the first isolation run gave 2.0 mV at tt and
1.3 mV at ss_cold across the tied inputs, against a limit of 1 mV.

2. Cause
--------

The DC error was below 1 uV. The worst value was a spike about 0.4 ns after
each rising clock edge, when the seven latches regenerate and kick the
preamplifier inputs through their gate-drain capacitance. The tie switches
(2/4 um lvt) were too resistive to hold the tied nodes.

3. Fix
------

The signal ties were widened to 16/32 um and the reference ties to 8/16 um,
which gave 0.83 mV at tt and 0.92 mV at ss_cold. At ss_hot the figure
stayed at 2.1 mV for another reason, leakage through an open series switch,
which has a note of its own.
