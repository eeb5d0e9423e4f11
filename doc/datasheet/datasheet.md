# Second-order continuous-time sigma-delta modulator, SKY130

## 1. Description

The modulator converts a differential input of +-1 V full scale over a 625 kHz
band at a 40 MHz clock (oversampling ratio 32) into a 3-bit thermometer code.
It is an analog macro for a general-purpose microcontroller on SKY130 and runs
from 1.62 V to 1.98 V and from -40 C to 125 C. Two active-RC integrators in a
feedback loop filter the input, so aliases around multiples of the clock are
rejected without a filter ahead of the macro. A decimation filter and an input
buffer are not part of this macro.

Each integrator uses a fully differential two-stage Miller OTA with
continuous-time common-mode feedback. The seven comparators of the flash
quantizer each have a degenerated preamplifier near 0 dB gain and a
regeneration latch whose offset is trimmed by two transistors beside the latch
input pair. Their gate voltages come from a 4-bit res_high_po R-2R ladder per
comparator, over an input-referred range that is widest at the ff corner and
narrower at tt and ss. The thermometer code is retimed on the falling clock
edge, half a cycle after the decision, and drives three NRZ current-steering
DACs: DAC1 into the first integrator, DAC2 into the second and an
excess-loop-delay DAC into the quantizer input. A bias block
forces VREFP - VREFN across a res_high_po resistor and mirrors that current
into every DAC, so full scale tracks the input resistors.

The test controller (`modulator_digital`, synthesisable SystemVerilog) finds
the seven trim codes while TEST is high and shifts them out on a serial pin.

```
          Rin           C1                    R2           C2                 Rs
 INP/INN --/\/--+--||--+           +--/\/--+--||--+          +--/\/--+----> quantizer
                |      |           |       |      |          |       |      (ladder, TEST switches,
             [ota1 + CMFB]---out1--+    [ota2 + CMFB]---out2--+       |       7 comparators, 7 trim DACs)
                |                          |                         |            |
           7 x dac1_unit              7 x dac2_unit             7 x eld_unit    CMP<6:0>
                ^                          ^                         ^            |
                +--------------------------+-------------------------+---- dac_driver (falling edge) --> DOUT<6:0>
  VREFP/VREFN --> bias (start-up, res_high_po) --> DAC and OTA currents;   ladder midpoint --> VCM
  CLK --> clock_buffer;   TEST, HALF, TRIM<27:0> <-- modulator_digital (controller, trim mux, encoder)
```

## 2. Pins

The analog macro `modulator` has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| VREFP, VREFN | input | reference, 1.4 V and 0.4 V; VREFP - VREFN sets full scale |
| INP, INN | input | differential input, common mode at VCM |
| CLK | input | 40 MHz clock at 50% duty; the quantizer decides on the rising edge and the DACs switch on the falling edge, so the high time sets the loop delay |
| TEST | input | high: TEST series switches open, comparator inputs tied to VCM, DAC code held at +1/7 |
| HALF | input | adds half a trim step, during the search only |
| TRIM<27:0> | input | trim code of comparator k on TRIM<4k+3:4k>; code 0 gives the most negative correction and code 15 the most positive, in equal steps that are largest at ff and smallest at ss |
| CMP<6:0> | output | comparator outputs, thermometer, CMP0 at the lowest threshold |
| DOUT<6:0> | output | thermometer code retimed on the falling edge, which drives the DACs |
| VCM | output | ladder midpoint, 0.9 V, the common mode of input, integrators and comparators |

The test controller `modulator_digital` has the pins below. Its clock is CLK.

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | modulator clock |
| rst_n | input | 1 | asynchronous reset, active low |
| test | input | 1 | starts the trim search; synchronised by two flip-flops |
| trim_pins | input | 28 | trim codes applied while test is low |
| cmp | input | 7 | CMP<6:0> of the macro |
| dout | input | 7 | DOUT<6:0> of the macro |
| trim | output | 28 | to TRIM<27:0>: the search codes, the codes found, or trim_pins |
| half | output | 1 | to HALF, high during the search |
| code | output | 3 | number of ones in dout, registered on the rising edge |
| sout | output | 1 | serial frame of the codes and flags |
| flag | output | 1 | some comparator never flipped |
| done | output | 1 | search finished and shifted out |

