OTA common-mode loop with a slow control node
=============================================

1. Symptom
----------

With the whole first-stage load driven by the CMFB amplifier, ota1 had a
common-mode phase margin of 12 to 29 degrees over the five corners, against a
limit of 45 degrees.

2. Cause
--------

Each load was three times the CMFB diode (W/L 15/1.5), so the control node
carried about 0.3 pF of gate against a diode of about 70 uS. Its pole near
37 MHz sat close to the common-mode crossover.

3. Fix
------

The load was split. Two thirds of the current come from a fixed device biased
by its own diode, and the CMFB amplifier drives only a small W/L 2.5/0.75
device at 1:1 with its diode. The control node pole moved well above the
crossover and the loop gain fell by three. The common-mode phase margin is now
70 to 77 degrees for ota1 and 68 to 75 degrees for ota2.
