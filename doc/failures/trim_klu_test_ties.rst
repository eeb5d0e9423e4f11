Trim testbench slowed by KLU with the TEST ties closed
=====================================================

1. Symptom
----------

On the quantizer cell, each clock cycle of the code search in TEST took 40
to 90 s of CPU, against about 1 s with TEST low. The time steps cycled
from 14 ps up to 116 ps and back, all through the quiet half of the clock.

2. Cause
--------

Each try of a step near 100 ps was cut by eight, which is how ngspice
answers a failed Newton iteration. The failure followed the signal tie
transistors, which conduct at almost zero drain-source voltage while the
latches kick the tied nodes. With the ties replaced by resistors the cycle
took 1.5 s, and with the sparse solver in place of KLU it took 1 s with the
real ties. Gear integration and a 0.5 ns step limit did not help.

3. Fix
------

The trim testbench uses ngspice's sparse solver. Codes and switching
points agreed exactly with the KLU runs where those finished.
