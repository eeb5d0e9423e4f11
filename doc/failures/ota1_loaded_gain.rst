First OTA gain read without its load
====================================

1. Symptom
----------

Read at 10 kHz, the gain of ota1 in its integrator was 55.0 dB at ff_hot and
57.4 to 60.0 dB at the other corners (schematic,
``signoff sim signoff/modulator.toml ota1`` at each corner). The same bench
had reported 65.7 dB at tt and 66.3 dB at ff_cold when the gain was read at
100 Hz.

2. Cause
--------

Below a few kilohertz the testbench's DC servo holds the second integrator's
output, so no signal current flows in R2 and the 100 Hz reading is the gain
without R2. In the modulator the loop keeps the second virtual ground still at
every frequency, so R2 (about 20 kOhm) loads the output beside the
common-mode sense resistors. The driver's gain is then near 12, and the
first stage's near 40 at ff_hot, where the input pair, the fixed loads and
the CMFB loads have similar output conductance.

3. Fix
------

The gain is now read at 10 kHz, above the servo and below the amplifier's
dominant pole. The fixed loads went to L = 3 um, the CMFB loads and their
diode to L = 1 um, the sense resistors to 156 kOhm, and the driver to 200 uA.
The gain is now 60.2 dB at ff_hot and up to 62.7 dB at ff_cold (table in
``ota1_phase_margin.rst``). A longer input pair would give more, but its gate
capacitance loads the output through C1 and costs phase margin (38 degrees at
ff_cold with a 48/2 pair).
