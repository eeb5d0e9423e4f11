DAC unit currents moved with the operating-point path
=====================================================

1. Symptom
----------

Without mismatch, changing only the way ngspice found the operating points
of the model's DAC testbench moved unit 3 of each DAC by 0.12 to 0.19%, more
than the 0.069% sigma of DAC1, and the model's SNDR by 1.2 dB.

2. Cause
--------

Every point of the DAC sweep failed dynamic gmin stepping and was then
solved by true gmin stepping, and a point that ends on another fallback
lands elsewhere. Tighter tolerances alone made spice3 gmin stepping and
source stepping fail, so the points ended on ngspice's transient operating
point and the units spread by 0.3%.

3. Fix
------

The model's testbenches skip gmin stepping (gminsteps=0) and go to source
stepping at once, which costs less. The DAC testbench then solves the base
and unit points a second time in reverse, starting from the railed
amplifiers, and the run fails when a unit current of any DAC differs between
the two paths by more than 0.01%. The model bench at tt without mismatch
(commit ec4d78d) finds them within 0.0014%, and at ss_hot within 0.0008%.

4. Open
-------

With mismatch the two paths still differ. In the model bench at tt with
seed 2 (commit becc7f8) DAC1 unit 6 differs by 0.14% between the two sweeps,
and both sweeps put DAC1 unit 3 0.3% and DAC2 unit 5 1.8% away from what true
gmin stepping gave for the same seed at commit 7c2bbfc. In that run OTA2's
outputs rest near its rails, since its offset faces a held virtual ground
open-loop, and they land on slightly different levels at the points that
move. Holding the OTA outputs at VCM through 1 Ohm did not help (1.3%).
Until the cause is found, a run with mismatch prints the difference and is
not failed by it.
