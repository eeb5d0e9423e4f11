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
vclkb  clkb_s 0 pulse({vdd} 0 5n 0.1n 0.1n 12.4n 25n)
rclkb  clkb_s clkb 100
vtest  test_s 0 {vdd}
rtest  test_s test 1k
vhalf  half   0 {vdd}
vcode1 one    0 {vdd}
vcode0 zero   0 0

* ------------------------------------------------------------------------------
* Railed loop
* ------------------------------------------------------------------------------
* OTA2 outputs rest near 0.2 V and 1.6 V behind Rs, and the ELD DAC pushes
* 41 uA a side further out, so the Rs nodes sit beyond both rails' margins.

vo2p   o2p    0 0.2
vo2n   o2n    0 1.6
rsp    o2p    inp 4k
rsn    o2n    inn 4k
ieldp  inp    0 41u
ieldn  0      inn 41u
cinp   inp    0 0.1p
cinn   inn    0 0.1p

xq inp inn vrefp vrefn vcm clk clkb test half
+ one one one zero  one one one zero  one one one zero  one one one zero
+ one one one zero  one one one zero  one one one zero
+ ibias cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 vdd 0 quantizer

cl0 cmp0 0 5f
cl1 cmp1 0 5f
cl2 cmp2 0 5f
cl3 cmp3 0 5f
cl4 cmp4 0 5f
cl5 cmp5 0 5f
cl6 cmp6 0 5f

.control
set num_threads=1
tran 0.05n 130n

* worst tied pair over four cycles after settling
let window = time ge 30e-9
let worst = vecmax(abs(v(xq.sip) - v(xq.sin)) * window)
let pair = vecmax(abs(v(xq.rp0) - v(xq.rn0)) * window)
if pair > worst
  let worst = pair
end
let pair = vecmax(abs(v(xq.rp1) - v(xq.rn1)) * window)
if pair > worst
  let worst = pair
end
let pair = vecmax(abs(v(xq.rp2) - v(xq.rn2)) * window)
if pair > worst
  let worst = pair
end
let pair = vecmax(abs(v(xq.rp3) - v(xq.rn3)) * window)
if pair > worst
  let worst = pair
end
let pair = vecmax(abs(v(xq.rp4) - v(xq.rn4)) * window)
if pair > worst
  let worst = pair
end
let pair = vecmax(abs(v(xq.rp5) - v(xq.rn5)) * window)
if pair > worst
  let worst = pair
end
let pair = vecmax(abs(v(xq.rp6) - v(xq.rn6)) * window)
if pair > worst
  let worst = pair
end
let tie_error_mv = worst * 1e3
echo "tie_error_mv = $&tie_error_mv"
.endc

.end