## 3. Operating conditions

The figures of this datasheet hold under the conditions below.

| Item | Value |
|---|---|
| supply VDD | 1.62 V to 1.98 V, 1.8 V typical |
| temperature | -40 C to 125 C, 27 C typical |
| reference | VREFP = 1.4 V, VREFN = 0.4 V, from a source of 10 Ohm and 100 pF |
| input | +-1 V differential full scale (VREFP - VREFN), common mode 0.9 V, driven through 100 Ohm a side |
| clock | 40 MHz, 50% duty cycle, 200 ps edges |
| signal band | 625 kHz |

The five sign-off corners are listed below.

| Corner | Process | VDD | Temperature | res_high_po and MIM |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 125 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.98 V | 125 C | low |

## 4. Trim

With TEST high the quantizer opens its series switches between the Rs nodes
and the comparators' signal inputs, and between the ladder taps and their
reference inputs, then ties both input pairs of every comparator to VCM. The
DAC drivers hold the code at +1/7, so the integrators run to their rails
without disturbing the tied inputs. The controller then runs the sequence
below, counted in clock cycles.

| Step | Cycles | Action |
|---|---|---|
| synchronise | 3 | test passes two flip-flops; trim is set to 0 and half rises |
| settle | 32 | tied inputs and trim DACs settle |
| search | 64 | sixteen steps of four cycles: code change, settling decision, decision, read |
| shift | 36 | start bit, then 35 data bits on sout |
| total | 136 | test high to done (3.4 us) |

All seven codes step together from 0. A comparator's code freezes at its first
decision of 1. One already at 1 with code 0 (offset below the range) keeps
code 0 and one still at 0 with code 15 (above the range) keeps code 15, and
both set their flag bit and flag. With half high during the search the code
kept is the nearest one, so the residue is within half a step once half
falls. The frame on sout idles low, starts with a 1, and then carries
comparator 0 to 6, each as its 4-bit code MSB first followed by its flag bit,
one bit a clock. done rises on the clock after the last bit and stays high
while test is high, and the codes found drive trim. With test low, trim
follows trim_pins one clock later. The loop then recovers from the railed
integrators within 14 cycles in the model (section 10), against 128.

The whole sequence runs on transistors in the `endtoend` testbench. The
controller runs in Icarus inside ngspice (d_cosim) with the whole transistor
modulator, the extracted first integrator and seven ELD units pushing the Rs
nodes while TEST is high. A host in the testbench reads the frame on sout
after done and drives the codes back on trim_pins, as firmware would, then
TEST falls and the modulator converts +1/4 of full scale for 128 cycles. The
testbench finds each comparator's first flip from the analog CMP outputs at
the read cycles of the search, independently of the controller. The table
below gives the runs of `make endtoend` of 2026-12-21 at commit 74362da
(schematic blocks with the extracted first integrator, fixed mismatch
seeds). The tt row is judged in CI (section 13).

| Corner | Seed | Frame errors | Code errors | Flags | DC error at +1/4 | CPU |
|---|---|---|---|---|---|---|
| ss_cold | 1 | 0 | 0 | 0 | 0.89% | 1006 s |
| ss_cold | 2 | 0 | 0 | 0 | 0.22% | 986 s |
| ff_hot | 1 | 0 | 0 | 0 | 0.00% | 880 s |
| ff_hot | 2 | 0 | 0 | 0 | 0.67% | 885 s |

## 5. Performance

