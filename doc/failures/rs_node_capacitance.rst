Loop SNDR falls at 0.7 of nominal RC through the Rs node capacitance
====================================================================

1. Symptom
----------

The recorded model sweep of RC (``make model``, block parameters at tt) gives
62.1 dB of peak SNDR at 0.7 of nominal RC, against 64 dB, where 0.8 gives
75.3 dB. Every corner passes, the lowest RC being 0.73 of nominal at ff_cold.

2. Cause
--------

The plan took 0.2 pF of quantizer input at the Rs node, a 0.8 ns pole with
Rs. The block simulation of the quantizer measures 1.08 pF at tt, from the
TEST series switches and the seven comparator input pairs, so the pole is
near 4.4 ns. That extra delay in the loop eats the phase margin that the
loop gains leave at small RC. With every other parameter unchanged, the model
at 0.7 of nominal RC gives 75.3 dB with 0.22 pF at the Rs node and 62.1 dB
with the measured 1.08 pF. These two figures come from single runs of
``model_run.run_sine`` on the tt parameters of ``make model`` at commit
b34e2a5, with C1 and C2 scaled by 0.7, at -6, -3, -1 and +1 dBFS, on
2026-12-20.

3. Fix
------

None yet. A lower Rs with a larger ELD current, or series switches and
comparator input pairs with less capacitance, would move the pole back
towards 1 ns. Each changes the quantizer, its trim and isolation testbenches
and the loop coefficients, so the miss stays open in ``signoff/pending``.

4. Later runs
-------------

The model of commit b34e2a5 also counted the loop delay from the CLK pin
and held the input unequally over the split step. With both fixed,
``make model`` at commit 78d0a3c gives 67.5 dB at 0.7 of nominal RC, so the
sweep now meets 64 dB at every point and the row left the pending list. The
Rs pole is still near 4.4 ns and is carried by the model at every corner.
