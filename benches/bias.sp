bias testbench
* ==============================================================================
* bias.sp  loop gain of the reference loop in the bias block
* ==============================================================================
* The error amplifier sees only VREFN - bottom, and VREFN reaches nothing but
* its gate. A test signal on VREFN is then a voltage injection at the
* amplifier's differential input, so the loop gain is T = H/(1 - H) with
* H = v(bottom)/v(VREFN), taken at the real operating point by loopgain.py.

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
set wr_singlescale
set wr_vecnames
ac dec 40 100 10g
wrdata loop.dat v(xbias.bottom) v(vrefn)
.endc
.end