Every figure below comes from the `signoff run` of the clean-clone `.ci/run`
of 2026-12-21 at commit 055ea08, at the five corners of section 3, unless a
row names another run. Each is the worst over those corners, and the corner
is named. The view column says what was simulated. Extracted means the first
integrator's layout extracted for capacitance with every other block as its
schematic (SPICE with junction areas and estimated wire loads). Model means
the real-number model with parameters from block simulations of that same
netlist at the same corner and seed.

| Row | Figure | Limit | Worst (where) | View |
|---|---|---|---|---|
| dc_typical | mean code error over 128 cycles at +-1/4 of full scale, tt | 1% of FS | 0.00% (tt) | extracted |
| dc_corners | the same at every corner | 2% of FS | 0.67% (ss_cold, +1/4) | extracted |
| power | supply and reference power, tt, 1.8 V, 40 MHz | 8 mW | 3.06 mW (tt) | extracted |
| ota1_ugbw | OTA1 unity-gain frequency in its integrator | 80 MHz min | 86.6 MHz (ss_hot) | extracted |
| ota1_pm | OTA1 phase margin | 50 deg min | 54.4 deg (ff_cold) | extracted |
| ota1_cm_pm | OTA1 CMFB phase margin | 45 deg min | 47.6 deg (ff_hot) | extracted |
| ota2_pm | OTA2 phase margin, loaded by the quantizer | 50 deg min | 69.2 deg (ff_hot) | extracted |
| ota2_cm_pm | OTA2 CMFB phase margin | 45 deg min | 64.4 deg (ff_hot) | extracted |
| bias_pm | bias loop phase margin | 45 deg min | 48.8 deg (ff_hot) | schematic |
| bias_startup | DAC reference current within 1%, from 90% of supply | 10 us | 1.94 us (ss_hot) | extracted |
| bias_level | voltage across the bias resistor over VREFP - VREFN | 0.98 to 1.02 | 0.99998 to 1.00000 | extracted |
| ota1_cmfb_startup | first integrator CM error after power-up | 20 mV | 17.8 mV (ss_cold) | extracted |
| ota2_cmfb_startup | second integrator CM error after power-up | 20 mV | 10.8 mV (ss_cold) | extracted |
| comparator_offset | offset after trim, 8 seeds, tt, ss_cold, ff_hot, 1.62 V and 1.98 V, -40 C and 125 C | 12 mV | 7.5 mV (ss_cold, 125 C, 1.62 V) | schematic |
| comparator_offset_stretch | the same, stretch | 8 mV | 7.5 mV | schematic |
| dac1_unit_sigma | DAC1 unit current sigma, 50 seeds, tt | 0.15% | 0.069% | schematic |
| model_sndr | peak SNDR over 625 kHz, 2 seeds a corner | 64 dB min | 68.5 dB (ss_cold, seed 1) | model |
| model_dr_stretch | dynamic range over 625 kHz, stretch | 72 dB min | 74.1 dB (tt, seed 1) | model |
| model_agreement | model against transistors, DC inputs of -1/2 and +1/2 of FS | 1% of FS | 0.15% (ss_cold, ss_hot) | model and extracted |
| logic_bench | failures of the controller's self-checking testbench | 0 | 0 | RTL, Icarus |
| logic_bench_checks | items compared by that testbench | 20 min | 323 | RTL, Icarus |
| logic_reset | output bits X or Z after reset | 0 | 0 | RTL, Icarus |
| logic_reset_outputs | output bits examined | 10 min | 35 | RTL, Icarus |
| flow_violations | detailed-route violations, sky130hd | 0 | 0 | routed layout |
| flow_setup_slack | worst setup slack, ss_100C_1v60 and ff_n40C_1v95, 5% derate, DOUT arriving 3.7 ns after the falling edge | 0 ns min | 4.056 ns (slow) | routed layout |
| flow_hold_slack | worst hold slack, the same | 0 ns min | 0.159 ns (fast) | routed layout |

