Low crossing of the PMOS switch lines
=====================================

1. Symptom
----------

DP and DPB crossed at 25 to 160 mV at tt and ss_cold, so both PMOS switches of
a unit were fully on for most of each transition.

2. Cause
--------

The DP and DPB inverters had a weak pull-up (W = 0.42 um, L = 0.35 um) against
a strong pull-down. QB leaves the retiming flip-flop one gate after Q, so the
two edges of a pair were also skewed by 40 to 100 ps, and equal inverters
crossed 0.63 V on one edge and 0.26 V on the other.

3. Fix
------

The pull-ups are now W = 0.84 um at minimum length. The DPB inverter is sized
up (1.1 um and 1.3 um) and the DP pull-down is cut to 0.5 um, which aligns the
two edges. The following table gives the results at the DAC driver with one
DAC1, DAC2 and ELD unit on each line (delays from the clock's falling edge at
the driver to 50% of VDD).

========= =========== =========== ============ ============ ==================
Corner    D rise (ns) D fall (ns) DP rise (ns) DP fall (ns) DP/DPB cross (V)
========= =========== =========== ============ ============ ==================
tt        0.34        0.63        0.47         0.36         0.61, 0.62
ss_cold   0.56        0.81        0.79         0.56         0.51, 0.49
========= =========== =========== ============ ============ ==================

D and DB still cross at 1.57 and 1.35 V (tt) and 1.38 and 1.09 V (ss_cold).
The source current of the unit never fell below 99.98% of its mean through the
transitions.
