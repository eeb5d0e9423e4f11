dc testbench of the whole modulator
* ==============================================================================
* dc.sp  whole modulator converting a DC input
* ==============================================================================

.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/dac_driver.spice
.include $ROOT/cells/modulator.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The post-processor reads these as literal numbers. The run starts from
* the operating point with the clock low, so the bias is settled and the
* integrators may rest at a rail. The loop leaves the rail within 20 cycles
* at every corner, and the 128-code window opens 40 cycles after the first
* clock edge. The run ends 0.5 ns after the window closes at 4.2995 us.
* Power-up is the startup testbench's.
.param tcycle=25n
.param t_clock=0.1u
.param t_sample=1.0995u
.param ncodes=128

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
Vdd        vdd      0  {vdd}
Vrefp_src  vrefp_s  0  {vrefp}
Rrefp      vrefp_s  vrefp  10
Crefp      vrefp    0  100p
Vrefn_src  vrefn_s  0  {vrefn}
Rrefn      vrefn_s  vrefn  10
Crefn      vrefn    0  100p

* ------------------------------------------------------------------------------
* Input, 100 Ohm a side
* ------------------------------------------------------------------------------
Vinp  inp_s  0  {0.9 + dc_input/2}
Rinp  inp_s  inp  100
Vinn  inn_s  0  {0.9 - dc_input/2}
Rinn  inn_s  inn  100

* ------------------------------------------------------------------------------
* Clock, 40 MHz with 200 ps edges, and static pins
* ------------------------------------------------------------------------------
Vclk   clk_s  0  PULSE(0 {vdd} {t_clock} 0.2n 0.2n 12.3n {tcycle})
Rclk   clk_s  clk  50
Vone   one_s  0  {vdd}
Rone   one_s  one  1k
Vzero  zero   0  0
Rtest  zero   test  1k
Rhalf  zero   half  1k

* mid-scale trim code 8 on every comparator, since this run has no mismatch
Xmod vdd 0 vrefp vrefn inp inn clk test half
+ zero zero zero one zero zero zero one zero zero zero one zero zero zero one zero zero zero one zero zero zero one zero zero zero one
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 vcm
+ modulator

* KLU cuts the matrix factor time of this size of netlist by about half.
* At ss_cold no stepping finds the operating point and ngspice's transient
* operating point does.
.option klu

.control
set num_threads=1
save v(vdd) v(vrefp) v(vrefn) i(vdd) i(vrefp_src) i(vrefn_src) v(vcm) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)
tran 0.1n 4.30u 0 2n
let out1p = v(xmod.out1p)
let out1n = v(xmod.out1n)
let out2p = v(xmod.out2p)
let out2n = v(xmod.out2n)
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(vdd) v(vrefp) v(vrefn) i(vdd) i(vrefp_src) i(vrefn_src) v(vcm) out1p out1n out2p out2n
.endc

.end
