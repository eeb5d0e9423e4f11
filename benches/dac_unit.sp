dac_unit testbench
* ==============================================================================
* dac_unit.sp  DAC1 unit current against its neighbours
* ==============================================================================
* A unit's current is the mean of the current it sinks from OUTP and the current
* it sources into OUTN with D = 1. Seven separate DAC1 units run from the real
* bias block with every output held at the 0.9 V virtual-ground level.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vrp   rp    0 {vrefp}
Vrn   rn    0 {vrefn}
Rrp   rp    vrefp 10
Rrn   rn    vrefn 10
Vvg   vg    0 0.9

* ------------------------------------------------------------------------------
* Bias block with its consumers' diodes
* ------------------------------------------------------------------------------
Xbias vrefp vrefn ib1 ib2 ib3 vbp vbpc vbn vbnc vbpe vbpce vbne vbnce vdd 0 bias
Xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Switch lines at D = 1
* ------------------------------------------------------------------------------
Rd   hi   vdd 100
Rdb  lo   0   100

* ------------------------------------------------------------------------------
* Seven units, each output through its own ammeter
* ------------------------------------------------------------------------------
X1 hi lo hi lo p1 n1 vbp vbpc vbn vbnc vdd 0 dac1_unit
X2 hi lo hi lo p2 n2 vbp vbpc vbn vbnc vdd 0 dac1_unit
X3 hi lo hi lo p3 n3 vbp vbpc vbn vbnc vdd 0 dac1_unit
X4 hi lo hi lo p4 n4 vbp vbpc vbn vbnc vdd 0 dac1_unit
X5 hi lo hi lo p5 n5 vbp vbpc vbn vbnc vdd 0 dac1_unit
X6 hi lo hi lo p6 n6 vbp vbpc vbn vbnc vdd 0 dac1_unit
X7 hi lo hi lo p7 n7 vbp vbpc vbn vbnc vdd 0 dac1_unit
Vp1 vg p1 0
Vn1 n1 vg 0
Vp2 vg p2 0
Vn2 n2 vg 0
Vp3 vg p3 0
Vn3 n3 vg 0
Vp4 vg p4 0
Vn4 n4 vg 0
Vp5 vg p5 0
Vn5 n5 vg 0
Vp6 vg p6 0
Vn6 n6 vg 0
Vp7 vg p7 0
Vn7 n7 vg 0

.control
set num_threads=1
op
let unit1 = (i(vp1) + i(vn1))/2
let unit2 = (i(vp2) + i(vn2))/2
let unit3 = (i(vp3) + i(vn3))/2
let unit4 = (i(vp4) + i(vn4))/2
let unit5 = (i(vp5) + i(vn5))/2
let unit6 = (i(vp6) + i(vn6))/2
let unit7 = (i(vp7) + i(vn7))/2
let others = (unit2 + unit3 + unit4 + unit5 + unit6 + unit7)/6
let unit_error_pct = 100*(unit1/others - 1)
let unit_current_ua = 1e6*unit1
let mismatch_pn_pct = 100*(i(vp1)/i(vn1) - 1)
print unit_error_pct unit_current_ua mismatch_pn_pct
.endc
.end
