# antialias-ctsd-adc

A second-order continuous-time sigma-delta ADC modulator for a general-purpose
microcontroller on SKY130. It converts a 625 kHz band at a 40 MHz clock with a
3-bit flash quantizer and +-1 V of differential full scale, from 1.62 V to
1.98 V and from -40 C to 125 C. The continuous-time loop filters aliases
around multiples of the clock, so the input needs no anti-alias filter of its
own. Each comparator's offset is trimmed inside its regeneration latch by two
transistors whose gates step under a 4-bit code, across an input-referred
range that is widest at the ff corner and narrower at tt and ss.

The circuit is hand-written SPICE on the kit's 1.8 V MOS, cap_mim_m3_1 and
res_high_po, one block a file in `cells/`. Every block is transistors. The
first integrator with its seven DAC1 units is drawn by a klayout.db script in
`layout/`, passes DRC and LVS, and is simulated as its extracted netlist in
every testbench that holds it. A real-number SystemVerilog model of the loop
takes its parameters from block simulations at each corner and seed, and
judges SNDR and dynamic range. The test controller `modulator_digital` finds
the trim codes while TEST is high and goes through the stock OpenROAD flow on
sky130hd. The datasheet is `doc/datasheet/datasheet.md`.

## 1. Block diagram

```
          Rin           C1                    R2           C2                 Rs
 INP/INN --/\/--+--||--+           +--/\/--+--||--+          +--/\/--+----> quantizer
                |      |           |       |      |          |       |      (ladder, TEST switches,
             [ota1 + CMFB]---out1--+    [ota2 + CMFB]---out2--+       |       7 comparators, 7 trim DACs)
                |                          |                         |            |
           7 x dac1_unit              7 x dac2_unit             7 x eld_unit    CMP<6:0>
           (drawn with Rin, C1, ota1)
                ^                          ^                         ^            |
                +--------------------------+-------------------------+---- dac_driver (falling edge) --> DOUT<6:0>
  VREFP/VREFN --> bias (Rb of res_high_po, start-up) --> DAC gate lines, 10 uA to each OTA and the quantizer
  CLK --> clock_buffer;   ladder midpoint --> VCM;   TEST, HALF, TRIM<27:0> from the pins
```

The quantizer decides on the rising clock edge. Its thermometer code is
retimed on the falling edge, which gives half a cycle of excess loop delay,
and drives three NRZ current-steering DACs: DAC1 into the first integrator,
DAC2 into the second and the ELD DAC into the quantizer input. The bias block
forces VREFP - VREFN across a res_high_po resistor built of the same unit as
Rin, so full scale tracks the input resistors.

## 2. Results

The table below gives every figure of the specification's rows, from the
`signoff run` of the clean-clone `.ci/run` of 2026-12-21 at commit 055ea08,
at the five locked corners (tt; ss_cold and ss_hot at
1.62 V; ff_cold and ff_hot at 1.98 V; -40 C and 125 C). Each is the worst over
those corners unless a corner is named. The view column says what was
simulated. Schematic means the SPICE netlist with junction areas and
estimated wire loads, and extracted means the first integrator's layout
extracted for capacitance, with the other blocks as schematic.

