Latch-up tap reach and via2 enclosure in the first layout
=========================================================

1. Symptom
----------

Magic's full rules found 96 errors in the first GDS of integrator1: 64 of
"N-diff distance to P-tap must be < 15.0um (LU.2)", 32 of "P-diff distance to
N-tap must be < 15.0um (LU.3)" and 48 of "Metal2 overlap of via2 < 0.045um in
one direction (via2.4a)". The kit's KLayout deck found 12 of via2.5 at the
same vias.

2. Cause
--------

Each device row had its tap strip along the bottom only. The DAC1 sinks are
15 um tall and the sources 31 um, so their upper parts lay more than 15 um
from a tap. Magic measures that reach from tap contacts, so an uncontacted tap
does not count. The stubs from the capacitor plates started 0.06 um below
their via2, which left two adjacent sides under 0.085 um.

3. Fix
------

A contacted tap column now runs beside every transistor, joined to the row's
tap strip, and a stub that starts at a via2 extends 0.085 um past it. Both
decks then found no error.
