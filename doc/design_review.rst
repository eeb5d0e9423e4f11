=====================================
Modulator design review: findings
=====================================

1. Scope
========

The plan of the modulator was reviewed before any circuit was designed. The
reviewers worked concrete cases through the plan (headroom, range, stability
and start-up at the worst corner, the controller's sequences and the CPU time
of the longest run) and reported only faults that they could show with a
failing case. A second reading of the plan added case R9, and the first
transistor runs added R10. Every finding below
has a test or run in the project that covers it, or names the later run that
will.

2. Findings
===========

The table lists each failing case, its severity, the fix taken and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - TEST with the loop still running. The ELD DAC (it has no zero code)
       pushes 5 to 41 uA a side into the Rs node and OTA2 rails, so tie
       switches of 100 to 200 Ohm leave 7 to 80 mV across the comparator
       inputs, more than the trim range. Ladder taps tied without series
       switches add about 20 mV at the outer thresholds.
     - high
     - Series switches isolate the comparators' signal and reference inputs
       before both pairs are tied to VCM. The DAC drivers hold a fixed code
       in TEST, and the first decision waits for settling.
     - Project row ``test_isolation`` (bench ``isolation``). Recovery within
       128 cycles after TEST falls is a model run, which comes with the model.
   * - R2
     - At ss_cold an undegenerated input pair at 0.9 V has about 0.1 V of
       overdrive and saturates at the +-375 mV thresholds. Each 1% of gain
       mismatch between the two pairs moves a threshold by 3.75 mV, which a
       trim at 0 V cannot remove.
     - high
     - Both pairs are degenerated with matched res_high_po. Offset is the
       switching point's error from the ideal threshold, with the reference
       pair on its real ladder taps.
     - Row ``comparator_offset`` (bench ``trim``) at tt, ss_cold and ff_hot,
       every threshold.
   * - R3
     - Stepping the code up from 0 and freezing at the first flip leaves a
       residue of 0 to +5.3 mV. With the R-2R between the supply rails a
       40 mV correction found at 1.8 V becomes 36 mV at 1.62 V and 44 mV at
       1.98 V.
     - medium
     - HALF adds half a step during the search only, so the nearest code is
       kept. The R-2R runs between VREFP and VREFN.
     - Rows ``comparator_offset`` and ``comparator_offset_stretch`` at 1.62 V
       and 1.98 V, -40 C and 125 C, with codes held from 27 C and 1.8 V.
   * - R4
     - res_high_po (+14%, tc1 5.1e-4/K) and MIM (+12%) move the RC product
       by +35% at ss_hot and -27% at ff_cold, outside the first window of
       -25% to +30%. Ideal peak SQNR falls to 68 to 71 dB at ss_hot.
     - medium
     - The loop is designed for -30% to +40% of nominal RC, with an
       out-of-band NTF gain of 3.
     - Row ``model_sndr`` at ss_hot and ff_cold and a recorded model sweep of
       RC from 0.7 to 1.4 (both come with the model).
   * - R5
     - With k1 = 0.40 the first integrator swings +-0.47 V a side at -2 dBFS,
       0.21 V under VDD at ss_cold, and clips.
     - medium
     - k1 = 0.30 and k2 = 1.04 (C1 = 4.2 pF, C2 = 1.2 pF, DAC2 18 uA), about
       +-0.35 V a side.
     - Bench ``dc`` prints both integrators' peak swings at every corner; the
       model will print them for sine inputs.
   * - R6
     - A bias resting in its zero-current state passes a start-up row whose
       final value is zero.
     - medium
     - Row ``bias_level`` holds the voltage across the bias resistor to
       VREFP - VREFN within 2%, and the settling figure is 1000 when the
       current never settles.
     - Rows ``bias_startup`` and ``bias_level`` (bench ``startup``) at every
       corner.
   * - R7
     - CI time. About 5 us of CPU a transistor and time point and 4 s of
       model loading a run put the planned suite over 120 minutes on two
       cores.
     - medium
     - The typical ``dc`` run is timed first and the budget redone from it.
       Steps are at most 200 ps with the clock edges on breakpoints, the trim
       search is binary, and the agreement run uses two DC steps.
     - CPU time of every bench and the CI wall time, recorded in the
       datasheet with the run that made them.
   * - R8
     - At the DAC1 sigma limit of 0.15% the worst of twelve seeds leaves only
       1.6 dB over the 64 dB SNDR row.
     - medium
     - DAC1 units are sized for a sigma of 0.08%.
     - Row ``dac1_unit_sigma`` (bench ``dac_unit``, 50 seeds); ``model_sndr``
       with the fixed-seed currents comes with the model.
   * - R9
     - The TEST series switches carry the signal at about 0.9 V. At ss_cold a
       standard NMOS has 0.72 V of gate drive with 0.9 V of body bias, so a
       weak switch adds nanoseconds to the loop with the comparator input
       capacitance. The trim and DC benches would not see it.
     - medium
     - The series switches are low-threshold transmission gates (nfet_01v8_lvt
       16/0.15 with pfet_01v8_lvt 32/0.35), shared by the seven comparators.
       In TEST the open PMOS gates are lifted to the higher of VDD and their
       Rs node, so a railed input does not leak into the tied pair.
     - Project row ``quantizer_switch_ron`` (bench ``qswitch``) at every
       corner. The delay from the Rs node to the latch will be passed to the
       model at every corner when the model is built.
   * - R10
     - Found on the transistor netlist, not by the reviewers. With C2 at
       1.2 pF the loop fell into a limit cycle at ff_cold (code 0 to 7, the
       second integrator 0.82 V a side from VCM) while its DC mean stayed
       correct. At RC -27% the paths A and B grow while k0 does not, and the
       OTAs, the Rs pole and the switches add 0.1 to 0.2 of a cycle of delay.
     - high
     - C2 raised to 1.55 pF (A = 0.55, B = 1.31, k0 = 0.76).
     - Bench ``dc`` at every corner (both swings printed); ``model_sndr``
       over RC from 0.7 to 1.4 comes with the model.