| Row | Figure | Limit | Worst (corner) | View | Met |
|---|---|---|---|---|---|
| dc_typical | mean code error at +-1/4 of full scale, tt | 1% of FS | 0.00% (tt, both inputs) | extracted | yes |
| dc_corners | the same at every corner | 2% of FS | 0.67% (ss_cold, +1/4) | extracted | yes |
| power | supply and reference power, tt, 1.8 V, 40 MHz | 8 mW | 3.06 mW (tt); 3.95 mW at ff_cold | extracted | yes |
| ota1_ugbw | OTA1 unity-gain frequency in its integrator | 80 MHz min | 86.6 MHz (ss_hot) | extracted | yes |
| ota1_pm | OTA1 phase margin | 50 deg min | 54.4 deg (ff_cold) | extracted | yes |
| ota1_cm_pm | OTA1 CMFB phase margin | 45 deg min | 47.6 deg (ff_hot) | extracted | yes |
| ota2_pm | OTA2 phase margin, loaded by the quantizer | 50 deg min | 69.2 deg (ff_hot) | extracted | yes |
| ota2_cm_pm | OTA2 CMFB phase margin | 45 deg min | 64.4 deg (ff_hot) | extracted | yes |
| bias_pm | bias loop phase margin | 45 deg min | 48.8 deg (ff_hot) | schematic | yes |
| bias_startup | slowest DAC unit current within 1%, from 90% of supply | 10 us | 1.94 us (ss_hot) | extracted | yes |
| bias_level | voltage across Rb over VREFP - VREFN | 0.98 to 1.02 | 0.99998 to 1.00004 | extracted | yes |
| ota1_cmfb_startup | first integrator CM error after power-up | 20 mV | 17.8 mV (ss_cold) | extracted | yes |
| ota2_cmfb_startup | second integrator CM error after power-up | 20 mV | 10.8 mV (ss_cold) | extracted | yes |
| comparator_offset | worst offset after trim, 8 seeds, tt, ss_cold, ff_hot, every supply and temperature | 12 mV | 7.5 mV (ss_cold, 125 C, 1.62 V, seed 3) | schematic | yes |
| comparator_offset_stretch | the same, stretch row | 8 mV | 7.5 mV | schematic | yes |
| dac1_unit_sigma | DAC1 unit current sigma, 50 seeds, tt | 0.15% | 0.069% | schematic | yes |
| model_sndr | model peak SNDR over 625 kHz, 2 seeds a corner | 64 dB min | 68.5 dB (ss_cold, seed 1) | model | yes |
| model_dr_stretch | model dynamic range, stretch row | 72 dB min | 74.1 dB (tt, seed 1) | model | yes |
| model_agreement | model against transistors at -1/2 and +1/2 of FS | 1% of FS | 0.15% (ss_cold and ss_hot) | model and extracted | yes |
| logic_bench, logic_bench_checks | controller testbench failures, items compared | 0; 20 min | 0 of 323 | RTL, Icarus | yes |
| logic_reset, logic_reset_outputs | output bits X or Z after reset, bits examined | 0; 10 min | 0 of 35 | RTL, Icarus | yes |
| flow_violations | detailed-route violations, sky130hd | 0 | 0 | routed layout | yes |
| flow_setup_slack, flow_hold_slack | worst slack at ss_100C_1v60 and ff_n40C_1v95, 5% derate | 0 ns min | 4.056 ns setup (slow), 0.159 ns hold (fast) | routed layout | yes |

The project adds six rows of its own. The quantizer in TEST with both
integrators railed and seven real ELD units pushing its Rs nodes leaves at
most 0.43 mV (ss_cold) across any tied comparator input pair, against 1 mV
(`test_isolation`, bench `isolation`). The TEST series switches stay at or
under 759 Ohm (ss_cold) against 1 kOhm (`quantizer_switch_ron`, bench
`qswitch`). Every DAC unit current, source and sink side of DAC1, DAC2 and the
ELD DAC, is within 1% 1.94 us after the supply reaches 90% at worst (ss_hot),
against 2 us (`dac_bias_settle`, bench `startup`).

The trim runs end to end on transistors in the `endtoend` testbench. The
controller runs in Icarus inside ngspice (d_cosim) with the whole transistor
modulator, the loop railed in TEST, and a host in the testbench reads the
frame on SOUT, drives the codes back on the trim pins and lowers TEST. Three
project rows hold it at tt with mismatch seed 1: no frame bit differs from
the codes on TRIM at DONE (`endtoend_frame`), every code is the first flip
that the transistor CMP outputs show at the read cycles of the search
(`endtoend_codes`), and the 128-cycle window after TEST falls is within 1%
of full scale of +1/4 (`endtoend_dc`). In the CI run there was no frame or
code error and no flag, the codes on TRIM at DONE (read from that run's
waveforms) were 9, 6, 7, 9, 8, 11 and 7, and the DC error was 0.22% (mean
code 0.2522, as `make mismatch` gives for seed 1). The same testbench at
ss_cold and ff_hot with seeds 1 and 2 (`make endtoend` of 2026-12-21 at
commit 74362da) gives no frame or code error and no flag, and DC errors of
0.89% and 0.22% at ss_cold and 0.00% and 0.67% at ff_hot.
signoff's `samples` key takes two seeds or more, so the rows take the seed
as the parameter `mismatch_seed`, and the testbench writes a copy of
signoff's header with mismatch on and that seed, which draws what signoff's
own first sample draws (checked on one transistor for seeds 1 and 2).

