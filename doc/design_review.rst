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
transistor runs added R10. A review of the first transistor netlist, its cells
and testbenches, added R11 to R17, and the repaired testbenches and the
crossed-corner run added R18 and R19. A review of the model, the controller
and the drawn first integrator, which ran the model beside an independent
behavioural loop, added R20 to R28 and R34, and R35 came later. Every
finding below has a test or run in the project that covers it, except R21,
R23 and R34, which stand open with their reasons until the circuit work that
fixes them, and R35, which changed the documents only.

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
       128 cycles after TEST falls is a recorded model run (``make model``).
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
     - Row ``model_sndr`` at every corner (bench ``model``) and the recorded
       model sweep of RC from 0.7 to 1.4 (``make model``). With the model of
       commit b34e2a5 the sweep missed 64 dB at 0.7 (62.1 dB). With the
       model's delays counted from the buffered clock and its input held
       exactly over every step (R25, R26) it gives 67.5 dB there, and every
       point from 0.7 to 1.4 meets 64 dB.
   * - R5
     - With k1 = 0.40 the first integrator swings +-0.47 V a side at -2 dBFS,
       0.21 V under VDD at ss_cold, and clips.
     - medium
     - k1 = 0.30 and k2 = 1.04 (C1 = 4.2 pF, C2 = 1.2 pF, DAC2 18 uA), about
       +-0.35 V a side.
     - Bench ``dc`` prints both integrators' peak swings at every corner, and
       bench ``model`` prints them at the amplitude of its peak SNDR.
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
     - CPU time of every bench and the CI wall time, recorded in the README
       and the datasheet with the run that made them. The budget is missed
       and stays in the pending list.
   * - R8
     - At the DAC1 sigma limit of 0.15% the worst of twelve seeds leaves only
       1.6 dB over the 64 dB SNDR row.
     - medium
     - DAC1 units are sized for a sigma of 0.08%.
     - Row ``dac1_unit_sigma`` (bench ``dac_unit``, 50 seeds) and row
       ``model_sndr`` with each seed's DAC1 unit currents.
   * - R9
     - The TEST series switches carry the signal at about 0.9 V. At ss_cold a
       standard NMOS has 0.72 V of gate drive with 0.9 V of body bias, so a
       weak switch adds nanoseconds to the loop with the comparator input
       capacitance. The trim and DC benches would not see it.
     - medium
     - The series switches are low-threshold transmission gates (nfet_01v8_lvt
       16/0.15 with pfet_01v8_lvt 32/0.35, split in two by R18), shared by
       the seven comparators.
       In TEST the open PMOS gates are lifted to the higher of VDD and their
       Rs node, so a railed input does not leak into the tied pair.
     - Project row ``quantizer_switch_ron`` (bench ``qswitch``) at every
       corner. Bench ``model`` measures the delay from the Rs node through
       the switch at every corner and passes it to the model.
   * - R10
     - Found on the transistor netlist, not by the reviewers. With C2 at
       1.2 pF the loop fell into a limit cycle at ff_cold (code 0 to 7, the
       second integrator 0.82 V a side from VCM) while its DC mean stayed
       correct. At RC -27% the paths A and B grow while k0 does not, and the
       OTAs, the Rs pole and the switches add 0.1 to 0.2 of a cycle of delay.
     - high
     - C2 raised to 1.55 pF (A = 0.55, B = 1.31, k0 = 0.76).
     - Bench ``dc`` at every corner (both swings printed), row ``model_sndr``
       at every corner and the recorded model sweep of RC from 0.7 to 1.4.
   * - R11
     - The trim testbench bisected each switching point within +-12.8 mV in
       0.2 mV steps, so a comparator 12.6 mV or more off, or one that never
       flipped, printed 12.7 mV. That was the worst recorded at tt and ss_cold,
       so the real worst offset was unknown.
     - high
     - The search window covers half an LSB (62.5 mV) either side of each
       threshold, and a comparator that never flips in it reads 1000 mV. The
       resolution is 1 mV, four decisions over +-8 mV after one settling
       cycle.
     - Unit tests in ``tests/test_trim.py`` (a 30 mV residue reads 30 mV, a
       dead comparator reads 1000); row ``comparator_offset`` measured again.
   * - R12
     - The trim testbench replaced the TEST series and tie switches by
       resistors toggled with alter and gave each comparator a private input
       source, where the chip has one shared node behind real transmission
       gates and one tie for seven latches' kickback.
     - medium
     - The testbench drives the real ``quantizer`` cell, with TEST, HALF and
       the trim pins through source impedances and the shared input through Rs.
     - Row ``comparator_offset`` (bench ``trim``) at tt, ss_cold and ff_hot.
   * - R13
     - At ss_hot the dc window (6.1 to 9.3 us) opened before the DAC current
       had settled (about 8.5 us), so the 0.67% figure was start-up residue.
     - medium
     - The bias error amplifier has twice the tail current with source
       degeneration, the VBP boost lets go at 90% of the unit current, VBN is
       fed from the VBO diode with a follower of its own, and VBPE has its own
       boost. Every DAC unit current is within 1% 1.7 us after the supply
       reaches 90% at ss_hot, the slowest corner. The dc testbench now starts
       from the operating point, so its bias is settled by construction, and
       power-up is judged by the startup testbench.
     - Project row ``dac_bias_settle`` (bench ``startup``, 2 us at every
       corner); rows ``dc_typical`` and ``dc_corners``, whose window opens 40
       cycles after the first clock edge (README section 2).
   * - R14
     - The loop-gain crossover in ota1.sp, ota2.sp and bias.sp interpolated
       the phase without unwrapping, so a loop at -1 degree could print about
       +179 degrees. The code was copied three times and had no test.
     - medium
     - One post-processor (``benches/loopgain.py``) for the three testbenches
       unwraps the phase from the lowest frequency, takes the last fall of the
       gain through one and prints -999 when there is none.
     - ``tests/test_loopgain.py`` (synthetic loops of 45, 0 and -20 degrees,
       the wrap, no crossing); rows ``ota1_pm``, ``ota2_pm`` and ``bias_pm``.
   * - R15
     - OTA2 was loaded by a 0.2 pF estimate in place of the quantizer in the
       ota2 and startup testbenches, and the isolation testbench drove the Rs
       node with ideal 41 uA sources.
     - low
     - The real quantizer (TEST low, fixed codes) loads OTA2 in both
       testbenches, and seven real ELD units from the bias block push the Rs
       nodes in the isolation testbench. The real units exposed R18.
     - Rows ``ota2_pm``, ``ota2_cm_pm``, ``ota2_cmfb_startup`` and
       ``test_isolation``.
   * - R16
     - OTA1 had 54.0 degrees of phase margin at ff_cold on the schematic, and
       drawing adds capacitance around the Miller network.
     - medium
     - OTA1 was resized (narrower driver at 200 uA, smaller input pair, 70 uA
       tail, longer loads). The schematic has at least 62.1 degrees and
       104 MHz at every corner. Drawn and extracted, the worst is 54.4
       degrees (ff_cold) and 86.6 MHz (ss_hot).
     - Rows ``ota1_ugbw``, ``ota1_pm`` and ``ota1_cm_pm`` on the extracted
       first integrator, and ``ota1_pm`` in ``signoff/integrator1.toml``.
   * - R17
     - A clean-clone CI took 30.5 minutes on 8 cores and 211 CPU-minutes,
       about 110 minutes on 2 cores, before the model, agreement and layout
       runs. qswitch spent 6.6 minutes a run on an 81-point DC sweep.
     - medium
     - Three attempts (README section 4). qswitch takes its on-resistance from
       a slow ramp, the trim search reads 1 mV with four decisions and leaves
       the untrimmed search to ``make offsets``, and the dc testbench starts
       from the operating point. Cheaper solver settings moved trim switching
       points or startup currents and were dropped. A clean-clone CI took
       27.0 minutes and 207 CPU minutes at best and 33.9 and 255 in a later
       run on a slower host, against 25 and 150, and a trim run 42 to 93 s
       against 30 s, so the budget stays open.
     - CPU time of every bench and the CI wall time, recorded in the README
       with the run that made them.
   * - R18
     - Found with R15 and the crossed corners. A railed Rs node resting just
       under VDD leaves both gate-lift devices of the open series PMOS off, so
       its gate floated at ss_cold (1.60 mV across the tie), and at ff, 1.62 V
       and 125 C the subthreshold current of the PMOS with its gate on VDD put
       0.64 mV of DC across the tie.
     - medium
     - A weak keeper holds each lifted gate at VDD in TEST, and each series
       switch is split into two halves of twice the width with the middle
       tied to VCM in TEST. The delay from the Rs node to the comparator
       input rose to 344 ps at ss_cold.
     - Row ``test_isolation`` at every corner; the crossed-corner run.
   * - R19
     - Found while the trim testbench was rebuilt. The first decision after
       the shared input steps by 758 mV is off by 1.75 mV, and a 50 mV step
       moves the switching point by 0.23 mV. A trial search that kept the
       first decision after each 125 mV step (tt, 1.98 V, 125 C) found it
       wrong with the input about 3 mV past the switching point. The slow
       node was not isolated.
     - low
     - None in the comparator yet. In the loop the quantizer input moves by
       a few LSBs (125 mV each) a cycle, so this error reaches about 3 mV,
       more than the 2.3 mV left spare in the 12 mV offset budget. It enters
       the loop where the quantization error does and is shaped with it. The
       trim testbench measures the static switching point after one settling
       cycle, which is what the offset row defines.
     - Row ``comparator_offset`` (static). The model takes each comparator's
       decision delay and offset after trim, and row ``model_agreement``
       compares it with the transistors, which carry this memory (0.15% of
       full scale at worst).
   * - R20
     - The controller had only run against the model's quantizer, where a
       TEST decision is exact. The transistor trim testbench searched codes
       in Python with ideal sources behind Rs and no ELD units, so the chain
       of controller, TRIM pins, trim DACs, latches and CMP back to the
       controller had never run on transistors.
     - high
     - The ``endtoend`` testbench runs ``modulator_digital`` in Icarus
       through ngspice's d_cosim with the whole transistor modulator. CLK,
       TEST and reset have real edges and source impedances, and the bridges
       have 150 to 300 ps of delay. A host in the testbench reads the frame
       on SOUT after DONE and drives the codes back on the trim pins, then
       TEST falls and a 128-cycle window converts +1/4 of full scale.
     - Rows ``endtoend_frame``, ``endtoend_codes`` and ``endtoend_dc`` at tt
       with mismatch seed 1; ``make endtoend`` at ss_cold and ff_hot with
       seeds 1 and 2.
   * - R21
     - The DAC1 stacks are common-centroid in geometry only. In a saturated
       series stack the drain-side device dominates, and the dominant devices
       sit in index order, so a linear gradient is only about 80% cancelled.
     - medium
     - Open. Each stack level is to be common-centroid on its own when the
       first integrator is redrawn around its capacitor bank.
     - Open: a gradient run of the extracted DAC1 array, with the redrawn
       integrator.
   * - R22
     - The model took C1 from the schematic line, but the extracted
       integrator carries 174 to 180 fF from each output to the opposite
       virtual ground beside the MIMs, about +4.3% of C1.
     - medium
     - C1 and C2 are measured by an AC run on the whole integrator of the
       netlist that the testbench simulates, with the virtual grounds held.
       At tt the extracted C1 is 4.275 pF against 4.104 pF drawn.
     - Unit test on a small netlist with a known parasitic; the model
       parameters of every ``model`` and ``agree`` run.
   * - R23
     - OTA1's stability rows are judged with its outputs near VCM. In
       conversion it swings 0.30 to 0.35 V a side, which moves its driver
       current and second pole; a hand estimate gives about 51 degrees at the
       swing extreme.
     - medium
     - Open. The amplifier testbench is to judge the loop gains at rest and
       at both swing extremes, with the circuit margins work.
     - Open: ``ota1_pm``, ``ota1_ugbw`` and ``ota1_cm_pm`` at three output
       levels.
   * - R24
     - The controller's constraints gave DOUT an arrival of 1.0 ns after the
       falling edge, where the macro's DAC driver takes 1.61 ns at tt and
       more at ss.
     - medium
     - The input delay is the slowest switch line's delay from the falling
       edge at the CLK pin (2.71 ns at ss_hot) plus 0.93 ns for up to 300 um
       of met2 route, 3.7 ns in all. The fastest edge (0.47 ns at ff_hot)
       sets the minimum. The routed controller keeps 4.056 ns of setup
       slack and 0.159 ns of hold slack.
     - Rows ``flow_setup_slack`` and ``flow_hold_slack`` with the new delay.
   * - R25
     - The model held the input over each of 64 steps a period, but the step
       that holds the DAC switching instant was split in two, so the held
       steps were unequal. That folded an image near 2 fs onto f with 97 dB
       of rejection, where the loop gives about 115 dB.
     - medium
     - The first integrator integrates the input in closed form over each
       step, whatever its length.
     - Unit test of the loop against an ODE solution on a 2 fs - f tone;
       ``make alias``, where the 2 fs - f image of a 112 kHz tone lies under
       the floor of a 131072-cycle record (more than 118 dB).
   * - R26
     - The model sampled at the CLK pin and its DAC delay was measured from
       the pin through the clock buffer, while the comparators sample on the
       buffered clock, so the loop delay was counted long by the buffer.
     - medium
     - Both delays are read against the buffered clock (CLKI), which carries
       an estimate of the comparators' clock load. At tt the DAC delay fell
       from 1.646 ns to 1.463 ns and the decision delay from 1.13 ns to
       0.87 ns. The driver testbench runs two cycles of input, because at
       ff_cold the retiming flop could start high and leave each switch
       line one edge, and it fails when a line lacks either edge.
     - Model parameters; ``make codes``, the code histogram of the model
       against the transistors at ff_cold and -1/4 of full scale.
   * - R27
     - The trim testbench's libngspice session ran without the compatibility
       mode of signoff's decks, so a seed drew other mismatch there than in
       every other testbench.
     - medium
     - The session sets the same compatibility mode before it reads the
       netlist. The worst offset after trim moved from 6.5 mV to 7.5 mV
       (ss_cold, 125 C, 1.62 V, seed 3), and the untrimmed sigma of
       ``make offsets`` from 7.5 mV to 8.5 mV.
     - Row ``comparator_offset`` and ``make offsets`` on the corrected
       session.
   * - R28
     - Without mismatch, changing only the operating-point path of the
       model's DAC testbench moved unit 3 of each DAC by 0.12 to 0.19% and
       the model's SNDR by 1.2 dB.
     - medium
     - The DAC and amplifier testbenches solve their operating point once
       and start every later point from it through ``.nodeset`` lines, so no
       point goes through failed gmin stepping. The DAC table is solved a
       second time from an operating point found by source stepping, and the
       run fails when any unit current differs between the two paths by more
       than 0.01%. DAC2 has ammeters of its own, apart from the current that
       OTA1 drives through R2.
     - The two-path check in every ``model`` and ``agree`` run; rows
       ``dac1_unit_sigma`` and ``model_sndr``.
   * - R34
     - The model agreed with the transistors only on the DC transfer. A
       2048-cycle transistor run on a -3 dBFS sine at ss_cold gave about
       2 dB less SNDR than the model with its noise off, with a second
       harmonic near -76 dBc where the model has about -98 dBc.
     - high
     - Open. The even-order mechanism is to be found on transistors and
       fixed with the circuit margins work. ``make longsine`` records both
       views.
     - Open: ``make longsine`` at tt and ss_cold, SNDR within 1.5 dB and
       second and third harmonics within 6 dB of the model.
   * - R35
     - The datasheet and README gave the trim range and step of ff for every
       corner, no clock duty cycle, and a decision time without its condition.
     - low
     - Text narrowed; 50% duty stated.
     - None; documents only.
