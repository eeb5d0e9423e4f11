quantizer in TEST with railed integrators: error across the tied inputs
* ==============================================================================
* isolation.sp  tied comparator inputs with the loop railed
* ==============================================================================

.include $ROOT/cells/quantizer.spice

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vrefp  vrefp_s 0 {vrefp}
rrefp  vrefp_s vrefp 10
vrefn  vrefn_s 0 {vrefn}
rrefn  vrefn_s vrefn 10
xbias  vrefp vrefn ib1 ib2 ibias vbp vbpc vbn vbnc vbpe vbpce vbne vbnce vdd 0 bias

vclk   clk_s  0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
rclk   clk_s  clk 100
xclk   clk clki clkib vdd 0 clock_buffer
vtest  test_s 0 {vdd}
rtest  test_s test 1k
vhalf  half_s 0 {vdd}
rhalf  half_s half 1k
vcode1 one_s  0 {vdd}
rcode1 one_s  one 1k
vcode0 zero_s 0 0
rcode0 zero_s zero 1k

* ------------------------------------------------------------------------------
* Railed loop
* ------------------------------------------------------------------------------
* OTA2 outputs rest near 0.2 V and 1.6 V behind Rs. All seven ELD units push
* the same way, 41 uA a side at full code, which is more than the code that the
* DAC driver holds in TEST, so the Rs nodes sit beyond both rails' margins.

vo2p   o2p    0 0.2
vo2n   o2n    0 1.6
xrsp   o2p    inp 0 sky130_fd_pr__res_high_po w=1 l=11.2
xrsn   o2n    inn 0 sky130_fd_pr__res_high_po w=1 l=11.2
vdhi   dhi_s  0 {vdd}
rdhi   dhi_s  dhi 100
vdlo   dlo_s  0 0
rdlo   dlo_s  dlo 100
xeld0  dhi dlo dhi dlo inp inn vbpe vbpce vbne vbnce vdd 0 eld_unit
xeld1  dhi dlo dhi dlo inp inn vbpe vbpce vbne vbnce vdd 0 eld_unit
xeld2  dhi dlo dhi dlo inp inn vbpe vbpce vbne vbnce vdd 0 eld_unit
xeld3  dhi dlo dhi dlo inp inn vbpe vbpce vbne vbnce vdd 0 eld_unit
xeld4  dhi dlo dhi dlo inp inn vbpe vbpce vbne vbnce vdd 0 eld_unit
xeld5  dhi dlo dhi dlo inp inn vbpe vbpce vbne vbnce vdd 0 eld_unit
xeld6  dhi dlo dhi dlo inp inn vbpe vbpce vbne vbnce vdd 0 eld_unit
cinp   inp    0 20f   $ wire estimate, as in the modulator
cinn   inn    0 20f

xq inp inn vrefp vrefn vcm clki clkib test half
+ one one one zero  one one one zero  one one one zero  one one one zero
+ one one one zero  one one one zero  one one one zero
+ ibias cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 vdd 0 quantizer

* retiming latch inputs of the DAC driver
cl0 cmp0 0 5f
cl1 cmp1 0 5f
cl2 cmp2 0 5f
cl3 cmp3 0 5f
cl4 cmp4 0 5f
cl5 cmp5 0 5f
cl6 cmp6 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(xq.sip) v(xq.sin) v(xq.rp0) v(xq.rn0) v(xq.rp1) v(xq.rn1) v(xq.rp2) v(xq.rn2) v(xq.rp3) v(xq.rn3) v(xq.rp4) v(xq.rn4) v(xq.rp5) v(xq.rn5) v(xq.rp6) v(xq.rn6)
tran 0.05n 130n
set wr_singlescale
set wr_vecnames
wrdata isolation.dat v(inp) v(inn) v(xq.sip) v(xq.sin) v(xq.rp0) v(xq.rn0) v(xq.rp1) v(xq.rn1) v(xq.rp2) v(xq.rn2) v(xq.rp3) v(xq.rn3) v(xq.rp4) v(xq.rn4) v(xq.rp5) v(xq.rn5) v(xq.rp6) v(xq.rn6)
.endc

.end
