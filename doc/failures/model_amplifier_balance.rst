Model amplifier testbench railed under a short DAC1 unit
========================================================

1. Symptom
----------

With the planted fault that narrows one DAC1 unit's source, four of the ten
model runs stopped in the amplifier testbench of the block simulations with
"v(out2p) rests at 1.359 V, near a rail", so the fault's row gave no value
in place of a failing SNDR. The clean runs passed.

2. Cause
--------

The testbench closes each integrator at DC with a resistor across its
capacitor, 1 MOhm around the first. Four DAC1 units were on and three off,
and the input carried the nominal +1/7 of full scale to balance their net
current. The short unit left about 170 nA for the 1 MOhm, so the first
integrator's output moved by 0.17 V, and the second integrator, now driven
by the first as in the modulator, took it to its rail.

3. Fix
------

The input now carries the voltage that balances the net current of the
DAC1 units as the DAC testbench of the same run measures them, with Rin from
the same testbench. The amplifier testbench no longer depends on the units
being equal.
