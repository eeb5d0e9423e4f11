Loop limit cycle at low RC
==========================

1. Symptom
----------

With the first-cut loop (C2 = 1.2 pF) the whole modulator converted +1/4 of
full scale within 0.9% at every corner, but at ff_cold its code swung between
0 and 7 in a large limit cycle and the second integrator reached 0.82 V a side
from VCM (dc testbench, schematic, window from 6.1 us). ff_hot fell into the
same pattern for stretches of the run.

2. Cause
--------

At ff_cold the RC products are 27% low, so the two-integrator path A grows by
1.88 and the DAC2 path B by 1.37, while the ELD path k0 (ELD current times Rs,
a resistor ratio) stays put. A behavioural time-domain model of the loop
equations with an NRZ DAC delayed by half a cycle (a short script that was run
once for this decision and is not part of the project) stays stable there only
while the excess delay beyond that half cycle is small. With 0.1 to 0.2
of a cycle more, which the OTAs' finite bandwidth, the Rs pole, the TEST
series switch and the retiming add up to, it shows the same limit cycle.

3. Fix
------

C2 was raised from 1.2 pF to 1.55 pF a side, which scales A to 0.55 and B to
1.31 with k0 unchanged at 0.76. In the same model the loop stays stable from
RC x0.73 to x1.35 with up to 0.2 of a cycle of excess delay, and the ideal
peak SQNR at -2 dBFS over 625 kHz is 79 dB at RC x0.73, 73 to 75 dB at
nominal RC and 70 to 71 dB at RC x1.35 (71 to 72 dB before the change). These
figures are indicative only; the real-number model will replace them when it
is built.
