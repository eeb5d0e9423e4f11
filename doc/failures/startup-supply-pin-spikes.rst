Switching spikes in the start-up settling figure
================================================

1. Symptom
----------

The startup testbench reported a settling time of 13.09 us at tt and ff_cold,
with the bias block before and after the faster VBP replica alike. The
reference across Rb and the unit current were correct at the end of the run.

2. Cause
--------

The other DAC units toggle every 25 ns from 1.1 us. Each edge moves the
integrator virtual grounds and the shared gate lines, and DAC1 unit 0's supply
pin carries the displacement current of its own gate and junction capacitance.
This current swings from 3.08 to 4.33 uA for about 1 ns at each edge (3.56 uA
final at tt). The figure compares every time point with the last one, so any
spike after 13 us counts as unsettled. In a testbench without switching the
supply current also alternates by 0.5 to 2% between time steps, which is the
trapezoidal integration of capacitors between ideal sources.

3. Status
---------

The settling time of the bias block is given from a testbench without
switching in the note on slow start-up of the DAC gate nets. The startup
figure needs a unit current averaged over each clock cycle before it can
measure the bias.
