Inverted output of the retiming flip-flop
=========================================

1. Symptom
----------

With TEST high the DAC driver held D3..D0 at 0 and D6..D4 at 1, the complement
of the fixed code 0001111.

2. Cause
--------

The output inverters of retime_flop were driven from the wrong slave nodes, so Q
gave the complement of D.

3. Fix
------

Q is now driven from the slave's first node and QB from its second. A TEST run
at tt gives D3..D0 at 1 and D6..D4 at 0, and in normal operation D0 follows CMP0
one falling edge later.
