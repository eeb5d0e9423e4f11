Controller timed against too early a DOUT
=========================================

1. Symptom
----------

The controller's constraints gave DOUT an arrival 1.0 ns after the falling
clock edge. The DAC driver's own block simulation puts the slowest switch
line at 1.61 ns at tt and 2.71 ns at ss_hot (from the falling edge at the
CLK pin to mid-rail, 100 fF a line), so every setup slack of the DOUT paths
was read about 2.7 ns too large once a route is counted.

2. Cause
--------

The 1.0 ns was an estimate for a retiming flip-flop with a normal output
stage. DOUT is the switch line D itself, which falls through a weak
pull-down to set the crossing point of the DAC switches. A route to the
controller therefore adds about 20 ps a femtofarad at ss_hot, so 300 um of
met2 and the controller's input add 0.93 ns.

3. Fix
------

The maximum input delay of DOUT is 3.7 ns, from 2.71 ns and the 0.93 ns of a
300 um route, and the minimum is 0.45 ns, below the fastest rise of D
(0.47 ns at ff_hot, 0.49 ns at ff_cold). The controller must be placed within
that route of the DOUT pins. With these delays the flow's routed controller
has 4.056 ns of setup slack at ss_100C_1v60, on a DOUT path into the CODE
register, and 0.159 ns of hold slack at ff_n40C_1v95.
