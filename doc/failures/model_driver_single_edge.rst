Driver testbench timed one edge of each switch line
===================================================

1. Symptom
----------

At ff_cold the model's DAC delay read 0.967 ns, while the DB line of the
same driver testbench fell at 1.046 ns (a run of the driver deck alone at
commit 5dae56c).

2. Cause
--------

The testbench ran 60 ns with one cycle of comparator input. At ff_cold the
retiming flop came out of the operating point with its output high, so the
first retiming edge left D where it was, and each switch line made only one
edge in the run. The delay is the worst edge, and the slower edge of DB was
never seen.

3. Fix
------

The testbench runs 110 ns with two cycles of input, so from the second
cycle every line rises and falls, and the delay measurement fails when any
line lacks a rising or a falling edge after the first clock edge. With the
CI's ff_cold parameters (mismatch seed 1) the delay reads 0.929 ns in place
of the 0.839 ns of the CI run of commit 96f2ce3.
