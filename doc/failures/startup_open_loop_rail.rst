Second integrator railed in the startup testbench
=================================================

1. Symptom
----------

The startup testbench reported a second-integrator common-mode error of
37 mV at ff_cold and 20 mV at ff_hot, against a limit of 20 mV, while the same
OTA held its common mode within 4 mV in the closed loop of the whole
modulator.

2. Cause
--------

The testbench runs both integrators without the quantizer, so nothing closes
the loop at DC. Small offsets drove the second integrator's differential
output to 1.3 to 1.8 V by the end of the 14 us run. With one output against a
rail, the common-mode feedback cannot hold the average, and the figure
measured the testbench rather than the CMFB.

3. Fix
------

The testbench places 200 kOhm across each integrating capacitor, which holds
both integrators at a DC gain of 10 and leaves the common mode untouched. The
differential output of the second integrator now ends within a few
microvolts of zero, and the error is 0.6 mV at ff_cold and 10.4 mV at ss_hot.
