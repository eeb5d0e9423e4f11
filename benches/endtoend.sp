end-to-end trim search, code hand-back and conversion of the whole modulator
* ==============================================================================
* endtoend.sp  trim and conversion with the controller in the loop
* ==============================================================================
* benches/endtoend.py fills in the paths of the includes and the logic image.

.include @HEADER@
.include @NETLIST@
.include @CELLS@/integrator2.spice
.include @CELLS@/quantizer.spice
.include @CELLS@/dac_driver.spice
.include @CELLS@/modulator.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The post-processor reads these as literal numbers. TEST rises and falls
* three quarters into a cycle, away from both clock edges, so the first edge
* that sees it is known. TEST rises before edge 1, DONE follows edge 136 and
* the host hands the codes back at edge 137. TEST falls after it. The loop
* leaves its railed state within 14 cycles at tt (17 in the model), and the
* 128-code window opens at edge 170, 32 cycles after TEST falls.
* Reset is a 3 ns low pulse, because the logic starts with its inputs low
* and a reset held low from the start makes no falling edge.
.param tcycle=25n
.param t_clock=10n
.param t_reset=2n
.param t_test_rise=28.75n
.param t_test_fall=3453.75n
.param t_sample=4259.5n
.param ncodes=128
.param dc_input=0.25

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
* Clock, TEST and reset
* ------------------------------------------------------------------------------
Vclk    clk_s    0  PULSE(0 {vdd} {t_clock} 0.2n 0.2n 12.3n {tcycle})
Rclk    clk_s    clk  50
Vtest   test_s   0  PWL(0 0 {t_test_rise} 0 {t_test_rise + 0.2n} {vdd} {t_test_fall} {vdd} {t_test_fall + 0.2n} 0)
Rtest   test_s   test  1k
Vreset  reset_s  0  PWL(0 {vdd} {t_reset} {vdd} {t_reset + 0.2n} 0 {t_reset + 3n} 0 {t_reset + 3.2n} {vdd})
Rreset  reset_s  reset  1k

* ------------------------------------------------------------------------------
* Controller and host
* ------------------------------------------------------------------------------
* The bridges stand for the controller's own cells on sky130hd at tt. An
* input buffer adds 150 ps, and a flop with its output buffer adds 300 ps
* and drives a 200 ps edge. The 1 ns default of each would move every read
* and every TRIM edge by a large share of the half cycle.
Ain  [clk reset test cmp6 cmp5 cmp4 cmp3 cmp2 cmp1 cmp0 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+    [d_clk d_reset d_test d_cmp6 d_cmp5 d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0
+     d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] logic_input
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=150p fall_delay=150p)

Alogic [d_clk d_reset d_test d_cmp6 d_cmp5 d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0
+       d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+      [d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18
+       d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8
+       d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_sout d_done d_flag] controller
.model controller d_cosim simulation="/usr/local/lib/ngspice/ivlng.so" sim_args=["@LOGIC@"] delay=300p

Aout [d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18
+     d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8
+     d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_sout d_done]
+    [trim27_s trim26_s trim25_s trim24_s trim23_s trim22_s trim21_s trim20_s trim19_s trim18_s
+     trim17_s trim16_s trim15_s trim14_s trim13_s trim12_s trim11_s trim10_s trim9_s trim8_s
+     trim7_s trim6_s trim5_s trim4_s trim3_s trim2_s trim1_s trim0_s half_s sout_s done_s] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* outputs into the macro's pins and the host's inputs
Rtrim0   trim0_s   trim0   1k
Rtrim1   trim1_s   trim1   1k
Rtrim2   trim2_s   trim2   1k
Rtrim3   trim3_s   trim3   1k
Rtrim4   trim4_s   trim4   1k
Rtrim5   trim5_s   trim5   1k
Rtrim6   trim6_s   trim6   1k
Rtrim7   trim7_s   trim7   1k
Rtrim8   trim8_s   trim8   1k
Rtrim9   trim9_s   trim9   1k
Rtrim10  trim10_s  trim10  1k
Rtrim11  trim11_s  trim11  1k
Rtrim12  trim12_s  trim12  1k
Rtrim13  trim13_s  trim13  1k
Rtrim14  trim14_s  trim14  1k
Rtrim15  trim15_s  trim15  1k
Rtrim16  trim16_s  trim16  1k
Rtrim17  trim17_s  trim17  1k
Rtrim18  trim18_s  trim18  1k
Rtrim19  trim19_s  trim19  1k
Rtrim20  trim20_s  trim20  1k
Rtrim21  trim21_s  trim21  1k
Rtrim22  trim22_s  trim22  1k
Rtrim23  trim23_s  trim23  1k
Rtrim24  trim24_s  trim24  1k
Rtrim25  trim25_s  trim25  1k
Rtrim26  trim26_s  trim26  1k
Rtrim27  trim27_s  trim27  1k
Rhalf    half_s    half    1k
Rsout    sout_s    sout    1k
Csout    sout      0       100f
Rdone    done_s    done    1k
Cdone    done      0       100f

* ------------------------------------------------------------------------------
* Modulator
* ------------------------------------------------------------------------------
Xmod vdd 0 vrefp vrefn inp inn clk test half
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13
+ trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 vcm
+ modulator

* KLU halves the matrix factor time of this netlist, as in the dc testbench.
.option klu

.control
set num_threads=1
* XSPICE lowers trtol from 7 to 1 for the whole circuit when the deck holds
* any A device, which doubled the time points of the modulator. xtrtol keeps
* the default that the dc testbench runs with.
set xtrtol=7
save v(clk) v(test) v(sout) v(done)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18)
+ v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27)
tran 0.1n 7.436u 0 2n
set wr_singlescale
set wr_vecnames
wrdata endtoend.dat v(clk) v(test) v(sout) v(done)
+ v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18)
+ v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27)
.endc

.end
