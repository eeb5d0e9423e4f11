Model took C1 from the schematic line
=====================================

1. Symptom
----------

The extracted first integrator carries 180 fF from OUTN to VGP and 174 fF
from OUTP to VGN beside the MIMs, and about 24 fF across each Miller
capacitor. The model's C1 was 4.104 pF, the MIM of the schematic line, so
its first integrator ran about 4% fast against the transistors, which the
DC agreement check cannot see.

2. Cause
--------

The passives testbench instantiated the schematic's capacitor line alone at
the corner, so nothing that the extraction adds beside the capacitor reached
the model.

3. Fix
------

C1 and C2 are measured on the netlist that the benches simulate. Each
integrator is instantiated whole, its virtual grounds held at VCM and its
outputs driven by a differential AC volt at 1 MHz, and the capacitance is
the current into the virtual grounds. Capacitance from an output to the
virtual ground of its own side subtracts. The model bench at tt without
mismatch (commit ec4d78d, extracted first integrator) now gives C1 = 4.275 pF,
4.2% over the MIM, and C2 = 1.516 pF. Rin was already measured through the
extracted integrator in the DAC testbench.
