Series switch leakage with the Rs node just under VDD
=====================================================

1. Symptom
----------

The isolation testbench was changed to push the Rs nodes with seven real ELD
units from the bias block in place of two ideal 41 uA sources. The tie error
then rose from 0.84 mV to 1.60 mV at ss_cold, against a limit of 1 mV. At the
crossed corner of ff transistors, 1.62 V and 125 C it read 1.44 mV.

2. Cause
--------

The real ELD units cannot push the INN Rs node above VDD. It rested at
1.609 V at ss_cold and 1.591 V at ff, 1.62 V and 125 C, within a threshold of
VDD. There neither device of the gate lift conducts, so the gate of the open
series PMOS floated and sagged at ss_cold. A mean of 1.1 mV then sat across
SIP and SIN. With a 1 um keeper holding the gate at VDD the error at ss_cold
fell to 0.85 mV.

At ff, 1.62 V and 125 C the keeper alone left 0.64 mV of DC. The open PMOS
then has its gate on VDD and its source 30 mV under it, and the subthreshold
current of a 32 um lvt device at that corner flows into the tie. With that
one device shrunk in the netlist the DC error fell to 0.03 mV.

3. Fix
------

A weak keeper (pfet_01v8, 0.42/8) holds each lifted gate at VDD in TEST. Each
series switch is split into two halves, each twice as wide, with the middle
node tied to VCM in TEST by a small transmission gate. The middle tie takes
the outer half's leakage, and the inner half sits between two nodes at VCM.
This T-switch had been set aside earlier for its delay, which the crossed
corner now outweighs.

4. Results
----------

The figures below were taken on the schematic with the isolation and qswitch
testbenches (`signoff sim`, the locked corners and two crossed corners).

=============  ==============  ===================  ==========
Corner         Tie error (mV)  On-resistance (Ohm)  Delay (ps)
=============  ==============  ===================  ==========
tt             0.51            235                  96
ss_cold        0.82            759                  344
ss_hot         0.68            378                  242
ff_cold        0.37            141                  37
ff_hot         0.54            164                  58
ff_1v62_hot    0.82            248                  144
ss_low_rc      0.77            759                  351
=============  ==============  ===================  ==========
