startup testbench: bias, integrators and quantizer from power-up
* ==============================================================================
* startup.sp  power-up of the bias block, integrators and quantizer
* ==============================================================================

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/quantizer.spice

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

XBIAS    vrefp vrefn ib1 ib2 ibq vbp vbpc vbn vbnc vbpe vbpce vbne vbnce vdd 0 bias

* ------------------------------------------------------------------------------
* Loop filter with a zero input through 100 Ohm
* ------------------------------------------------------------------------------
Vin    in_s  0  PWL(0 0 1u 0.9)
Rinp   in_s  inp  100
Rinn   in_s  inn  100
* DAC1 units 0 and 1 hold opposite codes and the other five toggle
XINT1  inp   inn   vg1p vg1n out1p out1n vcm ib1
+ hi lo d d d d d  lo hi db db db db db  hi lo d d d d d  lo hi db db db db db
+ vbp vbpc vbn vbnc vdd 0 integrator1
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

* ------------------------------------------------------------------------------
* Quantizer, trim code 8, TEST and HALF low
* ------------------------------------------------------------------------------
* The clock is held low, so the latches rest in precharge and the quantizer
* loads OTA2 as it does between decisions. Clocked, the seven comparators made
* the run four times as long; the dc testbench powers up the clocked modulator.
Vclk   clk    0  0
Vone   one_s  0  PWL(0 0 1u {vdd})
Rone   one_s  one  1k
Vzero  zero   0  0
Rtest  zero   test  1k
Rhalf  zero   half  1k
XCLK   clk clki clkib vdd 0 clock_buffer
XQ     qp qn vrefp vrefn vcm clki clkib test half
+ zero zero zero one zero zero zero one zero zero zero one zero zero zero one zero zero zero one zero zero zero one zero zero zero one
+ ibq cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 vdd 0 quantizer
CWQP   qp    0  20f   $ wire estimates as in the modulator
CWQN   qn    0  20f
CWVCM  vcm   0  50f
CCMP0  cmp0  0  5f    $ retiming gate input, estimate
CCMP1  cmp1  0  5f
CCMP2  cmp2  0  5f
CCMP3  cmp3  0  5f
CCMP4  cmp4  0  5f
CCMP5  cmp5  0  5f
CCMP6  cmp6  0  5f

* ------------------------------------------------------------------------------
* DAC switch lines
* ------------------------------------------------------------------------------
* Units 0 and 1 of DAC2 and the ELD DAC hold opposite codes, so their currents
* cancel, and unit 0 of each has its own supply and ground pins. The DAC1 units
* sit inside the drawn integrator, so a ninth DAC1 unit on the same gate lines
* is measured, with both outputs on VCM. The other units toggle every cycle
* from 1.1 us, so the open loop does not integrate to a rail.
Vhi    hi_s  0  PWL(0 0 1u {vdd})
Rhi    hi_s  hi  1k
Vlo    lo    0  0
Vd     d_s   0  PULSE(0 {vdd} 1.1u 0.2n 0.2n 12.3n 25n)
Rd     d_s   d   100
Vdb    db_s  0  PULSE(0 {vdd} 1.1125u 0.2n 0.2n 12.3n 25n)
Rdb    db_s  db  100
Vsrc1  vdd      vdd_d1  0
Vsnk1  gnd_d1   0       0
Vsrc2  vdd      vdd_d2  0
Vsnk2  gnd_d2   0       0
Vsrce  vdd      vdd_e   0
Vsnke  gnd_e    0       0
XD1P  hi lo hi lo vcm vcm vbp vbpc vbn vbnc vdd_d1 gnd_d1 dac1_unit
XD2U0 hi lo hi lo vg2p vg2n vbp vbpc vbn vbnc vdd_d2 gnd_d2 dac2_unit
XD2U1 lo hi lo hi vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U2 d db d db vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U3 d db d db vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U4 d db d db vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U5 d db d db vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XD2U6 d db d db vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit
XELD0 hi lo hi lo qp qn vbpe vbpce vbne vbnce vdd_e gnd_e eld_unit
XELD1 lo hi lo hi qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD2 d db d db qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD3 d db d db qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD4 d db d db qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD5 d db d db qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit
XELD6 d db d db qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit

* KLU is left off. With the seven comparators in the netlist it took fifteen
* times as long as the default solver over the supply ramp, and longer after it.

* ------------------------------------------------------------------------------
* Run, 6 us
* ------------------------------------------------------------------------------
* The run is long enough to show a settling time of 4.1 us after the supply
* reaches 90%, with 1 us of hold behind it, twice the 2 us limit. A current
* that settles later reads as never settling. startup_post.py reads
* startup.dat and prints every figure.
.control
set num_threads=1
save v(vdd) v(vrefp) v(vrefn) v(xbias.bottom) v(vcm) v(out1p) v(out1n) v(out2p) v(out2n) i(vsrc1) i(vsnk1) i(vsrc2) i(vsnk2) i(vsrce) i(vsnke)
tran 1n 6u 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(vrefp) v(vrefn) v(xbias.bottom) v(vcm) v(out1p) v(out1n) v(out2p) v(out2n) i(vsrc1) i(vsnk1) i(vsrc2) i(vsnk2) i(vsrce) i(vsnke)
.endc

.end
