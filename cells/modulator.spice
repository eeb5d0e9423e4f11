* ==============================================================================
* modulator.spice  second-order CT sigma-delta modulator, top level
* ==============================================================================

.subckt modulator VDD VSS VREFP VREFN INP INN CLK TEST HALF
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13
+ TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 VCM

* ------------------------------------------------------------------------------
* Bias and clock
* ------------------------------------------------------------------------------
XBIAS  VREFP VREFN ib1 ib2 ibq vbp vbpc vbn vbnc vbpe vbpce vbne vbnce VDD VSS bias
XCLK   CLK clki clkib VDD VSS clock_buffer

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------
XINT1  INP   INN   vg1p vg1n out1p out1n VCM ib1
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 db0 db1 db2 db3 db4 db5 db6
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dpb6
+ vbp vbpc vbn vbnc VDD VSS integrator1
XINT2  out1p out1n vg2p vg2n out2p out2n VCM ib2 VDD VSS integrator2
XRSP   out2p qp    VSS sky130_fd_pr__res_high_po w=1 l=11.2   $ Rs, 4 kOhm, with 0.2 pF of quantizer input a 0.8 ns pole
XRSN   out2n qn    VSS sky130_fd_pr__res_high_po w=1 l=11.2

* ------------------------------------------------------------------------------
* Quantizer and retiming
* ------------------------------------------------------------------------------
XQ     qp qn VREFP VREFN VCM clki clkib TEST HALF
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13
+ TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27
+ ibq CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 VDD VSS quantizer
XDRV   CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 clki clkib TEST
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6
+ db0 db1 db2 db3 db4 db5 db6
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6
+ dpb0 dpb1 dpb2 dpb3 dpb4 dpb5 dpb6 VDD VSS dac_driver

* ------------------------------------------------------------------------------
* DAC2 into the second virtual grounds
* ------------------------------------------------------------------------------
XD2U0 DOUT0 db0 dp0 dpb0 vg2p vg2n vbp  vbpc  vbn  vbnc  VDD VSS dac2_unit
XD2U1 DOUT1 db1 dp1 dpb1 vg2p vg2n vbp  vbpc  vbn  vbnc  VDD VSS dac2_unit
XD2U2 DOUT2 db2 dp2 dpb2 vg2p vg2n vbp  vbpc  vbn  vbnc  VDD VSS dac2_unit
XD2U3 DOUT3 db3 dp3 dpb3 vg2p vg2n vbp  vbpc  vbn  vbnc  VDD VSS dac2_unit
XD2U4 DOUT4 db4 dp4 dpb4 vg2p vg2n vbp  vbpc  vbn  vbnc  VDD VSS dac2_unit
XD2U5 DOUT5 db5 dp5 dpb5 vg2p vg2n vbp  vbpc  vbn  vbnc  VDD VSS dac2_unit
XD2U6 DOUT6 db6 dp6 dpb6 vg2p vg2n vbp  vbpc  vbn  vbnc  VDD VSS dac2_unit

* ------------------------------------------------------------------------------
* ELD DAC into the quantizer input
* ------------------------------------------------------------------------------
XELD0 DOUT0 db0 dp0 dpb0 qp   qn   vbpe vbpce vbne vbnce VDD VSS eld_unit
XELD1 DOUT1 db1 dp1 dpb1 qp   qn   vbpe vbpce vbne vbnce VDD VSS eld_unit
XELD2 DOUT2 db2 dp2 dpb2 qp   qn   vbpe vbpce vbne vbnce VDD VSS eld_unit
XELD3 DOUT3 db3 dp3 dpb3 qp   qn   vbpe vbpce vbne vbnce VDD VSS eld_unit
XELD4 DOUT4 db4 dp4 dpb4 qp   qn   vbpe vbpce vbne vbnce VDD VSS eld_unit
XELD5 DOUT5 db5 dp5 dpb5 qp   qn   vbpe vbpce vbne vbnce VDD VSS eld_unit
XELD6 DOUT6 db6 dp6 dpb6 qp   qn   vbpe vbpce vbne vbnce VDD VSS eld_unit

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* Each switch line runs past 21 units across the macro.
CWD0   DOUT0 VSS 25f
CWDB0  db0   VSS 25f
CWDP0  dp0   VSS 25f
CWDPB0 dpb0  VSS 25f
CWD1   DOUT1 VSS 25f
CWDB1  db1   VSS 25f
CWDP1  dp1   VSS 25f
CWDPB1 dpb1  VSS 25f
CWD2   DOUT2 VSS 25f
CWDB2  db2   VSS 25f
CWDP2  dp2   VSS 25f
CWDPB2 dpb2  VSS 25f
CWD3   DOUT3 VSS 25f
CWDB3  db3   VSS 25f
CWDP3  dp3   VSS 25f
CWDPB3 dpb3  VSS 25f
CWD4   DOUT4 VSS 25f
CWDB4  db4   VSS 25f
CWDP4  dp4   VSS 25f
CWDPB4 dpb4  VSS 25f
CWD5   DOUT5 VSS 25f
CWDB5  db5   VSS 25f
CWDP5  dp5   VSS 25f
CWDPB5 dpb5  VSS 25f
CWD6   DOUT6 VSS 25f
CWDB6  db6   VSS 25f
CWDP6  dp6   VSS 25f
CWDPB6 dpb6  VSS 25f
CWQP   qp    VSS 20f
CWQN   qn    VSS 20f
CWO1P  out1p VSS 30f   $ first integrator to the second, across the macro
CWO1N  out1n VSS 30f
CWVCM  VCM   VSS 50f

.ends modulator
