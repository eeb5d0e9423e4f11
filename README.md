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

RESULTS_TABLE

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

CI_TIME

## 5. Repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file, the modulator at the top |
| `benches/` | ngspice testbenches and their Python measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement scripts, their cases and the planted faults |
| `doc/` | the design review and a note on each design failure met |
