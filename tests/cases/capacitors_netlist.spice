* ==============================================================================
* capacitors_netlist.spice  integrators of known capacitance, no devices
* ==============================================================================

* C1 of 4.104 pF a side with 180 fF and 174 fF beside it, as the extracted
* first integrator, 6.8 fF and 5.2 fF from each output to its own side's
* virtual ground, and 21 fF between the virtual grounds
.subckt integrator1 INP INN VGP VGN OUTP OUTN VCM IBIAS
+ D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DPB0 DPB1 DPB2 DPB3 DPB4 DPB5 DPB6
+ VBP VBPC VBN VBNC VDD VSS
RP    INP   VGP   20k
RN    INN   VGN   20k
CP    VGP   OUTN  4.104p
CN    VGN   OUTP  4.104p
CPP   VGP   OUTN  180f
CPN   VGN   OUTP  174f
CSP   VGP   OUTP  6.8f
CSN   VGN   OUTN  5.2f
CGG   VGP   VGN   21f
CWP   OUTP  VSS   60f
CWN   OUTN  VSS   60f
RB    IBIAS VSS   10k
.ends integrator1

.subckt bias VREFP VREFN IB1 IB2 IBQ VBP VBPC VBN VBNC VBPE VBPCE VBNE VBNCE VDD VSS
R1    IB1   VSS   10k
R2    IB2   VSS   10k
R3    IBQ   VSS   10k
R4    VBP   VSS   10k
R5    VBPC  VSS   10k
R6    VBN   VSS   10k
R7    VBNC  VSS   10k
R8    VBPE  VSS   10k
R9    VBPCE VSS   10k
R10   VBNE  VSS   10k
R11   VBNCE VSS   10k
.ends bias
