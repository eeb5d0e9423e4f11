Start-up aids of the bias block that did not let go
===================================================

1. Symptom
----------

Three start-up aids tried while speeding up the DAC gate lines stayed on after
power-up, so the bias rested away from its intended state. The figures below
come from a testbench of the bias block and all 21 DAC units at static codes
(schematic).

- With the kick pull-up XSU1 made an lvt device (w = 0.55, l = 20 um), kick
  ended at 0.98 V at ff_cold. The reference ratio read 1.0016 and the DAC1
  sink current 10.9 uA against 4.2 uA on the source side.
- With the VBN sense made a single narrow device (w = 1, l = 15 um), the VBN
  follower kept about 0.57 V of gate drive at ss_hot, and the DAC1 sink
  current ended 1.3% low against the source.
- A pull-down on VBPE driven by the VBP boost held the ELD source current up
  to 178% high until the VBP boost let go.

2. Cause
--------

Each aid is released when one small device outruns another. The lvt pull-up
carried more current at 1.98 V and -40 C than the drive sense (w = 2, l = 1 um)
could sink at the final drive voltage. The narrow VBN sense sits in another
width bin than the unit sinks and carried less than its reference at the final
VBN. The VBPE pull-down had no sense of its own.

3. Fix
------

XSU1 stays the weak standard PMOS. The VBN sense is a stack of two
w = 7, l = 20 um devices, in the model bin of the unit sinks, which carries
1.12 to 1.19 times its reference at the final VBN from ff_cold to ss_hot, and
the follower is held about 0.6 V below its source after release. VBPE has its
own boost and sense. The bias_level row and the final node voltages of the
startup testbench guard each release at every corner.
