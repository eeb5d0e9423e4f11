Model amplifier testbench lost its input common mode at 125 C
=============================================================

1. Symptom
----------

Both model runs at ff_hot failed in the amplifier testbench of the block
simulations. Both outputs of OTA1 rested at 0.025 V, and the bench stopped
with "v(out1p) rests at 0.025 V, near a rail". Every other corner ran.

2. Cause
--------

The input of the first integrator was one floating differential source, with
its common mode held by 1 GOhm to VCM. At 125 C the junction leakage of the
input resistors and the DAC switches outweighs 1 GOhm, so the input common
mode and the virtual grounds fell out of the OTA's input range.

3. Fix
------

Each input is now driven from VCM by its own source. The AC and noise input
is the positive source alone, which is the whole differential input, so the
input-referred noise keeps its meaning.