The project adds six rows of its own, met in the same run. With the
controller in the loop (section 4) the frame on sout matches the codes on
TRIM at DONE, every code is the first flip of its comparator, and the
conversion after TEST falls is 0.22% of full scale from +1/4 (tt, mismatch
seed 1). The quantizer in
TEST with both integrators railed leaves at most 0.43 mV (ss_cold) across any
tied comparator input pair, against 1 mV. The TEST series switches stay at or
under 759 Ohm (ss_cold) against 1 kOhm. Every DAC unit current is within 1%
1.94 us after the supply reaches 90% (ss_hot), against 2 us.

The model's figures at each corner follow, with both seeds. The swings are
the largest excursion of one side of each integrator from VCM at the
amplitude of the peak, read at the clock edges. The agreement columns give
the triangular-weighted mean codes of the transistors and the model.

| Corner | Peak SNDR | Peak at | DR | OTA1 swing | OTA2 swing | Transistors at -1/2, +1/2 | Model at -1/2, +1/2 | Agreement |
|---|---|---|---|---|---|---|---|---|
| tt | 69.6, 73.2 dB | -3, -1 dBFS | 74.1, 75.4 dB | 0.30, 0.36 V | 0.34, 0.41 V | -0.50062, +0.50185 | -0.50082, +0.50082 | 0.10% |
| ss_cold | 68.5, 68.8 dB | -1, -1 dBFS | 76.3, 76.1 dB | 0.34, 0.35 V | 0.38, 0.39 V | -0.50817, +0.51058 | -0.50907, +0.50907 | 0.15% |
| ss_hot | 68.5, 68.8 dB | -1, -1 dBFS | 74.2, 76.2 dB | 0.35, 0.35 V | 0.38, 0.39 V | -0.50048, +0.50268 | -0.50117, +0.50117 | 0.15% |
| ff_cold | 73.0, 72.5 dB | -3, -3 dBFS | 77.6, 77.2 dB | 0.34, 0.33 V | 0.46, 0.42 V | -0.49979, +0.49986 | -0.49918, +0.49897 | 0.09% |
| ff_hot | 72.8, 73.3 dB | -3, -1 dBFS | 75.2, 75.9 dB | 0.32, 0.39 V | 0.39, 0.50 V | -0.49650, +0.49753 | -0.49664, +0.49664 | 0.09% |

The plot below gives the error of the mean code against the ideal transfer,
in percent of full scale, for the transistor points of the same CI run (dc
testbench at +-1/4, agree testbench at +-1/2) and for the model. The line is
the model on the parameters of `make model` (tt, section 10). The transistors
are up to 1.06% off the ideal transfer at +1/2 (ss_cold), because the DAC
currents and Rin do not track exactly over the corners, and the model
follows them within 0.15% since it takes both from the same block
simulations.

![DC transfer, model against transistors](dc_transfer.png)

Each planted fault fails its row in the same run. A middle DAC1 unit with its
source drawn 28 um wide in place of 31 um (schematic and layout alike) gives
48.8 to 51.3 dB of peak SNDR over the ten model runs, against 64 dB. OTA1
without its Miller capacitors gives -3.5 to -0.8 deg of phase margin in the
drawn integrator's configuration (tt, ss_cold, ff_hot). A
controller that steps its codes down gives 87 failures. A layout patch that
opens a DAC1 unit fails LVS in the drawn integrator's configuration.

## 6. Comparator offsets before and after trim

The offsets before trim are measured outside CI by `make offsets`: the trim
testbench with its untrimmed search added, on the real quantizer cell
(schematic) with eight fixed mismatch seeds at tt, ss_cold and ff_hot, at
1.62 V and -40 C, with codes found at 27 C and 1.8 V. Its run of 2026-12-21
at commit 16817bd runs the trim session in the compatibility mode of
signoff's decks, so each seed draws the same mismatch as in every other
testbench. The untrimmed sigma over 168 comparators is 8.5 mV. The worst
untrimmed offset is 21.5 mV, no comparator was flagged, and after trim the
same runs leave at most 5.5 mV. The table gives each comparator's figures
over the 24 runs. A second run of 2026-12-21 at commit 9e337cb, whose trim
testbench and cells are those of 16817bd, gave the same table to 0.01 mV in
1228 CPU seconds (2.8 minutes on 8 cores), and `offsets.png` plots its every
run.

