bias testbench
* ==============================================================================
* bias.sp  loop gain of the reference loop in the bias block
* ==============================================================================
* The error amplifier sees only VREFN - bottom, and VREFN reaches nothing but
* its gate. A test signal on VREFN is then a voltage injection at the
* amplifier's differential input, so the loop gain is T = H/(1 - H) with
* H = v(bottom)/v(VREFN), taken at the real operating point.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vrp   rp    0 {vrefp}
Vrn   rn    0 {vrefn} ac 1
Rrp   rp    vrefp 10
Rrn   rn    vrefn 10

* ------------------------------------------------------------------------------
* Bias block with every load it drives
* ------------------------------------------------------------------------------
Xbias vrefp vrefn ib1 ib2 ib3 vbp vbpc vbn vbnc vbpe vbpce vbne vbnce vdd 0 bias
Xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vvg  vg  0 0.9
Vqp  qp  0 0.6
Vqn  qn  0 1.2
Rd   hi  vdd 100
Rdb  lo  0   100
X11 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac1_unit
X12 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac1_unit
X13 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac1_unit
X14 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac1_unit
X15 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac1_unit
X16 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac1_unit
X17 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac1_unit
X21 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac2_unit
X22 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac2_unit
X23 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac2_unit
X24 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac2_unit
X25 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac2_unit
X26 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac2_unit
X27 hi lo hi lo vg vg vbp vbpc vbn vbnc vdd 0 dac2_unit
X31 hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
X32 hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
X33 hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
X34 hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
X35 hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
X36 hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
X37 hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit

.control
set num_threads=1
op
let ratio = (v(vrefp) - v(xbias.bottom))/(v(vrefp) - v(vrefn))
print ratio

ac dec 40 100 1g
let h = v(xbias.bottom)/v(vrefn)
let t = h/(1 - h)
let mag = abs(t)
let phase = 180/pi*cph(t)
let f = real(frequency)

* Crossing by linear interpolation. A loop that never falls through unity
* leaves pm_deg at -999.
let pm_deg = -999
let ugf_mhz = 0
let n = length(mag)
let k = 0
let found = 0
while k < n - 1
  if found = 0
    if mag[k] >= 1
      if mag[k+1] < 1
        let a = (mag[k] - 1)/(mag[k] - mag[k+1])
        let pm_deg = 180 + phase[k] + a*(phase[k+1] - phase[k])
        let ugf_mhz = 1e-6*(f[k] + a*(f[k+1] - f[k]))
        let found = 1
      end
    end
  end
  let k = k + 1
end
if mag[0] < 1
  let pm_deg = -999
end
let dc_gain_db = db(mag[0])
print pm_deg ugf_mhz dc_gain_db
.endc
.end
