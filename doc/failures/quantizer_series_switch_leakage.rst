Series switch leakage into the tied inputs at ss_hot
====================================================

1. Symptom
----------

In TEST with the loop railed, the isolation testbench gave 2.08 mV across the
tied signal inputs at ss_hot, against a limit of 1 mV. Every other corner was
within the limit.

2. Cause
--------

Most of the error was DC. Between decisions SIN sat 1.67 mV above VCM while
SIP stayed within 10 uV of it, and the latch kickback added spikes of about
0.4 mV on top. Of the 41 uA injected into the INN Rs node, only 36.6 uA
returned through Rs.

At 1.62 V the INN Rs node rests at 1.75 V, so the open series PMOS, whose gate
is on VDD, has 0.13 V of source-gate voltage. At 125 C the 32 um lvt device
then passes about 4.4 uA into the tie of SIN. With that one PMOS taken out of
the netlist the error fell to 0.85 mV, and SIN and SIP both sat within 10 uV
of VCM. The remaining 0.85 mV is the kickback of the seven latches on the
signal pair.

The series NMOS would show the same effect only with its Rs node below VSS,
which the railed loop does not reach (INP rests at 36 mV).

3. Fix
------

In TEST the gate of each series PMOS is lifted to the higher of VDD and its
own Rs node by two 1 um lvt PMOS devices. This alone brought the error at
ss_hot to 1.05 mV, of which 0.26 mV was DC. A switch of half the size of a tie
was then placed between SIP and SIN, which lowers the differential impedance
that the kickback sees.

A T-switch with its middle node tied to VCM was also simulated. Each half had
to be twice as wide to keep the on-resistance at 762 Ohm, and the delay at
ss_cold rose from 196 ps to 318 ps, so it was not kept.

4. Results
----------

The figures below were taken on the schematic with the isolation and qswitch
testbenches. The delay is from the Rs node to the comparator input.

=========  ==============  ===================  ==========
Corner     Tie error (mV)  On-resistance (Ohm)  Delay (ps)
=========  ==============  ===================  ==========
tt         0.53            236                  59
ss_cold    0.73            762                  205
ss_hot     0.65            381                  140
ff_cold    0.23            142                  23
ff_hot     0.44            165                  35
=========  ==============  ===================  ==========