| Comparator | Threshold | Untrimmed mean | Untrimmed sigma | Worst after trim |
|---|---|---|---|---|
| 0 | -375 mV | 0.42 mV | 8.66 mV | 5.5 mV |
| 1 | -250 mV | 6.27 mV | 7.99 mV | 3.5 mV |
| 2 | -125 mV | -2.15 mV | 6.00 mV | 3.5 mV |
| 3 | 0 mV | -2.22 mV | 5.19 mV | 4.5 mV |
| 4 | +125 mV | -0.84 mV | 6.52 mV | 3.5 mV |
| 5 | +250 mV | 3.36 mV | 9.51 mV | 3.5 mV |
| 6 | +375 mV | 0.89 mV | 11.22 mV | 4.5 mV |

![Offsets before and after trim](offsets.png)

The offsets after trim at every supply and temperature are the row
comparator_offset in section 5. A switching point is read to 1 mV, the
midpoint of the last bisection step.

## 7. Power by block

`make power` runs the whole modulator at tt, 1.8 V and 40 MHz with a DC input
of +1/4 of full scale, with each block's supply pin on its own ammeter, and
averages power from cycle 20 to cycle 40 after the first clock edge. Its run
of 2026-12-20 at commit b34e2a5 (extracted first integrator, every other
block schematic) gives the table below. The total agrees with the power row
of section 5 (3.06 mW).

| Block | Power |
|---|---|
| integrator1 (OTA1 with its CMFB, seven DAC1 units) | 0.998 mW |
| quantizer (seven comparators, trims, ladder bias) | 0.768 mW |
| integrator2 (OTA2 with its CMFB) | 0.560 mW |
| reference pins (ladder, bias resistor and trim R-2R ladders) | 0.320 mW |
| bias | 0.279 mW |
| ELD DAC | 0.074 mW |
| DAC2 | 0.034 mW |
| clock buffer | 0.025 mW |
| DAC driver | 0.008 mW |
| total | 3.067 mW |

The test controller is synthesised logic outside the macro, and its power
was not simulated.

## 8. Area

Only the first integrator (Rin, C1, OTA1 and the seven DAC1 units) and the
test controller are drawn. The first integrator is drawn by
`layout/integrator1.py` and measures 333.9 um by 419.4 um (0.140 mm2). The
controller, placed and routed by the stock OpenROAD flow on sky130hd in the
flow's run of the CI run of section 5, has 6,556 um2 of cells filling 45% of
a core of 121.4 um by 119.7 um, in a die of 129.8 um by 129.8 um. The other blocks have no layout, so their area is not
given.

![Drawn first integrator](integrator1_layout.png)

![Routed test controller](controller_layout.png)

## 9. Real-number model

The model (`model/`, one SystemVerilog module a block, Icarus Verilog) follows
the loop's equations. Each integrator is its RC with the OTA's DC gain,
one-pole gain-bandwidth product and output swing limit. Each DAC is seven unit
currents, NRZ, switched half a cycle after the sampling edge plus the driver's
delay. The Rs node is a one-pole section with its capacitance, the TEST series
switch a one-pole lag with its delay, and the quantizer seven comparators with
the offsets left after trim and their decision delay. The loop is integrated
in fixed steps of 1/64 of a clock period, each block by the exact exponential
of its own equations over the step. The input is integrated in closed form
over each step, so the step that holds the DAC switching instant, which is
split there, treats the input exactly as the others do, and no image near a
multiple of the clock folds into the band through the model itself. The
model's time starts at the rising edge of the buffered clock, where the
comparators sample, and its thresholds follow the full scale of the
parameter set.

Every run of the `model` testbench first simulates the blocks at its own
corner and seed, through the same netlists as every other testbench, and
takes all parameters from those simulations. Nothing is cached between runs.
The table lists each parameter with the simulation that sets it.

