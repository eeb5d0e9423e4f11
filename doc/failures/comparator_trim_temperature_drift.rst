Trim step moving with temperature
=================================

1. Symptom
----------

Without mismatch at tt and 1.62 V, the trim range was +-51 mV at -40 C,
+-42 mV at 27 C and +-34 mV at 125 C, so codes found at 27 C over-corrected
when cold and under-corrected when hot.

2. Cause
--------

The preamplifier output common mode is the product of a bias current and
res_high_po resistors. With a fixed 10 uA in IBIAS the resistors' temperature
coefficient moved it by 163 mV over temperature, and the trim step follows
the gap between that level and the 0.9 V trim common mode.

3. Fix
------

The trim testbench now feeds IBIAS from a stand-in for the bias block that
forces VREFP - VREFN across a res_high_po resistor, as the bias block does.
The common mode then moves 84 mV over temperature. The remaining drift comes
from the mirror ratio that sets the 5 uA excess current, and the worst offset
after trim at tt fell from 11.5 mV to 6.5 mV over two seeds.
