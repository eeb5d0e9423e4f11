First OTA phase margin short of the drawing allowance
=====================================================

1. Symptom
----------

With the real DAC1 loads, ota1 had 54.1 degrees of phase margin at ff_cold and
54.7 degrees at ff_hot, and its unity-gain frequency reached only 94.0 MHz at
ss_hot (schematic, ``signoff sim signoff/modulator.toml ota1`` at each corner,
shared loop-gain measurement). Drawing adds capacitance on the first-stage
outputs and around the Miller network, so the schematic needs at least
58 degrees and 90 MHz at every corner before the layout starts.

2. Cause
--------

The second pole is the driver's transconductance over two capacitances. One is
the first-stage output, mostly the gate of the 96/1 driver (0.45 pF). The other
is the output load, which includes the virtual ground seen through C1, because
C1 is about ten times larger than the input pair gates and the seven DAC1
drains on that node. The crossover also spreads by 2.2 over the corners. The
input pair works near weak inversion, so its transconductance rises by 1.8
from ss_hot to ff_cold, while the driver's rises by 1.6 only. ff_cold thus
has the highest crossover (207 MHz) and the least margin.

3. Fix
------

The driver was made narrower and given more current, and the input pair
smaller. A larger tail keeps the crossover above 90 MHz at ss_hot with a
slightly larger Miller capacitor. The gain lost on the way came back through
longer loads and larger common-mode sense resistors (``ota1_loaded_gain.rst``).
The table below lists the changes.

========================  ========================  ========================
Device                    Before                    After
========================  ========================  ========================
XM5 tail                  24/1, 60 uA               28/1, 70 uA
XM1, XM2 input pair       32/1                      24/1
XM3, XM4 fixed load       20/1.5, 20 uA             50/3, 25 uA
XM15 load bias diode      10/1.5                    20/3
XM3C, XM4C, XM13, XM14    2.5/0.75                  3.3/1
XM6, XM7 driver           96/1, 140 uA              80/1, 200 uA
XM8, XM9 current source   56/1                      80/1
XCCP, XCCN                15.6 x 15.6 um            16 x 16 um
XRSP, XRSN CM sense       l = 240 um (78 kOhm)      l = 480 um (156 kOhm)
========================  ========================  ========================

The figures of the new sizing follow (schematic,
``signoff sim signoff/modulator.toml ota1`` at each corner). OTA1 draws
0.55 mA with its CMFB at tt and 1.8 V, against 0.41 mA before.

=========  ===========  ===========  ===========  ===========
Corner     UGBW (MHz)   PM (deg)     CM PM (deg)  Gain (dB)
=========  ===========  ===========  ===========  ===========
tt         163.0        71.0         60.7         61.9
ss_cold    227.8        72.5         66.5         62.2
ss_hot     104.2        77.6         63.2         60.3
ff_cold    243.1        62.1         57.9         62.7
ff_hot     137.0        63.4         55.7         60.2
=========  ===========  ===========  ===========  ===========

With 30 fF added on each first-stage output, 20 fF on each Miller node and
30 fF on each output, as a drawing allowance, the margin is still 58.9 degrees
at ff_cold and 61.1 degrees at ff_hot (same command, on a copy with the added
capacitors). The driver has a Vdsat of 0.22 V at ss_cold. With a DC current
into the second virtual grounds that set the outputs at 0.53 V and 1.31 V at
ss_cold, the amplifier keeps 58.2 dB of gain (57.9 dB before the change).

The common-mode margin fell from 71.6 to 55.7 degrees at its worst corner
(ff_hot), because the longer CMFB devices slow the control node. It stays
above the 45 degree limit. With the Miller capacitors removed
(``tests/faults/ota1_lost_miller_cap.patch`` on a copy) the margin reads -5.9
to -9.9 degrees at every corner, so ota1_pm fails.
