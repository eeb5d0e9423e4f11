Quantizer held at full code after power-up
==========================================

1. Symptom
----------

With the DC window opened at 3.6 us, the dc testbench gave 5.36% of full
scale at tt and 4.24% at ss_hot at +1/4 of full scale (schematic, extracted
first integrator, `signoff sim` of 2026-12-20). The retimed code stayed at 7
from the first clock edge at 1.1 us to 3.5 us, while both integrators sat at
their negative rails with 1.77 V across their outputs.

2. Cause
--------

The preamplifier sources of the seven comparators had been made four times
larger for matching (80/8 each, about 70 pF of gate on VBP). VBP rises with
VDD during the supply ramp, and the 10 uA of the quantizer_bias diode brought
it down at 0.14 V/us, so it took about 4 us to reach its final 1.0 V. Until
then the preamplifier outputs sat at 0 V, both latch input pairs were off,
and the trim transistors alone decided every comparator to 1.

A start-up pull-down of VBP, released when a copy of the diode carried 90% of
a copy of its bias current, was tried first. It let go at 1.0 us, but the
comparator bias current overshoots while the bias block settles, so the
copy's reference rose, the pull-down came back at 1.2 us and drove VBP to
0.81 V, from which it recovered only after 2.4 us.

3. Fix
------

The diode, its mirror and its cascode run at four times the unit current
(40 uA), so VBP slews four times as fast, and the preamplifier sources keep
the diode's current density. VBP is within 10 mV of its final value 1.0 us
after the supply reaches 90% at tt, and the code follows the loop from 2.0 us.
The quantizer draws 54 uW more.
