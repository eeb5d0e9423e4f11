ota2 loop gains in the second integrator

* ==============================================================================
* ota2.sp  differential and common-mode loop gains of ota2
* ==============================================================================

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

.param vcm_level  = {(vrefp + vrefn) / 2}
.param dc_input   = 0
.param inject_out = 1
.param inject_vg  = 0
.param inject_cm  = 0

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VREF1  ref1   0      {vcm_level}
RREF1  ref1   vcm1   1k                          $ ladder midpoint, source estimate
VREF2  ref2   0      dc {vcm_level} ac {inject_cm}
RREF2  ref2   vcm2   1k

VRP    vrp    0      {vrefp}
RRP    vrp    vrefp  10                          $ reference source impedance
VRN    vrn    0      {vrefn}
RRN    vrn    vrefn  10
RHI    vdd    hi     100                         $ static DAC switch lines
RLO    lo     0      100
XBIAS  vrefp  vrefn  ib1 ib2 ibq vbp vbpc vbn vbnc vbpe vbpce vbne vbnce vdd 0 bias

* ------------------------------------------------------------------------------
* Input, 100 Ohm source
* ------------------------------------------------------------------------------
VINP   spx    0      {vcm_level + dc_input / 2}
VINN   snx    0      {vcm_level - dc_input / 2}
EINP   sp     spx    servo  0  -0.5
EINN   sn     snx    servo  0   0.5
RSP    sp     inp    100
RSN    sn     inn    100

* ------------------------------------------------------------------------------
* First integrator
* ------------------------------------------------------------------------------
X1     inp    inn    vg1p   vg1n   o1p    o1n    vcm1   ib1    vdd    0    integrator1
* DAC1 at code 4 of 7, one unit of DC that the servo takes up
XD1U0  hi lo hi lo vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD1U1  hi lo hi lo vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD1U2  hi lo hi lo vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD1U3  hi lo hi lo vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD1U4  lo hi lo hi vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD1U5  lo hi lo hi vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit
XD1U6  lo hi lo hi vg1p vg1n vbp vbpc vbn vbnc vdd 0 dac1_unit

* ------------------------------------------------------------------------------
* Second integrator and quantizer input
* ------------------------------------------------------------------------------
X2     o1p    o1n    vg2p   vg2n   o2p    o2n    vcm2   ib2    vdd    0    integrator2
* DAC2 at code 4 of 7
XD2U0  hi lo hi lo vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U1  hi lo hi lo vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U2  hi lo hi lo vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U3  hi lo hi lo vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U4  lo hi lo hi vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U5  lo hi lo hi vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U6  lo hi lo hi vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XRSP   o2p    qp     0      sky130_fd_pr__res_high_po w=1 l=11.2
XRSN   o2n    qn     0      sky130_fd_pr__res_high_po w=1 l=11.2
CQP    qp     0      0.2p                        $ quantizer input, estimate
CQN    qn     0      0.2p                        $ quantizer input, estimate
* ELD DAC at full code, the heaviest load on OTA2's output stage
XELD0  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD1  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD2  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD3  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD4  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD5  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD6  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit

* ------------------------------------------------------------------------------
* DC servo
* ------------------------------------------------------------------------------
* Neither integrator has DC feedback of its own. This low-pass loop moves the
* input level until the second integrator's output is balanced. It acts only
* below a few kilohertz, far under both crossovers, and never touches the output
* common mode, so the CMFB keeps its true operating point.
ESENSE sense  0      o2p    o2n    1
RSERVO sense  servo  1e9
CSERVO servo  0      1e-6

* ------------------------------------------------------------------------------
* Differential current injections
* ------------------------------------------------------------------------------
IOUT   o2n    o2p    dc 0 ac {inject_out}
IVG    vg2n   vg2p   dc 0 ac {inject_vg}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Three runs: outputs, virtual grounds, common-mode reference
* ------------------------------------------------------------------------------
ac dec 20 100 10g
alterparam inject_out = 0
alterparam inject_vg  = 1
reset
ac dec 20 100 10g
alterparam inject_vg  = 0
alterparam inject_cm  = 1
reset
ac dec 20 100 10g

* ------------------------------------------------------------------------------
* Differential return ratio at the OTA outputs
* ------------------------------------------------------------------------------
* Two shunt injections give the OTA gain a, the feedback factor b, both node
* impedances and the admittance c between output and virtual ground, so the
* return ratio is found without opening the loop or moving the bias point.
let freq = real(ac1.frequency)
let vo_a = ac1.v(o2p) - ac1.v(o2n)
let vg_a = ac1.v(vg2p) - ac1.v(vg2n)
let vo_b = ac2.v(o2p) - ac2.v(o2n)
let vg_b = ac2.v(vg2p) - ac2.v(vg2n)
let b    = vg_a / vo_a
let a    = vo_b / vg_b
let z_o  = vo_a / 2
let z_g  = vg_b / 2
let c    = 1 / (z_g * (a - 1 / b))
let w    = 1 / (z_o * (1 - a * b))
let t_dm = -b * (a * w + c) / (w + c * b)

* ------------------------------------------------------------------------------
* Common-mode return ratio from the reference input
* ------------------------------------------------------------------------------
* The error pair answers to the difference of its gates, so the sensed node's
* response to the reference gives T/(1+T).
let v_sense = ac3.v(x2.xota.cms)
let t_cm    = v_sense / (ac3.v(vcm2) - v_sense)

* ------------------------------------------------------------------------------
* Crossovers
* ------------------------------------------------------------------------------
let loop_mag = mag(t_dm)
let loop_ph  = ph(t_dm) * 180 / pi
let points   = length(freq)
let ugbw     = 0
let margin   = 0
let k = points - 1
while k > 0
  if loop_mag[k-1] >= 1
    if loop_mag[k] < 1
      let x0 = db(loop_mag[k-1])
      let x1 = db(loop_mag[k])
      let frac = x0 / (x0 - x1)
      let ugbw = freq[k-1] * (freq[k] / freq[k-1]) ^ frac
      let phase = loop_ph[k-1] + frac * (loop_ph[k] - loop_ph[k-1])
      if phase > 0
        let margin = phase - 180
      else
        let margin = phase + 180
      end
      break
    end
  end
  let k = k - 1
end
let ugbw_mhz = ugbw / 1e6
let pm_deg   = margin
let dc_gain_db = db(mag(a[0]))

let loop_mag = mag(t_cm)
let loop_ph  = ph(t_cm) * 180 / pi
let margin   = 0
let k = points - 1
while k > 0
  if loop_mag[k-1] >= 1
    if loop_mag[k] < 1
      let x0 = db(loop_mag[k-1])
      let x1 = db(loop_mag[k])
      let frac = x0 / (x0 - x1)
      let cm_ugbw = freq[k-1] * (freq[k] / freq[k-1]) ^ frac
      let phase = loop_ph[k-1] + frac * (loop_ph[k] - loop_ph[k-1])
      if phase > 0
        let margin = phase - 180
      else
        let margin = phase + 180
      end
      break
    end
  end
  let k = k - 1
end
let cm_pm_deg = margin

echo "ugbw_mhz = $&ugbw_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
