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