| Parameter | Block simulation |
|---|---|
| DAC1, DAC2 and ELD unit currents | operating points of the bias block, both integrators and the DAC units, one unit turned at a time, with the seed's mismatch, each started from an operating point solved by gmin stepping, then again from one solved by source stepping; the run fails when any unit differs between the two paths by more than 0.01% |
| Rin | the same operating points, with a step at the input |
| R2, Rs | the kit's devices at the corner, at DC |
| C1, C2 | AC analysis at 1 MHz of each whole integrator of the simulated netlist (the extracted first integrator, with its plate-to-plate capacitance), virtual grounds held at VCM |
| OTA DC gain and gain-bandwidth | AC analysis of the loop filter (first integrator driving the second, Rs, the quantizer and the ELD units) with a DC feedback resistor across each capacitor, at 10 Hz and 1 MHz |
| OTA output swing | operating points with both virtual grounds driven 20 mV apart, each way |
| Rs node capacitance, series switch delay | the same AC analysis at 100 MHz, OTA2 driving Rs into the quantizer with its clock low |
| comparator offsets after trim | codes found as the controller finds them at 27 C and 1.8 V, then switching points at the run's supply and temperature, to 4 mV |
| decision delay | the same transient, rising edge of the buffered clock (CLKI) to a comparator output |
| DAC driver delay | transient of the clock buffer and DAC driver over two cycles of input, rising edge of CLKI plus half a period to the later edge of every switch line, with an estimate of the comparators' load on CLKI and of the units' load on each line |
| input noise | `.noise` of the same loop filter at the first integrator's output, integrated from 1 kHz to 625 kHz |

ngspice's devices are silent in transient, so the thermal and flicker noise
of Rin, OTA1 and the DAC1 units enters the model as a white, seeded source at
the input whose density is the `.noise` result integrated over the band. The
noise figures of the model are therefore an estimate from `.noise`.

The model is then run on coherent sines of -60, -6, -3, -1 and +1 dBFS at
112 kHz, 8192 cycles each after 256 cycles of settling, and the spectrum of
each record is taken with a Hann window. Peak SNDR is the best of these, and
the +1 dBFS run must fall at least 3 dB below the peak, so the peak is not
clipped at the edge of the sweep. Dynamic range is the SNDR at -60 dBFS plus
60 dB, the input level where SNDR would reach 0 dB with a slope of 1 dB/dB.

## 10. Recorded model runs

`make model` simulates the blocks at tt without mismatch (the `model`
testbench run by `signoff sim` with no seed), then runs the model on the
parameters it found. Its run of 2026-12-21 at commit 78d0a3c found the
values below, with the extracted first integrator.

| Parameter | Value at tt |
|---|---|
| Rin, R2 | 20.25 kOhm a side |
| C1, C2 | 4.275 pF, 1.516 pF a side |
| Rs and the capacitance at its node | 4.018 kOhm, 1.08 pF |
| DAC1, DAC2, ELD unit currents | 3.519 uA, 2.610 uA, 5.896 uA |
| OTA1 DC gain, gain-bandwidth, swing a side | 1127, 138 MHz, 0.85 V |
| OTA2 DC gain, gain-bandwidth, swing a side | 1051, 105 MHz, 0.87 V |
| decision delay, switch delay, DAC driver delay | 0.87 ns, 90 ps, 1.46 ns |
| input noise, integrated over the band | 68 nV/sqrt(Hz) equivalent white |

C1 is 4.2% above the 4.104 pF of its MIMs, because the drawn integrator
carries about 180 fF from each output to the opposite virtual ground beside
them. The capacitance at the Rs node is about five times the 0.2 pF that the
plan assumed, because the TEST series switches and the seven comparator
input pairs load it. The Rs pole is therefore near 4.4 ns in place of
0.8 ns, and the model carries it at every corner.

The same run gives the figures below. A sweep point that misses 64 dB is a
failure and is listed as such.

