Extracted CMFB phase margin lost to the sense and control nodes
===============================================================

1. Symptom
----------

The first extractions of the drawn integrator1 left ota1 with 40.0 degrees of
common-mode phase margin at tt, 42.1 degrees at ff_cold and 39.4 degrees at
ff_hot, against 45 degrees (extracted, ``signoff sim signoff/modulator.toml
ota1`` at each corner). The schematic had 60.7, 57.9 and 55.7 degrees. The
differential loop kept 55.2 degrees at ff_cold.

2. Cause
--------

The CMFB loop runs through two high-impedance nodes, the sense node between
the CM sense resistors (CMS) and the error pair's diode node (CTRL). In the
first floorplan the sense network sat in the resistor row, the error pair in
the input-pair row and the CMFB loads in the PMOS load row, and every net that
left its channel ran on a spine left of the rows. Magic found 94 fF on CMS and
60 fF on CTRL.

Capacitors added to the schematic at ff_hot (same command with
``--schematic``) show the weight of each node. The table below lists them.

=========================  ===========  ================
Added on                   Capacitance  CM margin (deg)
=========================  ===========  ================
nothing                    0            56.1
CMS                        75 fF        44.4
CTRL                       40 fF        51.4
both outputs               300 fF each  53.6
both first-stage outputs   75 fF each   55.6
=========================  ===========  ================

The CM sense resistors were first drawn as 16 straight segments in series,
joined on metal. The kit's res_high_po model puts half of each instance's
body capacitance at its two ends, so sixteen instances spread it along the
line where one 480 um instance lumps it at CMS and the output. That alone
cost 1.4 degrees at ff_hot on the schematic.

3. Fix
------

The error pair (XM10, XM11) and its tail (XM12) were moved into the resistor
row between the two sense resistors and their bypass capacitors, so CMS
stays in one channel with no spine. Each sense resistor is one folded poly
resistor with poly bends, which Magic extracts as one device of l = 480 um.
CMS, CTRL, the error tail and the first-stage outputs take the lowest tracks
of their channels, which keeps their stubs short. Amplifier nets that cross
channels hop on short met2 jumpers beside the devices, and the amplifier
channels use a 1.6 um track pitch. CMS fell to 23 fF and CTRL to 25 fF.

The figures of the drawn block follow (extracted,
``signoff sim signoff/modulator.toml ota1`` at each corner).

=========  ===========  ===========  ===========  ===========
Corner     UGBW (MHz)   PM (deg)     CM PM (deg)  Gain (dB)
=========  ===========  ===========  ===========  ===========
tt         129.2        62.3         53.3         61.5
ss_cold    166.3        67.2         60.1         61.7
ss_hot     86.6         69.3         56.9         59.9
ff_cold    185.2        54.4         49.6         62.3
ff_hot     111.0        55.4         47.5         59.9
=========  ===========  ===========  ===========  ===========

The margins against the limits are thin at ff_cold and ff_hot. Magic also
finds about 190 fF between the plates of each C1 outside the MIM device and
23 fF across each Miller capacitor, about 4.5% of each. Without these
plate-to-plate terms the extracted common-mode margin at ff_hot is 2.6
degrees lower.
