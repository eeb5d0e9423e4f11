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

The code search in TEST runs on ngspice's sparse solver. Once the run has
moved to its own supply and temperature, with the TEST ties open, it
switches to KLU. The 96 runs of comparator_offset on the sparse solver
(signoff sim at commit 72e3b92) and the same 96 runs with KLU after the move
(signoff run at commit 96f2ce3, and 54 of them again with signoff sim at
commit 154f5a0) found the same codes and the same switching points in every
run.