| Run | Result | Limit | Met |
|---|---|---|---|
| peak SNDR against amplitude | 73.5 dB at -1 dBFS | 64 dB | yes |
| dynamic range, from -60 dBFS | 74.6 dB | 72 dB (stretch) | yes |
| SNDR at 0.7, 0.8, 0.9, 1.0 of nominal RC | 67.5, 74.0, 73.9, 73.5 dB | 64 dB | yes |
| SNDR at 1.1, 1.2, 1.3, 1.4 of nominal RC | 72.6, 71.9, 69.3, 68.1 dB | 64 dB | yes |
| recovery after 200 cycles of TEST with both integrators railed | 14 cycles | 128 cycles | yes |
| recovery from a +1 dBFS burst of 512 cycles, back to -6 dBFS | 12 cycles | 128 cycles | yes |

RC is scaled by scaling C1 and C2 together, with every other parameter at tt.
The corners reach 0.73 of nominal (ff_cold) and 1.33 (ss_hot). The model of
commit b34e2a5 gave 62.1 dB at 0.7 of nominal RC. It counted the loop delay
from the CLK pin and held the input unequally over the split step, and with
both fixed the loop keeps 67.5 dB there. The loop has recovered at the first
cycle after which both integrator outputs stay within 1.25 times the largest
value they reach in the same run without the event.

![SNDR against input amplitude](sndr_amplitude.png)

![Output spectrum at -1 dBFS](spectrum.png)

![Peak SNDR against RC](sndr_rc.png)

`make codes` of 2026-12-21 at commit 78d0a3c compares the codes of the
model with those of the transistors at ff_cold and -1/4 of full scale, where
the loop is fastest. The table gives how often each code is used over the
128-cycle window. The transistors use six levels and the model four, and
their spreads (standard deviation of the code) are 0.264 and 0.223. The
number of levels moves between four and six when the DAC delay is moved by
0.1 to 0.5 ns, so the histogram is the better comparison.

