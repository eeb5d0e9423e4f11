Loop phase interpolated across the wrap
=======================================

1. Symptom
----------

The ota1, ota2 and bias testbenches each found the unity crossing of their loop
gain in their own control block, and interpolated the phase between the two
sweep points either side of it. For a loop whose bracketing phases are
-178.5 and +177.5 degrees, which has a margin near zero, that code reads about
+179 degrees of margin. The same code stood twice in the two OTA testbenches
and had no test.

2. Cause
--------

The phase of each point was taken within one turn (ngspice ``ph``), so
interpolation across the +-180 degree wrap averaged two values a whole turn
apart.

3. Fix
------

Every deck now writes only its AC responses (``wrdata``), and one script,
``benches/loopgain.py``, forms the loop gains, unwraps the phase from the lowest
frequency and interpolates at the last fall of the loop gain through one. A
loop with no such fall inside the sweep, or still above one at its top, prints
a phase margin of -999 and a crossing of 0. The case above is a unit test in
``tests/test_loopgain.py`` (``tests/cases/loopgain_wrap.dat``), and reads -0.5
degrees.

Unwrapping needs a clean start. Below a few kilohertz the DC servo of the OTA
testbenches closes a second loop through both integrators, and the two-port
return ratio passes a notch there (a 180 degree phase step near 700 Hz at tt,
schematic, ``signoff sim signoff/modulator.toml ota1 --corner tt``). The OTA
sweeps therefore start at 10 kHz, above the servo and well below the dominant
pole of the amplifier.