The same run gives these figures that no row holds. The series switches add
35 to 333 ps from the Rs node to the comparator inputs (ss_cold the slowest),
and a comparator decides within 1.28 ns of the rising clock edge at the CLK
pin (ss_hot) for an input 10 mV from its threshold with 5 fF on CMP;
decisions nearer balance, or with the pin loaded, take longer. Both
integrators swing at most 0.22 V and 0.35 V a side from VCM while converting
+-1/4 of full scale (ff_cold). The offsets after trim are read to 1 mV, the
midpoint of the last bisection step.

The dc testbench starts from the operating point with the clock low, so the
bias is settled and the integrators may rest at a rail. At ss_cold only
ngspice's transient operating point converges, which signoff notes. In every
run of this CI the loop leaves the rail within 13 cycles and settles by cycle 20, and the 128-code
window opens 40 cycles after the first clock edge. A mean code moves in steps
of 1/448 of full scale, so 0.67% is three such steps.

The drawn first integrator (`signoff run signoff/integrator1.toml` in the same
CI run) passes DRC in the kit's KLayout deck and Magic's full rules, matches
its schematic in netgen, and meets ota1_pm at tt, ss_cold and ff_hot. It is
333.9 um by 419.4 um (0.140 mm2). Its picture is `doc/datasheet/integrator1_layout.png`,
made by `layout/picture.py`. Neither of those DRC decks reports an nsdm or psdm
edge drawn on a diffusion's or tap's own edge, so `layout/implants.py` checks
that each implant lies 0.125 um past every diffusion and tap it dopes, except
at a butting edge (the kit's psd.5 and nsd.5 rules), and that none lies under
neither implant; the unit tests run it on
the drawn integrator and fail on any miss.

The whole modulator was also run under mismatch at tt outside CI
(`make mismatch` of 2026-12-20 on the cells and dc testbench of commit
9f042d2, four fixed seeds at each of -1/4 and +1/4 of full scale, extracted
first integrator).
Every run is within 1% of full scale, and the table below lists them.

| Seed | Mean code at -1/4 | Error | Mean code at +1/4 | Error |
|---|---|---|---|---|
| 1 | -0.2545 | 0.45% | 0.2522 | 0.22% |
| 2 | -0.2522 | 0.22% | 0.2478 | 0.22% |
| 3 | -0.2478 | 0.22% | 0.2522 | 0.22% |
| 4 | -0.2545 | 0.45% | 0.2478 | 0.22% |

The recorded model runs (`make model` of 2026-12-21 at commit 78d0a3c, block
parameters at tt without mismatch) give a peak SNDR of 73.5 dB at -1 dBFS and
74.6 dB of dynamic range. The loop recovers 14 cycles after TEST falls with
both integrators railed and 12 cycles after a +1 dBFS burst, against 128.
Scaling RC from 0.7 to 1.4 of nominal keeps the peak SNDR between 67.5 dB
(0.7) and 74.0 dB (0.8). The model of commit b34e2a5 gave 62.1 dB at 0.7,
but it counted the loop delay from the CLK pin and held the input unequally
over the step of the DAC switching instant (design review R25 and R26), so
that miss came from the model. `make power` of commit b34e2a5 gives 3.07 mW
at tt, of which the first integrator takes 1.00 mW, the quantizer 0.77 mW
and the second integrator 0.56 mW. The datasheet
(`doc/datasheet/datasheet.md`) has every table of these runs and their
plots.

`make longsine` puts the whole transistor modulator on a -3 dBFS sine at
136.7 kHz for 2048 cycles (no mismatch, devices silent in transient, cells of
commit 16a953e, about 100 CPU minutes a corner) beside the model on the same
corner's parameters with its noise off (commit 78d0a3c). At tt the
transistors give 71.9 dB of SNDR and the model 70.6 dB, with second and third
harmonics within 5 dB. At ss_cold the transistors give 64.4 dB with a second
harmonic of -74.0 dBc, where the model gives 66.5 dB and -88.5 dBc. That
even-order mechanism is not in the model, is not yet found, and stays in
`signoff/pending` as `longsine_agreement`. `make codes` (commit 78d0a3c)
compares the code histograms at ff_cold and -1/4 of full scale: the
transistors use six code levels with a spread of 0.264 and the model four
with 0.223, and the mean codes differ by 0.45% of full scale. `make alias`
(commit 78d0a3c, model) gives at least 76 dB of rejection of an input at
fs - 625 kHz, fs + 625 kHz and 2 fs - 625 kHz, and about 108 dB near
112 kHz, at tt and ss_hot. The datasheet has the tables and spectra.

The comparator offsets before trim are measured outside CI by `make offsets`
(the trim testbench with the untrimmed search added, eight seeds at tt,
ss_cold and ff_hot, 1.62 V and -40 C, schematic). Its run of 2026-12-21 at
commit 16817bd runs the trim session in the compatibility mode of signoff's
decks, so each seed now draws the same mismatch as in every other testbench
(design review R27). It gives an untrimmed sigma of 8.5 mV over 168
comparators. The worst untrimmed offset is 21.5 mV, no comparator was
flagged, and after trim the same runs leave at most 5.5 mV. The run of
2026-12-20 without that mode gave 7.5 mV, 19.5 mV and 5.5 mV. In CI the
worst offset after trim moved from 6.5 mV (ff_hot, 125 C, 1.62 V) to 7.5 mV
(ss_cold, 125 C, 1.62 V, seed 3), within the 8 mV stretch row. The table
below gives each comparator's figures over the 24 runs.

| Comparator | Untrimmed mean | Untrimmed sigma | Worst after trim |
|---|---|---|---|
| 0 | 0.42 mV | 8.66 mV | 5.5 mV |
| 1 | 6.27 mV | 7.99 mV | 3.5 mV |
| 2 | -2.15 mV | 6.00 mV | 3.5 mV |
| 3 | -2.22 mV | 5.19 mV | 4.5 mV |
| 4 | -0.84 mV | 6.52 mV | 3.5 mV |
| 5 | 3.36 mV | 9.51 mV | 3.5 mV |
| 6 | 0.89 mV | 11.22 mV | 4.5 mV |

The block testbenches were also run at crossed corners outside CI (ff at
1.62 V and 125 C, ss at 1.98 V and -40 C, ss with low passives, ff with high
passives, sf and fs). `doc/crossed_corners.rst` records them. Every row holds
there, and the one failure met on the way (series switch leakage at ff,
1.62 V and 125 C) was mended in the circuit.

## 3. Use

Two commands do all the set-up and run the work. The first draws the first
integrator and converts a DC input of +1/4 of full scale on the whole
transistor-level modulator at the typical corner, printing its mean code
(`INPUT` and `CORNER` choose others). The second installs what the tests need
and passes them.

```
make convert                 # mean_code, error_pct, power_mw, both swings
bash .ci/run                 # unit tests, then signoff run on each configuration
```

The longer runs below are kept out of CI and recorded in section 2 and in the
datasheet.

```
make crossed                 # block testbenches at crossed process, supply, temperature and RC
make mismatch                # whole modulator at tt with four fixed mismatch seeds
make offsets                 # comparator offsets before and after trim, 24 runs
make model                   # loop model at tt: SNDR against RC and amplitude, recovery
make power                   # supply power of each block at tt
make endtoend                # trim search and conversion with the controller in the loop, ss_cold and ff_hot
make longsine                # whole transistor modulator on a 2048-cycle sine at tt and ss_cold, against the model
make alias                   # loop model: in-band images of tones near fs and 2 fs
make codes                   # code histogram of the model against the transistors at ff_cold, -1/4 of full scale
make plots                   # datasheet plots from those runs and a sign-off build
```

The tools below are required. `signoff` is the project's sign-off command, and
only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list in `signoff/pending`.

| Tool | Use |
|---|---|
| signoff | runs every bench at every corner and judges the figures |
| ngspice 45 with libngspice | all simulations (the trim bench drives the shared library) |
| SKY130 kit (sky130A under `$PDK_ROOT`) | device models |
| Python 3 with numpy, scipy and pytest | bench post-processing and unit tests |
| KLayout's Python module (`$PYTHON_EXE`, or the klayout package) | the layout script; for `python3` too, the implant check and its unit tests |
| Magic and Netgen | DRC, extraction and LVS inside `signoff` |
| Icarus Verilog 13 | the loop model, the controller's testbenches |
| Yosys with read_slang, OpenROAD and its flow scripts (`$FLOW_HOME`) | the controller's flow on sky130hd |
| matplotlib | the datasheet plots only (`make plots` installs it) |

## 4. Status

Every row of the specification has its bench and figure and is met, and
`signoff run` ends SIGNOFF PASS on both configurations. CI prints
`signoff/pending`, which holds seven rows of the project's own: the CI budget
below, the comparator's memory of a large input step (design review R19),
the long sine at ss_cold where the transistors and the model disagree
(R34), the model's DAC switching, which is late and lacks the units'
unequal turn-on and turn-off (R34), the DAC1 gradient run (R21), the
amplifier margins at the swing extremes (R23), and the DOUT pins, whose
route load no testbench carries yet.

CI runs every bench at every corner that its rows name. The clean-clone
`.ci/run` of 2026-12-21 at commit 055ea08, with an empty HOME, passed in 67.9
minutes of wall time on this machine's 8 cores and used 461 CPU minutes (the
user and system time of every process that it waited for). The spec check of
the modulator took 55.7 minutes and its two planted faults 10.1 minutes
after it, four runs side by side. The table below gives the time of each
run in this CI run, from its run folder. The trim, model, agree and
endtoend testbenches print their own CPU time. The budget column is the
plan's.

