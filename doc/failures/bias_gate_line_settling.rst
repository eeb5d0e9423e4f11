Slow settling of the DAC gate lines at ss_hot
=============================================

1. Symptom
----------

From all nodes at 0 V with a 1 us supply ramp, the DAC1 unit current stayed
within 1% only 7.6 us after the supply reached 90% at ss_hot, so the first
codes of the dc testbench window carried start-up residue. Measured on every
unit type, the sink sides of DAC1 and DAC2 took 7.6 and 7.8 us, their source
sides 2.0 and 2.3 us and both ELD sides 1.9 us. These figures come from a
testbench of the bias block and all 21 DAC units at static codes (schematic,
ss_hot).

2. Cause
--------

Four delays followed one another.

The reference loop slewed. While the supply ramped, XREF did not conduct and
the bottom of Rb followed VREFP up to 1.05 V. The 4 uA tail of the error
amplifier then moved the 3 pF Miller capacitor at 0.6 to 0.85 V/us, so the
loop reached VREFN only 1.1 us after the supply, and every gate line follows
that loop.

The VBP boost let go early. XSS1 and XSS2 sit in other width bins than the
unit source and XREF, and at the final VBP XSS1 carried 1.76 times XSS2
instead of 1.1 times. The boost stopped at 57% of the unit current and left
VBP to settle on the replica alone, with a time constant of about 0.4 us.

VBN waited for VBP. Its 14.1 uA came from a copy of VBP, so it started only
when VBP had settled, slewed about 60 pF up to 0.9 V, and settled on a
four-unit replica with a time constant of 0.94 us.

VBPE was pulled down from VDD by its own 5.86 uA, which took about 1.3 us.

3. Fix
------

- The error amplifier tail is 8 uA with one resistor unit in each source, so
  the Miller slew rate doubles while the loop crossover stays the same.
- XSS2 is 4.9 um wide, so the VBP boost lets go at about 90% of the unit
  current, and XSB3 is twice as wide.
- The VBN replica is fed from the VBO diode (XVN), carries twelve DAC1 sinks
  as a stack of four L = 8 um devices, and a follower (XSN3) lifts VBN until a
  copy of the unit sinks outruns a copy of the VBO diode.
- VBPE has its own boost, released by a copy of the ELD source against a copy
  of XREF.

The change adds about 35 uA by design values. The loop phase margin is 48.8 degrees at
ff_hot, the lowest corner (bench bias).

The table below gives the figures of the startup testbench after the fix
(schematic, signoff sim of 2026-12-20, 12.5 us run). Settling times run from the supply
reaching 90% to the current staying within 1% of its value at the end.

======= ============ ========== ======== ========== ========= ======== ========
Corner  Sources (us) Sinks (us) ELD (us) Worst (us) Rb / VREF CM1 (mV) CM2 (mV)
======= ============ ========== ======== ========== ========= ======== ========
tt      1.17         1.16       1.22     1.22       1.00000   3.7      4.0
ss_cold 1.46         1.41       1.38     1.46       0.99998   15.2     10.7
ss_hot  1.56         1.56       1.70     1.70       1.00000   13.8     10.5
ff_cold 0.88         0.86       0.86     0.88       1.00000   3.5      0.5
ff_hot  1.16         1.07       1.15     1.16       1.00000   2.9      1.2
======= ============ ========== ======== ========== ========= ======== ========

At ss_hot every unit current is settled 2.6 us into the run, against the
6.1 us at which the dc testbench window opens.

The VBN replica is fed from the VBO diode, so the DAC1 sink current no longer
follows the source replica. It ends 1.9 to 2.4% below the source current at
every corner of the startup testbench. Before the change it ended 0.6% (tt),
0.8% (ss_hot) and 2.3% (ff_cold) below, in the testbench of the bias block. A
2.3% wider XVN would bring the two within about 0.5% at every corner.
