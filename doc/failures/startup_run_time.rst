Run time of the startup testbench with the real quantizer
=========================================================

1. Symptom
----------

Once OTA2 was loaded by the real quantizer, clocked through the real clock
buffer, the startup testbench did not finish within signoff's 30-minute limit
at ss_hot. Without the quantizer it had taken 150 to 190 s a run.

2. Cause
--------

Two effects add up. With KLU, the first 0.3 us of the power-up ramp took 53 s
(268 time points), against 3.3 s with the default solver, and KLU stayed slow
after the ramp (over 600 s for the first 2.6 us). Without KLU the seven
clocked comparators set the step, at about 50 time points a clock cycle and
28 ms a point for this netlist. The whole run then costs about as much per
microsecond as the dc testbench.

The table below gives the analysis time of the first 2.6 us at tt for the
variants that were tried (schematic, default solver unless named).

=================================================== ============ ===========
Variant                                             Time points  Time (s)
=================================================== ============ ===========
as run                                              3820         107
no maximum step                                     4843         128
other DAC units toggled once per cycle              4000         130
KLU                                                 not finished over 600
=================================================== ============ ===========

3. Status
---------

The testbench runs without KLU and stops at 12.5 us, which still shows a
settling time of 10.6 us after the supply reaches 90% with 1 us of hold. One
run took 600 s of CPU at tt, 650 s at ff_cold and ff_hot and about 785 s at
ss_cold and ss_hot (signoff sim of 2026-12-20). The budget of 4 CPU-minutes a
run is not met.
