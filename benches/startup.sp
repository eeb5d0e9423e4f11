startup testbench: bias and both integrators from power-up
* ==============================================================================
* startup.sp  power-up of the bias block and both integrators
* ==============================================================================

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

* ------------------------------------------------------------------------------
* Supply and references, all nodes from 0 V with a 1 us ramp
* ------------------------------------------------------------------------------
Vdd        vdd      0  PWL(0 0 1u {vdd})
Vrefp_src  vrefp_s  0  PWL(0 0 1u {vrefp})
Rrefp      vrefp_s  vrefp  10
Crefp      vrefp    0  100p
Vrefn_src  vrefn_s  0  PWL(0 0 1u {vrefn})
Rrefn      vrefn_s  vrefn  10
Crefn      vrefn    0  100p

XLADDER  vrefp vrefn t5 t6 t7 vcm t9 t10 t11 0 quantizer_ladder
XBIAS    vrefp vrefn ib1 ib2 ibq vbp vbpc vbn vbnc vbpe vbpce vbne vbnce vdd 0 bias
XQBIAS   ibq qvbp qvbpc vcm vdd 0 quantizer_bias

* ------------------------------------------------------------------------------
* Loop filter with a zero input through 100 Ohm
* ------------------------------------------------------------------------------
Vin    in_s  0  PWL(0 0 1u 0.9)
Rinp   in_s  inp  100
Rinn   in_s  inn  100
XINT1  inp   inn   vg1p vg1n out1p out1n vcm ib1 vdd 0 integrator1
XINT2  out1p out1n vg2p vg2n out2p out2n vcm ib2 vdd 0 integrator2
* The open loop has no DC feedback of its own, so offsets would rail the second
* integrator within microseconds. 200 kOhm across each integrating capacitor
* holds both integrators at a DC gain of 10 without touching the common mode.
RL1P   vg1p  out1n  200k
RL1N   vg1n  out1p  200k
RL2P   vg2p  out2n  200k
RL2N   vg2n  out2p  200k
XRSP   out2p qp  0 sky130_fd_pr__res_high_po w=1 l=11.2
XRSN   out2n qn  0 sky130_fd_pr__res_high_po w=1 l=11.2
CQP    qp    0  0.2p   $ quantizer input, estimate
CQN    qn    0  0.2p

* ------------------------------------------------------------------------------
* DAC switch lines
* ------------------------------------------------------------------------------
* Units 0 and 1 of each DAC hold opposite codes, so their currents cancel and
* unit 0 of DAC1 can be measured at its supply and ground pins. The other units
* toggle every cycle from 1.1 us, so the open loop does not integrate to a rail.
Vhi    hi_s  0  PWL(0 0 1u {vdd})
Rhi    hi_s  hi  1k
Vlo    lo    0  0
Vd     d_s   0  PULSE(0 {vdd} 1.1u 0.2n 0.2n 12.3n 25n)
Rd     d_s   d   100
Vdb    db_s  0  PULSE(0 {vdd} 1.1125u 0.2n 0.2n 12.3n 25n)
Rdb    db_s  db  100
Vmeas  vdd   vdd_unit 0
Vmeasn gnd_unit 0 0
XD1U0 hi lo hi lo vg1p vg1n vbp vbpc vbn vbnc vdd_unit gnd_unit dac1_unit
XD1U1 lo hi lo hi vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD1U2 d db d db vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD1U3 d db d db vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD1U4 d db d db vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD1U5 d db d db vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD1U6 d db d db vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD2U0 hi lo hi lo vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U1 lo hi lo hi vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U2 d db d db vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U3 d db d db vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U4 d db d db vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U5 d db d db vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U6 d db d db vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XELD0 hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD1 lo hi lo hi qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD2 d db d db qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD3 d db d db qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD4 d db d db qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD5 d db d db qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD6 d db d db qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit

* KLU cuts the matrix factor time of this size of netlist by about half
.option klu

.control
set num_threads=1
save v(vdd) v(vrefp) v(vrefn) v(vcm) i(vmeas) i(vmeasn) v(xbias.bottom) v(out1p) v(out1n) v(out2p) v(out2n)
tran 1n 14u 0 2n

* ------------------------------------------------------------------------------
* Levels over the last clock cycle
* ------------------------------------------------------------------------------
let across = v(vrefp) - v(xbias.bottom)
let reference = v(vrefp) - v(vrefn)
meas tran across_end avg across from=13.975u to=14u
meas tran reference_end avg reference from=13.975u to=14u
let cm1 = (v(out1p) + v(out1n)) / 2 - v(vcm)
let cm2 = (v(out2p) + v(out2n)) / 2 - v(vcm)
meas tran cm1_end avg cm1 from=13.975u to=14u
meas tran cm2_end avg cm2 from=13.975u to=14u
let diff2 = v(out2p) - v(out2n)
meas tran diff2_end avg diff2 from=13.975u to=14u
let bias_ratio = across_end / reference_end
let ota1_cm_error_mv = abs(cm1_end) * 1e3
let ota2_cm_error_mv = abs(cm2_end) * 1e3

echo "bias_ratio = $&bias_ratio"
echo "ota1_cm_error_mv = $&ota1_cm_error_mv"
echo "ota2_cm_error_mv = $&ota2_cm_error_mv"

* ------------------------------------------------------------------------------
* DAC reference current: DAC1 unit 0, source and sink side
* ------------------------------------------------------------------------------
* Each edge of the toggling units kicks unit 0's pins for about a nanosecond, so
* the currents are averaged over each 25 ns clock cycle through their integrals,
* which are exact on the simulator's own time points.
let charge_source = integ(i(vmeas))
let charge_sink = integ(i(vmeasn))
let supply = v(vdd)
linearize charge_source charge_sink supply
let points = length(charge_source)
let cycle = 25
let source = (charge_source[cycle, points - 1] - charge_source[0, points - cycle - 1]) / 25n
let sink = (charge_sink[cycle, points - 1] - charge_sink[0, points - cycle - 1]) / 25n
let late = time[cycle, points - 1]
let count = length(source)
let index = vector(count)
let final_source = source[count - 1]
let final_sink = sink[count - 1]
let out_source = abs(source - final_source) gt (0.01 * abs(final_source))
let out_sink = abs(sink - final_sink) gt (0.01 * abs(final_sink))
let last_out = vecmax(out_source * index)
let last_sink = vecmax(out_sink * index)
if last_sink > last_out
  let last_out = last_sink
end
let grid = vector(points)
let below = supply lt (0.9 * supply[points - 1])
let first_in = vecmax(below * grid) + 1
let bias_settle_us = (late[last_out] - time[first_in]) * 1e6
* A unit current under a quarter of its 3.57 uA means the bias never started.
if abs(final_source) < 0.9e-6
  let bias_settle_us = 1000
end
if abs(final_sink) < 0.9e-6
  let bias_settle_us = 1000
end
let unit_source_ua = final_source * 1e6
let unit_sink_ua = final_sink * 1e6
echo "bias_settle_us = $&bias_settle_us"
echo "unit_source_ua = $&unit_source_ua"
echo "unit_sink_ua = $&unit_sink_ua"
.endc

.end
