Trim step moving with the supply
================================

1. Symptom
----------

With the codes held from 1.8 V, the residual offset of a comparator with a
3.5-step correction changed by 10 mV between 1.62 V and 1.98 V. Without
mismatch the trim range was +-51 mV at 1.62 V and +-37 mV at 1.98 V.

2. Cause
--------

The trim transistors and the latch input pair share their source, so the
trim step follows the ratio of their transconductances, and therefore the
gap between the preamplifier output common mode and the 0.9 V trim common
mode. That common mode moved 155 mV over the supply range. The preamplifier
PMOS sources changed their current with their drain voltage, and so did the
NMOS mirror that feeds the PMOS bias diode.

3. Fix
------

The PMOS sources were widened and cascoded, and the NMOS mirror that feeds
the PMOS diode got a cascode whose gate is VCM. The common mode now moves
10 mV from 1.62 V to 1.98 V and the trim range stays within 3%.
