=====================================
Block testbenches at crossed corners
=====================================

1. Corners
==========

The locked corners pair slow transistors with low supply and high passives,
and fast transistors with high supply and low passives. The specification's
ranges also allow the crossings below, at which each block's shortest
testbench was run once outside CI by ``make crossed`` (configuration
``sweeps/crossed.toml``, which includes the sign-off configuration and adds
these corners, so every row keeps its limit).

================  =======  =========  ========  ==========
Corner            Process  VDD (V)    Temp (C)  R and C
================  =======  =========  ========  ==========
ff_1v62_hot       ff       1.62       125       typical
ss_1v98_cold      ss       1.98       -40       typical
ss_low_rc         ss       1.62       -40       low
ff_high_rc        ff       1.98       125       high
sf                sf       1.80       27        typical
fs                fs       1.80       27        typical
================  =======  =========  ========  ==========

2. Amplifiers, bias and start-up
================================

The table gives the figures of the ota1, ota2, bias and startup testbenches
(``make crossed`` of 2026-12-20 at commit fa1d752, ota1 on the extracted first
integrator, the rest on the schematic). Every row that these testbenches feed
holds at every crossing.

The columns are OTA1's unity-gain frequency (MHz), phase margin, common-mode
phase margin (deg) and DC gain (dB), OTA2's two margins (deg), the bias
loop's margin (deg), the slowest DAC unit current's settling time (us) and
the two integrators' common-mode errors after power-up (mV).

============  ======  =====  =====  =====  =====  =====  =====  ======  =====  =====
Corner        A1 UGB  A1 PM  A1 CM  A1 G   A2 PM  A2 CM  B PM   Settle  CM1    CM2
============  ======  =====  =====  =====  =====  =====  =====  ======  =====  =====
ff_1v62_hot   93.4    61.4   52.5   58.6   72.1   66.9   52.8   1.93    1.4    3.3
ss_1v98_cold  181.0   62.1   55.4   62.8   78.6   70.2   53.3   1.13    9.2    7.7
ss_low_rc     195.8   58.5   50.1   61.2   73.9   67.8   52.1   1.25    17.8   11.7
ff_high_rc    84.3    66.0   56.1   59.4   74.4   68.9   54.2   1.66    10.4   0.3
sf            133.2   64.5   55.5   61.5   75.2   68.4   52.9   1.25    1.4    1.5
fs            124.6   59.8   50.6   60.9   72.4   65.9   53.4   1.20    5.0    7.2
============  ======  =====  =====  =====  =====  =====  =====  ======  =====  =====

The tightest figures are the DAC settling time at ff_1v62_hot (1.93 us
against the 2 us of ``dac_bias_settle``), the first integrator's common-mode
error at ss_low_rc (17.8 mV against 20 mV) and OTA1's unity-gain frequency at
ff_high_rc (84.3 MHz against 80 MHz). OTA1's DC gain falls to 58.6 dB at
ff_1v62_hot, under the 60 dB design target, which no row holds.

3. Quantizer
============

The quantizer testbenches were run again on the cells of commit 9f042d2,
after the series switches were split and the comparator bias was changed.
The table gives the worst voltage across a tied input pair in TEST with the
loop railed (``test_isolation``, 1 mV), the worst series switch resistance
(``quantizer_switch_ron``, 1 kOhm), the delay it adds from the Rs node and the
comparator's decision time from the CLK pin.

============  ==========  ===========  ==========  ===========
Corner        Tie (mV)    Ron (Ohm)    Delay (ps)  Decide (ns)
============  ==========  ===========  ==========  ===========
ff_1v62_hot   0.23        248          141         1.07
ss_1v98_cold  0.25        230          52          0.76
ss_low_rc     0.48        759          338         1.03
ff_high_rc    0.23        164          56          0.87
sf            0.22        264          80          0.89
fs            0.25        220          107         0.87
============  ==========  ===========  ==========  ===========

The trim testbench ran at sf and fs with four mismatch seeds at each of the
comparator_offset row's four supply and temperature points, codes found at
27 C and 1.8 V (``make crossed`` of 2026-12-20 on the cells of commit
9f042d2). The worst offset after trim was 6.25 mV (sf, 125 C, 1.62 V) against
12 mV, and no comparator was flagged. The untrimmed offsets reached 19.0 mV
at sf and 16.7 mV at fs.

A first run with two seeds at each point could not be judged at one point,
because both seeds gave the same figure on the bisection's 0.5 mV grid, and
signoff takes that as a sign that mismatch does not act. The run therefore
uses four seeds.

4. Failures met
===============

The first crossed run, before the series switches were split, gave 1.44 mV
across the tied comparator inputs at ff_1v62_hot against the 1 mV limit of
``test_isolation``. The cause was the subthreshold current of the open series
PMOS with its Rs node just under VDD. The fix and its figures are in
``doc/failures/quantizer_switch_leakage_near_vdd.rst``, and the row holds at
every locked corner. The same testbench at ss_cold with real ELD units showed
the floating switch gate that the keeper now holds. No other block stopped
working or missed a row at a crossing.