| Bench | Runs | Time a run | Total | Budget a run |
|---|---|---|---|---|
| trim (the real quantizer, code search and one bisection a comparator, KLU after the move) | 96 | 80 to 113 s of CPU | 155.2 min | 30 s |
| dc (whole modulator from its operating point, 4.30 us, extracted first integrator) | 10 | 458 to 565 s | 86.6 min | 7 min |
| agree (whole modulator over 7.3 us, block simulations, model) | 5 | 794 to 957 s of CPU | 73.1 min | 8 min |
| startup (bias, both integrators, quantizer, 22 DAC units, 6 us) | 5 | 405 to 444 s | 35.1 min | |
| model (block simulations with the two-path DAC check, then the model on five sines) | 10 | 160 to 186 s of CPU | 29.0 min | 2 min |
| endtoend (controller in the loop, 303 cycles of the whole modulator) | 1 | 841 s of CPU | 14.0 min | 10 min |
| flow (controller through the OpenROAD flow, one core) | 1 | 543 s | 9.1 min | |
| qswitch, isolation, ota1, ota2, bias | 25 | 2 to 89 s | 20.4 min | |
| dac_unit | 50 | 0.7 to 2.1 s | 1.4 min | |
| controller, reset | 2 | 0.4 s | | |
| planted faults (ten model runs, one controller run) | 11 | | 10.1 min of wall time | |
| integrator1 configuration (DRC, LVS, extraction, ota1 and its two faults) | 1 | about 82 s | 1.4 min | |

