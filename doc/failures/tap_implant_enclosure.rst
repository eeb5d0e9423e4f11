Tap implant drawn flush with the tap in the first layout
========================================================

1. Symptom
----------

A KLayout check of psd.5a, "min. enclosure of diffusion or tap by psdm:
0.125 um", found 3 errors in the drawn integrator at (68.93, 162.9),
(72.21, 162.9) and (77.28, 162.9): the bottom ends of the p+ body taps of the
error pair and its tail in the passive row. The two DRC decks that signoff
runs, the kit's KLayout deck and Magic's full rules, reported none.

2. Cause
--------

A device's body tap column had its implant drawn 0.125 um past three of its
sides but not below it, since in a row with a tap strip the column stands on
the strip, whose own implant covers that end. The passive row has no tap
strip, so there the column ended free with its psdm edge on the tap's edge.
Neither deck reports an implant edge that lies exactly on the diffusion's
edge.

3. Fix
------

The tap column's implant now lies 0.125 um past all four sides. The new
`layout/implants.py` checks the implant enclosure of every diffusion and tap,
and a unit test runs it on the drawn integrator; it finds the three misses in
the earlier layout and none in this one.
