DAC unit currents moved with the operating-point path
=====================================================

1. Symptom
----------

Without mismatch, changing only the way ngspice found the operating points
of the model's DAC testbench moved unit 3 of each DAC by 0.12 to 0.19%, more
than the 0.069% sigma of DAC1, and the model's SNDR by 1.2 dB.

2. Cause
--------

Every point of the DAC sweep fails dynamic gmin stepping and is then solved
by true gmin stepping, and a point that ends on another fallback lands
elsewhere. Tighter tolerances alone made spice3 gmin stepping and source
stepping fail, so the points ended on ngspice's transient operating point
and the units spread by 0.3%. The amplifiers face held virtual grounds
open-loop, so with mismatch OTA2's offset drives its outputs about 0.6 V
apart, which makes the solution harder to find.

3. Fix
------

The DAC testbench solves the base and unit points a second time in reverse,
starting from the railed amplifiers, and the run fails when a unit current
of any DAC differs between the two paths by more than 0.01%. With ngspice's
default stepping the two paths agree exactly at tt, with mismatch seeds 1
and 2 as well.
The capacitance and driver testbenches, which hold no open-loop amplifier,
go to source stepping at once (gminsteps=0) and skip the failed dynamic gmin
stepping.

4. Second cause and final fix
-----------------------------

signoff's decks run in HSPICE compatibility mode, in which ngspice solves
every point of a DC sweep, and the operating point under each AC and noise
analysis, from scratch instead of from the point before. Source stepping at
once was tried in the DAC and amplifier testbenches: without mismatch it
agreed with true gmin stepping within 0.002% and cut the DAC testbench from
about 70 s to 29 s of CPU at tt, but with mismatch it put DAC2 unit 3 3% and
unit 6 2% low at seed 1 (model bench at tt, commit becc7f8). Part of that
was the DAC2 ammeter, which also carried the current that OTA1's open-loop
output drives through R2.

DAC2 now has ammeters of its own. Each of the two testbenches solves its
operating point once from scratch and writes every node voltage as a
``.nodeset`` line, and every later point or analysis starts from those
lines, from which Newton's method converges without any stepping. The DAC
table starts from the base point found by gmin stepping, and its second
solution path starts from the base point found by source stepping. At tt
with mismatch seed 1 the two paths agree within 2e-8%, the unit currents
equal those of the old testbench within 2e-8, and the DAC testbench takes
23 s of CPU in place of 90 s, the amplifier testbench 30 s in place of 53 s
(single runs of each testbench at tt, seed 1, 2026-12-21).
