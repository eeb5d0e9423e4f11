ota2 loop gains in the second integrator

* ==============================================================================
* ota2.sp  differential and common-mode loop gains of ota2
* ==============================================================================

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/quantizer.spice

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
* DAC1 at code 4 of 7, one unit of DC that the servo takes up
X1     inp    inn    vg1p   vg1n   o1p    o1n    vcm1   ib1
+ hi hi hi hi lo lo lo  lo lo lo lo hi hi hi  hi hi hi hi lo lo lo  lo lo lo lo hi hi hi
+ vbp vbpc vbn vbnc vdd 0 integrator1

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
* ELD DAC at full code, the heaviest load on OTA2's output stage
XELD0  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD1  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD2  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD3  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD4  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD5  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD6  hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit

* ------------------------------------------------------------------------------
* Quantizer
* ------------------------------------------------------------------------------
* The clock rests low through the real buffer, so every latch sits in precharge
* and the AC operating point holds no metastable node. The ladder midpoint stays
* inside the quantizer to keep the CM test signal on OTA2's reference alone.
VCLK   clks   0      0
RCLK   clks   clk    100
XCLK   clk    clki   clkib  vdd    0      clock_buffer
VLOW   low    0      0
RLOW   low    ctrl0  1k                          $ TEST, HALF and the lower trim bits
VHIGH  high   0      {vdd}
RHIGH  high   ctrl1  1k                          $ trim MSBs, code 8 on every comparator
XQ     qp qn vrefp vrefn vcmq clki clkib ctrl0 ctrl0
+ ctrl0 ctrl0 ctrl0 ctrl1  ctrl0 ctrl0 ctrl0 ctrl1  ctrl0 ctrl0 ctrl0 ctrl1  ctrl0 ctrl0 ctrl0 ctrl1
+ ctrl0 ctrl0 ctrl0 ctrl1  ctrl0 ctrl0 ctrl0 ctrl1  ctrl0 ctrl0 ctrl0 ctrl1
+ ibq cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 vdd 0 quantizer
* retiming latch inputs of the DAC driver
CL0    cmp0   0      5f
CL1    cmp1   0      5f
CL2    cmp2   0      5f
CL3    cmp3   0      5f
CL4    cmp4   0      5f
CL5    cmp5   0      5f
CL6    cmp6   0      5f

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
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Three runs: outputs, virtual grounds, common-mode reference
* ------------------------------------------------------------------------------
* The sweeps start at 10 kHz because the DC servo closes a second loop through
* both integrators below a few kilohertz. There the two-port return ratio is no
* longer the amplifier's own, and its phase passes a notch.
ac dec 40 10k 10g
wrdata inject_out.dat v(o2p) v(o2n) v(vg2p) v(vg2n)

alterparam inject_out = 0
alterparam inject_vg  = 1
reset
ac dec 40 10k 10g
wrdata inject_vg.dat v(o2p) v(o2n) v(vg2p) v(vg2n)

alterparam inject_vg  = 0
alterparam inject_cm  = 1
reset
ac dec 40 10k 10g
wrdata inject_cm.dat v(x2.xota.cms) v(vcm2)
.endc
.end