| Ones | 0 | 1 | 2 | 3 | 4 | 5 | Mean code |
|---|---|---|---|---|---|---|---|
| transistors (dc testbench, extracted first integrator) | 1 | 10 | 47 | 49 | 18 | 3 | -0.2455 |
| model (noise off, same corner's parameters) | 0 | 7 | 51 | 53 | 17 | 0 | -0.2500 |

## 11. Alias rejection

The continuous-time loop filters the input before the quantizer samples it,
so a tone near a multiple of the clock is attenuated before it folds into
the band. `make alias` of 2026-12-21 at commit 78d0a3c measures it on the
model with its noise off and parameters without mismatch from the block
simulations at tt and at ss_hot, the corner with the lowest model SNDR
without mismatch. Each input is a coherent -6 dBFS tone. The rejection is
the level of the in-band tone at f that the input produces, below the level
that an input at f itself produces. Records are 32768 cycles, or 131072
where the image lay near the floor of the shorter record. A figure marked
">" is a bound, because the image still lay within 10 dB of the record's
floor. Without noise the model settles into a periodic pattern for such
small inputs at tt, so the images of the 112 kHz tone there show no in-band
content at all and give only a bound.

| Corner | f | fs - f | fs + f | 2 fs - f |
|---|---|---|---|---|
| tt | 112.3 kHz | more than 136 dB | more than 136 dB | more than 114 dB |
| tt | 625 kHz | 76.8 dB | 76.4 dB | more than 82 dB |
| ss_hot | 112.3 kHz | 107.7 dB | 108.6 dB | more than 124 dB |
| ss_hot | 625 kHz | 78.1 dB | 78.1 dB | 98.1 dB |

At the band edge an input at fs - 625 kHz is rejected by at least 76 dB,
and near 112 kHz by about 108 dB. These figures come from the model. The
model matches the transistors on the DC transfer, on the code histogram of
section 10 and on a long sine at tt (section 12).

## 12. Long sine, transistors against the model

`make longsine` runs the whole transistor modulator (schematic blocks with
the extracted first integrator, no mismatch, trim code 8 on every
comparator) on a -3 dBFS sine at 136.7 kHz for 2048 cycles after 40 of
settling, at tt and ss_cold, and the model on the parameters of the same
corners with its noise off. The transistor runs were made on the cells of
commit 16a953e and took about 100 CPU minutes each, and the model runs at
commit 78d0a3c. ngspice's devices are silent in transient, so neither view
carries thermal noise. The table gives SNDR over 625 kHz and the second and
third harmonics against the signal.

| Corner | View | SNDR | HD2 | HD3 |
|---|---|---|---|---|
| tt | transistors | 71.9 dB | -83.7 dBc | -87.0 dBc |
| tt | model | 70.6 dB | -86.1 dBc | -82.3 dBc |
| ss_cold | transistors | 64.4 dB | -74.0 dBc | -78.3 dBc |
| ss_cold | model | 66.5 dB | -88.5 dBc | -83.9 dBc |

At tt the two views agree within 1.3 dB of SNDR and 5 dB on both harmonics.
At ss_cold the transistors are 2.1 dB under the model, with a second
harmonic 14.5 dB higher. An even-order mechanism on transistors is missing
from the model there, which leaves the transistors 0.4 dB over the 64 dB
SNDR limit before mismatch and noise. The mechanism is not yet found, and
the gap stays open in `signoff/pending`.

![Long-sine spectra of the transistors and the model](longsine.png)

## 13. Verification and CI cost

The project's sign-off command `signoff` runs every testbench at every corner
that its rows name and judges each figure against the specification's limit.
`.ci/run` installs what the tests use, runs the unit tests of the
measurement scripts, and then `signoff run` on both configurations: the
modulator, and the drawn first integrator (DRC in the kit's KLayout deck and
Magic's full rules, LVS in netgen, extraction). The unit tests also check
that the drawn integrator's nsdm and psdm lie 0.125 um past every diffusion and
tap; neither DRC deck reports an implant edge drawn on a tap's own edge. Four planted faults, each a
patch applied to a copy of the project, must fail their rows.

The clean-clone `.ci/run` of 2026-12-21 at commit 055ea08 passed with an
empty HOME in 67.9 minutes of wall time on 8 cores and used 461 CPU minutes.
Both configurations end SIGNOFF PASS. The host was slower than on
2026-12-20 (a trim run took 80 to 113 s, against 44 to 80 s then). The
table gives the CPU time of each testbench in that run.

| Testbench | Runs | CPU a run | Total |
|---|---|---|---|
| trim | 96 | 80 to 113 s | 155.2 min |
| dc | 10 | 458 to 565 s | 86.6 min |
| agree | 5 | 794 to 957 s | 73.1 min |
| startup | 5 | 405 to 444 s | 35.1 min |
| model | 10 | 160 to 186 s | 29.0 min |
| endtoend | 1 | 841 s | 14.0 min |
| flow | 1 | 543 s | 9.1 min |
| qswitch, isolation, ota1, ota2, bias | 25 | 2 to 89 s | 20.4 min |
| dac_unit | 50 | 0.7 to 2.1 s | 1.4 min |
| controller, reset | 2 | 0.4 s | under 0.1 min |
| planted faults of the modulator | 11 | | 10.1 min of wall time |
| integrator1 configuration, with its two faults | 1 | about 82 s | 1.4 min |

This misses the 270 CPU minutes and 45 minutes on 8 cores set for this
stage, and on 2 cores the run would take about 230 minutes, over the
120-minute limit of a CI run. The README (section 4) records the attempts
made to cut it, and the budget stays open in `signoff/pending`.

The longer runs are kept out of CI and recorded in this datasheet and the
README: `make offsets` (section 6), `make power` (section 7), `make model`
(section 10), `make codes` (section 10), `make alias` (section 11),
`make longsine` (section 12), `make endtoend` (section 4), `make crossed`
and `make mismatch`.
