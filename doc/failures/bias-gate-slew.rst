Slow start-up of the DAC gate nets
==================================

1. Symptom
----------

From all nodes at 0 V with a 1 us supply ramp at tt, the reference current
through Rb settled in 0.8 us, but a DAC1 unit current took 16.6 us to stay
within 1% of its final value, against a limit of 10 us. A first fix brought
this to 6.0 us, which still held the modulator and its DC testbench idle.

2. Cause
--------

VBP carries about 60 pF of source-gate capacitance from the DAC1 and DAC2
sources, so it rises with VDD during the ramp. Only the 7.07 uA of its NMOS copy
pulled it down, which took about 10 us. VBN then slewed up from 0 V at the same
current before the units conducted.

After the first fix the tail was set by the replica diode alone. The VBP
replica runs in strong inversion at about 5 uS/uA, so its 70 uS against the
unit gates and its own 4000 um2 of gate gave a time constant of about 0.9 us.
The start-up pull-down also held VBP about 75 mV below its final value until
VBN came up, so a unit overshot by 50% and then recovered at that slow rate.

3. Fix
------

The VBP replica now carries eight DAC1 units (28.3 uA) and both PMOS replicas
and the NMOS replica use L = 8 to 11 um at the units' W/L, which cuts their gate
area by four. Shorter replicas were tried and rejected, because at L = 4 um the
PMOS unit current moved by 5% against the NMOS one. The start-up pull-down is
now released by a small PMOS copy on VBP that compares its current with 91% of
its share, instead of by VBN. The change adds about 15 uA at tt.

The following table gives the settling time of a DAC1 unit's supply current
after the fix, from a testbench of the bias block and all DAC units without
switching (supply pin current averaged over two adjacent time steps).

======= ============ ================== ===========================
Corner  Settle (us)  Rb voltage / VREF  VBN within 2 mV (us)
======= ============ ================== ===========================
tt      1.34         1.0001             5.96
ss_cold 1.61         1.0000             5.84
ss_hot  1.99         1.0001             7.95
ff_cold 0.85         1.0001             4.51
ff_hot  1.27         1.0001             6.60
======= ============ ================== ===========================

The same current averaged over each 25 ns clock cycle in the startup testbench,
with the other units toggling, settles within 1% as follows. The earlier cut
gave 5.90 us at tt and 4.85 us at ff_cold by this measure.

======= ============ ==================
Corner  Settle (us)  Rb voltage / VREF
======= ============ ==================
tt      1.35         1.0001
ss_cold 1.62         1.0001
ss_hot  2.15         1.0001
ff_cold 0.85         1.0001
ff_hot  1.27         1.0002
======= ============ ==================

ss_hot misses the 2 us goal by 0.15 us. The NMOS side (VBN) still settles in
4.5 to 8 us, because the 14.1 uA copy that charges it was not enlarged. The
startup testbench measures the source side only. Its figure is covered in the
failure note on supply-pin spikes.
