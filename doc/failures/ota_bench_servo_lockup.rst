OTA bench DC servo with a false operating point
================================================

1. Symptom
----------

The first ota1 testbench held the integrator outputs with a 10 kH inductor from
each output to the opposite virtual ground. At ss_cold, ff_cold and ff_hot the
operating point had both outputs and both virtual grounds near 0 V, the first
integrator's tail at 0 V and the input pair off. Every loop gain was below
unity, so the bench printed 0 for ugbw_mhz, pm_deg and cm_pm_deg.

2. Cause
--------

The inductors tie each virtual ground to an output at DC. Outputs at 0 V then
pull the input pair's gates to 0 V, the first stage carries no current, its
outputs rise and the second stage holds the outputs low. This is a valid DC
solution of the bench only, because the real integrator has no DC path from its
outputs to its virtual grounds.

3. Fix
------

The inductors were removed. A low-pass servo (1 GOhm, 1 uF) now senses the
second integrator's differential output and moves the differential level of the
input sources, so the virtual grounds stay on Rin and the output common mode is
left to the CMFB. The bench then gave valid figures at all five corners.