CI misses the 270 CPU minutes and 45 minutes on 8 cores set for this stage,
and on 2 cores it would take about 230 minutes, against the 120-minute limit
of a CI run. The host is slower than the one on which that budget was set:
the trim runs of this CI run took 80 to 113 s, those of the same testbench in
the CI run of commit 96f2ce3 earlier on the same day 67 to 114 s, and those
of commit 6473be6 on 2026-12-20 44 to 80 s. The budget stands in
`signoff/pending` with its figures. The attempts made at this stage:

1. The CI run of commit 96f2ce3 took the startup testbench to 6 us and the
   dc testbench to 4.30 us, and switched the trim session to KLU after its
   move (about 10% of a trim run, and the same codes and switching points
   in all 96 runs). With the endtoend testbench added it took 81.0 minutes
   and 465 CPU minutes.
2. The model's DAC and amplifier testbenches now solve their operating point
   once and start every later point from it, so no point goes through failed
   gmin stepping (design review R28). A model run fell from 225 to 300 s to
   160 to 186 s. The OTA1 fault moved to the drawn integrator's
   configuration, where its row is judged at three corners, so the model
   fault runs four runs side by side in place of two, and the endtoend rows
   lead the project's rows, so that run starts 7 minutes earlier. The CI run
   of commit 055ea08 took 67.9 minutes and 461 CPU minutes, since its trim
   runs took 18.5 CPU minutes more than those of the run before.

