quantizer TEST series switches: on-resistance and signal delay
* ==============================================================================
* qswitch.sp  TEST series switch resistance and delay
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
vclkb  clkb_s 0 pulse({vdd} 0 5n 0.1n 0.1n 12.4n 25n)
rclkb  clkb_s clkb 100
vtest  test   0 0
vhalf  half   0 {vdd}

* every code 7 with HALF high, zero trim
vcode1 one    0 {vdd}
vcode0 zero   0 0

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* OTA2 drives the Rs node through Rs. The differential input toggles +-10 mV
* between clock edges, so comparator 3 decides both ways, and a 100 mV step
* at 82 ns gives the delay of the series switch.

vinp   inp_t  0 pulse(0.895 0.905 20n 0.2n 0.2n 24.8n 50n)
vstep  inp_s  inp_t pwl(0 0 82n 0 82.2n 0.1)
vinn   inn_s  0 pulse(0.905 0.895 20n 0.2n 0.2n 24.8n 50n)
rsp    inp_s  inp 4k
rsn    inn_s  inn 4k

* test current for the on-resistance, into the comparator side of the switch
itest  0 xq.sip 0

xq inp inn vrefp vrefn vcm clk clkb test half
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

* on-resistance over the signal range
alter rsp = 1m
alter itest dc = 10u
dc vinp 0.5 1.3 0.01
let ron = (v(inp) - v(xq.sip)) / 10u
let ron_ohm = vecmax(abs(ron))
echo "ron_ohm = $&ron_ohm"

* delay from the Rs node to the comparator input, and decision time
reset
let delay_ps = 1e6
let rise_ns = 1e3
let fall_ns = 1e3
tran 0.05n 100n
let vhalf = v(vdd)[0] / 2
meas tran delay trig v(inp) val=0.955 rise=1 td=81n targ v(xq.sip) val=0.955 rise=1 td=81n
let delay_ps = delay * 1e12
meas tran rise trig v(clk) val=$&vhalf rise=2 targ v(cmp3) val=$&vhalf rise=1
meas tran fall trig v(clk) val=$&vhalf rise=3 targ v(cmp3) val=$&vhalf fall=1 td=40n
let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
let decision_ns = max(rise_ns, fall_ns)
echo "switch_delay_ps = $&delay_ps"
echo "decision_ns = $&decision_ns"
.endc

.end
