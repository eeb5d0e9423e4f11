* ==============================================================================
* integrator1.spice  first integrator with its DAC1 units, drawn
* ==============================================================================

.subckt integrator1 INP INN VGP VGN OUTP OUTN VCM IBIAS
+ D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DPB0 DPB1 DPB2 DPB3 DPB4 DPB5 DPB6
+ VBP VBPC VBN VBNC VDD VSS

* ------------------------------------------------------------------------------
* Rin, two resistor units a side
* ------------------------------------------------------------------------------
XRP1  INP   RP    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP2  RP    VGP   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN1  INN   RN    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN2  RN    VGN   VSS  sky130_fd_pr__res_high_po w=1 l=30

* ------------------------------------------------------------------------------
* C1, 4.2 pF a side
* ------------------------------------------------------------------------------
XCP   VGP   OUTN  sky130_fd_pr__cap_mim_m3_1 w=45.15 l=45.15
XCN   VGN   OUTP  sky130_fd_pr__cap_mim_m3_1 w=45.15 l=45.15

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
XOTA  VGP   VGN   OUTP  OUTN  VCM  IBIAS VDD VSS ota1

* ------------------------------------------------------------------------------
* DAC1 into the virtual grounds
* ------------------------------------------------------------------------------
XD1U0 D0 DB0 DP0 DPB0 VGP VGN VBP VBPC VBN VBNC VDD VSS dac1_unit
XD1U1 D1 DB1 DP1 DPB1 VGP VGN VBP VBPC VBN VBNC VDD VSS dac1_unit
XD1U2 D2 DB2 DP2 DPB2 VGP VGN VBP VBPC VBN VBNC VDD VSS dac1_unit
XD1U3 D3 DB3 DP3 DPB3 VGP VGN VBP VBPC VBN VBNC VDD VSS dac1_unit
XD1U4 D4 DB4 DP4 DPB4 VGP VGN VBP VBPC VBN VBNC VDD VSS dac1_unit
XD1U5 D5 DB5 DP5 DPB5 VGP VGN VBP VBPC VBN VBNC VDD VSS dac1_unit
XD1U6 D6 DB6 DP6 DPB6 VGP VGN VBP VBPC VBN VBNC VDD VSS dac1_unit

.ends integrator1