Earlier, before the model and the controller were added, three attempts were
recorded. The best of them, the CI run of commit 4f2df3e, took 27.0 minutes
and 207 CPU minutes without the model, agree, flow and controller benches and
their two faults. The clean-clone CI of commit 6473be6, with them, took 45.0
minutes and 283 CPU minutes.

1. qswitch took its on-resistance from a slow ramp in place of an 81-point DC
   sweep, and the dc window opened 2.5 us earlier with a 2 ns step limit. The
   CI run of commit 9f042d2 took 38.4 minutes and about 300 CPU minutes.
2. Cheaper solver settings, each tried on single runs and dropped. At the
   default reltol one trim switching point moved by 3.5 mV (tt, 1.62 V,
   125 C). Device bypass cut the load time by a quarter but made the startup
   testbench read a DAC1 unit current as never settling. Damped trapezoidal
   integration changed a trim code found at 27 C. Flipping the startup
   testbench's DAC units once a cycle in place of twice saved 8%.
3. The trim search reads each switching point to 1 mV with four decisions in
   place of five, ngspice finds its operating points by spice3 gmin stepping
   (about 200 iterations in place of 2000), and the untrimmed search moved to
   `make offsets`. The dc testbench starts from the operating point, 170
   clock cycles in place of 230. The CI run of commit 4f2df3e took 27.0
   minutes and 207 CPU minutes, and that of 7c4334b, with the same
   testbenches, 33.9 minutes and 255 CPU minutes.

A trim run needs 40 clock cycles of the whole quantizer (five for the code
search, then one settling cycle and four decisions for each comparator). In
a single trim run at tt, 125 C and 1.62 V on this host the netlist took
2.9 s, the code search with its operating point 22 s, the move with its first cycle 4 s and
the 35 cycles of the switching points 63 s, about 88 time points a cycle,
more than half of them within 1 ns after a clock edge. Its 30 s budget would need half as
many decisions or a cheaper decision cycle than this testbench has. Dropping
the settling cycle, once the comparator forgets a large input step (R19),
saves a sixth. The agree testbench needs two windows of 128 cycles of the
whole modulator, 288 cycles at about 2.5 to 3 s each in this CI run, so its
8 minutes would need a cheaper cycle too.

## 5. Repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file, the modulator at the top |
| `model/` | the real-number model of the loop, one module a block |
| `logic/` | the test controller and its testbenches |
| `flow/` | the controller's OpenROAD settings, constraints and timing script |
| `layout/` | the placement script of the drawn first integrator, its implant check and its picture script |
| `benches/` | ngspice testbenches and their Python measurement scripts |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | configurations of the crossed-corner, mismatch, offset and power runs |
| `tests/` | unit tests of the measurement scripts, their cases and the planted faults |
| `doc/` | the datasheet with its plots, the design review, the crossed-corner record and a note on each design failure met |
