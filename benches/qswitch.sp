quantizer TEST series switches: on-resistance, delay and decision time
* ==============================================================================
* qswitch.sp  TEST series switch resistance and delay
* ==============================================================================

.include $ROOT/cells/quantizer.spice

* The post-processor reads these as literal numbers.
.param t_ramp_start=0.5u
.param t_ramp_stop=8.5u
.param t_clocked=5n
.param step_after=150n
.param tcycle=25n
.param ramp_low=0.4
.param ramp_high=1.3
.param test_current=10u

* The clocked run moves t0 to t_clocked.
.param t0=20u

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vrefp  vrefp_s 0 {vrefp}
rrefp  vrefp_s vrefp 10
vrefn  vrefn_s 0 {vrefn}
rrefn  vrefn_s vrefn 10
xbias  vrefp vrefn ib1 ib2 ibias vbp vbpc vbn vbnc vbpe vbpce vbne vbnce vdd 0 bias

* clock held low through the on-resistance ramp
vclk   clk_s  0 pulse(0 {vdd} {t0} 0.1n 0.1n 12.4n {tcycle})
rclk   clk_s  clk 100
xclk   clk clki clkib vdd 0 clock_buffer
vtest  test_s 0 0
rtest  test_s test 1k
vhalf  half_s 0 {vdd}
rhalf  half_s half 1k

* every code 7 with HALF high, zero trim
vcode1 one_s  0 {vdd}
rcode1 one_s  one 1k
vcode0 zero_s 0 0
rcode0 zero_s zero 1k

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* First run: both Rs nodes ramp slowly over the signal range while 10 uA flows
* back through each series switch, which gives the on-resistance. At 0.1 V/us
* the comparator inputs draw under 0.5% of the test current. Second run: the
* clock starts, the differential input toggles +-10 mV between clock edges so
* that comparator 3 decides both ways, and a 100 mV step on INP gives the
* switch delay.

vlevel level  0 pwl(0 {ramp_low} {t_ramp_start} {ramp_low} {t_ramp_stop} {ramp_high})
vtogp  tp     level pulse(-5m 5m {t0 + tcycle / 2} 0.2n 0.2n {tcycle - 0.2n} {2 * tcycle})
vstep  sp     tp    pwl(0 0 {t0 + step_after} 0 {t0 + step_after + 0.2n} 0.1)
vtogn  sn     level pulse(5m -5m {t0 + tcycle / 2} 0.2n 0.2n {tcycle - 0.2n} {2 * tcycle})
xrsp   sp     inp   0 sky130_fd_pr__res_high_po w=1 l=11.2
xrsn   sn     inn   0 sky130_fd_pr__res_high_po w=1 l=11.2
cinp   inp    0 20f   $ wire estimate, as in the modulator
cinn   inn    0 20f

itestp 0 xq.sip {test_current}
itestn 0 xq.sin {test_current}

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
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(xq.sip) v(xq.sin)
tran 10n 8.5u 0 20n
wrdata qswitch_ramp.dat v(inp) v(inn) v(xq.sip) v(xq.sin)

* t0 takes the value of t_clocked
alterparam t0 = 5n
alterparam ramp_low = 0.9
alterparam ramp_high = 0.9
alterparam test_current = 0
reset
save v(vdd) v(clk) v(inp) v(xq.sip) v(cmp3)
tran 0.02n 170n 0 0.05n
wrdata qswitch_clock.dat v(vdd) v(clk) v(inp) v(xq.sip) v(cmp3)
.endc

.end
