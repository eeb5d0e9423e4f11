# antialias-ctsd-adc

A second-order continuous-time sigma-delta ADC modulator for a general-purpose
microcontroller on SKY130. It converts a 625 kHz band at a 40 MHz clock with a
3-bit flash quantizer and +-1 V of differential full scale, from 1.62 V to
1.98 V and from -40 C to 125 C. The continuous-time loop filters aliases
around multiples of the clock, so the input needs no anti-alias filter of its
own. Each comparator's offset is trimmed inside its regeneration latch by two
transistors whose gates step under a 4-bit code across +-40 mV.

The circuit is hand-written SPICE on the kit's 1.8 V MOS, cap_mim_m3_1 and
res_high_po, one block a file in `cells/`. Every block is transistors; the
test controller, the real-number model and the layout of the first integrator
are not built yet (section 4).

## 1. Block diagram

```
          Rin           C1                    R2           C2                 Rs
 INP/INN --/\/--+--||--+           +--/\/--+--||--+          +--/\/--+----> quantizer
                |      |           |       |      |          |       |      (ladder, TEST switches,
             [ota1 + CMFB]---out1--+    [ota2 + CMFB]---out2--+       |       7 comparators, 7 trim DACs)
                |                          |                         |            |
           7 x dac1_unit              7 x dac2_unit             7 x eld_unit    CMP<6:0>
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

The table below gives every figure of the specification's rows that has a
bench now. Each comes from the schematic netlist (estimated junction and wire
loads, no extraction), from the `signoff run signoff/modulator.toml` of a
clean-clone `.ci/run` on 2026-12-20 at the five locked corners (tt; ss_cold
and ss_hot at 1.62 V; ff_cold and ff_hot at 1.98 V; -40 C and 125 C), and is
given as the worst over those corners unless a corner is named.

| Row | Figure | Limit | Worst (corner) | Met |
|---|---|---|---|---|
| dc_typical | mean code error at +-1/4 of full scale, tt | 1% of FS | 0.00% (tt) | yes |
| dc_corners | the same at every corner | 2% of FS | 0.67% (ss_hot, +1/4) | yes |
| power | supply and reference power, tt, 1.8 V, 40 MHz | 8 mW | 2.65 mW (tt); 3.41 mW at ff_cold | yes |
| ota1_ugbw | OTA1 unity-gain frequency in its integrator | 80 MHz min | 94.0 MHz (ss_hot) | yes |
| ota1_pm | OTA1 phase margin | 50 deg min | 54.0 deg (ff_cold) | yes |
| ota1_cm_pm | OTA1 CMFB phase margin | 45 deg min | 71.6 deg (ff_hot) | yes |
| ota2_pm | OTA2 phase margin | 50 deg min | 61.6 deg (ff_hot) | yes |
| ota2_cm_pm | OTA2 CMFB phase margin | 45 deg min | 68.2 deg (ff_hot) | yes |
| bias_pm | bias loop phase margin | 45 deg min | 50.8 deg (ff_cold) | yes |
| bias_startup | DAC1 unit current within 1%, from 90% of supply | 10 us | 7.6 us (ss_hot) | yes |
| bias_level | voltage across Rb over VREFP - VREFN | 0.98 to 1.02 | 1.0001 | yes |
| ota1_cmfb_startup | first integrator CM error after power-up | 20 mV | 15.0 mV (ss_cold) | yes |
| ota2_cmfb_startup | second integrator CM error after power-up | 20 mV | 10.7 mV (ss_cold) | yes |
| comparator_offset | worst offset after trim, 8 seeds, tt, ss_cold, ff_hot | 12 mV | 12.7 mV (tt and ss_cold, -40 C) | no |
| dac1_unit_sigma | DAC1 unit current sigma, 50 seeds, tt | 0.15% | 0.073% | yes |
| model_sndr, model_agreement | real-number model | | not built | no |
| logic and flow rows | test controller | | not built | no |

The project adds two rows of its own. The quantizer in TEST with both
integrators railed leaves at most 0.84 mV (ss_hot) across any tied comparator
input pair against a limit of 1 mV (bench `isolation`), and the TEST series
switches stay at or under 762 Ohm (ss_cold) against 1 kOhm, adding 23 to
207 ps from the Rs node to the comparator inputs (bench `qswitch`). Untrimmed,
the comparators' offsets reach 39.5 mV (bench `trim`, ss_cold). Both
integrators swing at most 0.20 V and 0.24 V a side from VCM while converting
+-1/4 of full scale (bench `dc`, ff_cold, from a `signoff sim` run of the
same netlist).

## 3. Use

Two commands do all the set-up and run the work. The first converts a DC input
of +1/4 of full scale on the whole transistor-level modulator at the typical
corner and prints its mean code (`INPUT` and `CORNER` choose others); the
second installs what the tests need and passes them.

```
make convert                 # mean_code, error_pct, power_mw, both swings
bash .ci/run                 # unit tests, then signoff run on each configuration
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

## 4. Status

CI prints `signoff/pending`, which lists every row of the specification not met
yet with its best figure, and every part not built yet: the real-number model,
the test controller with its OpenROAD flow, the drawn first integrator, and
three of the four planted faults.

CI runs every bench at every corner that its rows name. The clean-clone
`.ci/run` of 2026-12-20 on this machine's 8 cores took 42 minutes of wall time
and 297 CPU minutes. The table below gives the time of one run of each bench
in that CI run, each run on a core of its own.

| Bench | Runs | Time a run |
|---|---|---|
| dc (whole modulator, 9.35 us, about 990 MOS) | 10 | 733 to 849 s |
| trim (7 comparators, code search and switching points) | 96 | 43 to 79 s of CPU |
| startup (bias, integrators and 21 DAC units, 14 us) | 5 | 150 to 190 s |
| qswitch (the real bias block in each DC sweep point) | 5 | 564 to 680 s |
| isolation | 5 | 46 to 59 s |
| ota1, ota2, bias | 15 | 2 to 10 s |
| dac_unit | 50 | 1 to 3 s |

CI misses its 30-minute aim, and on a machine with 2 cores the same work would
take about 150 minutes, over the 120-minute limit of a CI run. The ten `dc`
runs are most of it. Each waits 6.1 us for the DAC sink-side bias to settle
before it averages its 128 codes, so a faster start-up of that bias would
shorten it most.

## 5. Repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file, the modulator at the top |
| `benches/` | ngspice testbenches and their Python measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement scripts, their cases and the planted faults |
| `doc/` | the design review and a note on each design failure met |
