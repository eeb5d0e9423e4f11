Missing model bins for long and short PMOS
==========================================

1. Symptom
----------

ngspice stopped with "could not find a valid modelname" for a pfet_01v8 of
L = 32 um and for a pfet_01v8_lvt of L = 0.15 um.

2. Cause
--------

The kit's continuous models cover pfet_01v8 up to L = 20 um and
pfet_01v8_lvt down to L = 0.35 um only.

3. Fix
------

The DAC1 source is a series stack of two L = 16 um devices (and the sink four of
L = 16.5 um). The lvt PMOS switches in the DAC units use L = 0.35 um.
