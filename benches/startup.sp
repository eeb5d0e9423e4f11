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
XQBIAS   ibq qvbp qvbpc vdd 0 quantizer_bias

* ------------------------------------------------------------------------------
* Loop filter with a zero input through 100 Ohm
* ------------------------------------------------------------------------------
Vin    in_s  0  PWL(0 0 1u 0.9)
Rinp   in_s  inp  100
Rinn   in_s  inn  100
XINT1  inp   inn   vg1p vg1n out1p out1n vcm ib1 vdd 0 integrator1
XINT2  out1p out1n vg2p vg2n out2p out2n vcm ib2 vdd 0 integrator2
XRSP   out2p qp  0 sky130_fd_pr__res_high_po w=1 l=11.2
XRSN   out2n qn  0 sky130_fd_pr__res_high_po w=1 l=11.2
CQP    qp    0  0.2p   $ quantizer input, estimate
CQN    qn    0  0.2p

* ------------------------------------------------------------------------------
* DAC switch lines
* ------------------------------------------------------------------------------
* Units 0 and 1 of each DAC hold opposite codes, so their currents cancel and
* unit 0 of DAC1 can be measured at its supply pin. The other units toggle every
* cycle from 1.1 us, so the open loop does not integrate to a rail.
Vhi    hi_s  0  PWL(0 0 1u {vdd})
Rhi    hi_s  hi  1k
Vlo    lo    0  0
Vd     d_s   0  PULSE(0 {vdd} 1.1u 0.2n 0.2n 12.3n 25n)
Rd     d_s   d   100
Vdb    db_s  0  PULSE(0 {vdd} 1.1125u 0.2n 0.2n 12.3n 25n)
Rdb    db_s  db  100
Vmeas  vdd   vdd_unit 0
XD1U0 hi lo hi lo vg1p vg1n vbp vbpc vbn vbnc vdd_unit 0 dac1_unit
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

.control
set num_threads=1
save v(vdd) v(vrefp) v(vrefn) v(vcm) i(vmeas) v(xbias.bottom) v(out1p) v(out1n) v(out2p) v(out2n)
tran 1n 14u 0 2n

* ------------------------------------------------------------------------------
* DAC reference current: DAC1 unit 0 at its supply pin
* ------------------------------------------------------------------------------
let unit = i(vmeas)
let points = length(unit)
let index = vector(points)
let final = unit[points - 1]
let outside = abs(unit - final) gt (0.01 * abs(final))
let last_out = vecmax(outside * index)
let below = v(vdd) lt (0.9 * v(vdd)[points - 1])
let first_in = vecmax(below * index) + 1
let bias_settle_us = (time[last_out] - time[first_in]) * 1e6
* A unit current under a quarter of its 3.57 uA means the bias never started.
if final < 0.9e-6
  let bias_settle_us = 1000
end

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
let bias_ratio = across_end / reference_end
let ota1_cm_error_mv = abs(cm1_end) * 1e3
let ota2_cm_error_mv = abs(cm2_end) * 1e3
let unit_current_ua = final * 1e6

echo "bias_settle_us = $&bias_settle_us"
echo "bias_ratio = $&bias_ratio"
echo "ota1_cm_error_mv = $&ota1_cm_error_mv"
echo "ota2_cm_error_mv = $&ota2_cm_error_mv"
echo "unit_current_ua = $&unit_current_ua"
.endc

.end
