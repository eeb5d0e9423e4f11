Model counted the loop delay from the clock pin
===============================================

1. Symptom
----------

The model samples at its clock edge and switches the DACs half a period and
the driver delay later. The driver delay was measured from the falling edge
at the CLK pin, through the clock buffer, while the comparators sample on
the buffered clock, so the model's loop delay was too long by the buffer's
rising delay.

2. Cause
--------

Both the driver delay and the comparators' decision delay were read against
the pin, which is the edge that starts neither.

3. Fix
------

The model's time now starts at the rising edge of the buffered clock
(CLKI). The driver testbench reads the switch lines against that edge, less
half a period, so the delay holds the driver and the buffer's duty-cycle
error, and CLKI carries an estimate of the comparators' clock load. The
decision delay is read against CLKI in the trim and agreement testbenches.
In the model bench at tt the DAC delay fell from 1.646 ns (commit 7c2bbfc,
seed 1) to 1.463 ns (commit ec4d78d, no mismatch), and the decision delay
from 1.13 ns to 0.87 ns.
