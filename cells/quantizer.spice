* ==============================================================================
* quantizer.spice  3-bit flash quantizer with trimmed comparators
* ==============================================================================

.subckt quantizer INP INN VREFP VREFN VCM CLK CLKB TEST HALF
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13
+ TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27
+ IBIAS CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 VDD VSS

* CLKB is not used: the comparators decide on the rising edge of CLK alone.

* ------------------------------------------------------------------------------
* Ladder and bias
* ------------------------------------------------------------------------------

XLAD  VREFP VREFN T5 T6 T7 VCM T9 T10 T11 VSS quantizer_ladder
XBIAS IBIAS VBP VBPC VCM VDD VSS quantizer_bias
CVCM  VCM VSS 50f  $ wire estimate

XTI1  TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ drives 45 switch gates
XTI2  TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ drives 45 switch gates

* ------------------------------------------------------------------------------
* Signal switches
* ------------------------------------------------------------------------------
* Series switches are closed while TEST is low. In TEST the ties must absorb the
* kickback of seven latches at each decision, which sets their size. At ss_cold
* a 1.8 V NMOS has 0.72 V of gate drive at mid-rail with 0.9 V of body bias, so
* both halves are lvt and wide enough for 1 kOhm over 0.5 to 1.3 V.

* series PMOS gates
* With the loop railed at 1.62 V the Rs node of INN rests 0.13 V above VDD, and
* at 125 C an lvt PMOS with its gate on VDD then passes about 4 uA into the tie.
* In TEST the gate is therefore lifted to the higher of VDD and its Rs node.
* Within a threshold of VDD neither lifting device conducts, and a railed node
* just under VDD let the floating gate sag and the switch leak 1 mV into the
* tie at ss_cold, so a weak keeper holds the gate at VDD there.
XSGPD GATEP TESTB VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ gate load only
XSGPE LIFTP TESTB VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate load only
XSGPU GATEP INP   LIFTP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small load on the Rs node
XSGPF GATEP VDD   INP   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outruns the leakage of GATEP
XSGPK GATEP TESTB VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ keeper, under 0.5 uA against XSGPF
XSGND GATEN TESTB VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ matches XSGPD
XSGNE LIFTN TESTB VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XSGPE
XSGNU GATEN INN   LIFTN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XSGPU
XSGNF GATEN VDD   INN   VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XSGPF
XSGNK GATEN TESTB VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ matches XSGPK

* series and tie switches
* Each series switch is split in two with its middle tied to VCM in TEST. A
* PMOS whose Rs node rests just under VDD has no gate drive to spare, and at
* ff, 1.62 V and 125 C its leakage put 0.6 mV across the tie. The middle tie
* takes that current, and the inner half then sits between two nodes at VCM.
XSSPN INP  TESTB MIDP VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28  as=9.28  pd=64.58  ps=64.58   $ half of 1 kOhm worst, twice as wide
XSSPP INP  GATEP MIDP VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ half of 1 kOhm worst, twice as wide
XSIPN MIDP TESTB SIP  VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28  as=9.28  pd=64.58  ps=64.58   $ inner half
XSIPP MIDP TEST  SIP  VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ inner half, both ends near VCM in TEST
XSMPN MIDP TEST  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58    $ middle tie, leakage only
XSMPP MIDP TESTB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58    $ middle tie, leakage only
XSTPN SIP  TEST  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64  as=4.64  pd=32.58  ps=32.58   $ tie, low R against latch kickback
XSTPP SIP  TESTB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28  as=9.28  pd=64.58  ps=64.58   $ tie, low R against latch kickback
CSIP  SIP VSS 30f  $ wire estimate, bus to seven comparators

XSSNN INN  TESTB MIDN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28  as=9.28  pd=64.58  ps=64.58   $ matches XSSPN
XSSNP INN  GATEN MIDN VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ matches XSSPP
XSINN MIDN TESTB SIN  VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28  as=9.28  pd=64.58  ps=64.58   $ matches XSIPN
XSINP MIDN TEST  SIN  VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ matches XSIPP
XSMNN MIDN TEST  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1  l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58    $ matches XSMPN
XSMNP MIDN TESTB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58    $ matches XSMPP
XSTNN SIN  TEST  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64  as=4.64  pd=32.58  ps=32.58   $ tie, low R against latch kickback
XSTNP SIN  TESTB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28  as=9.28  pd=64.58  ps=64.58   $ tie, low R against latch kickback
CSIN  SIN VSS 30f  $ wire estimate, bus to seven comparators

* differential tie
* The seven latches kick SIP and SIN in opposite directions. A direct path
* between them halves the differential impedance that the kickback sees.
XSDN  SIP TEST  SIN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ half a tie, 9 ps of delay
XSDP  SIP TESTB SIN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ half a tie, 9 ps of delay

* ------------------------------------------------------------------------------
* Reference switches
* ------------------------------------------------------------------------------

XRSP0N T5  TESTB RP0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSP0P T5  TEST  RP0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTP0N RP0 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTP0P RP0 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback
XRSN0N T11 TESTB RN0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSN0P T11 TEST  RN0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTN0N RN0 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTN0P RN0 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback

XRSP1N T6  TESTB RP1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSP1P T6  TEST  RP1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTP1N RP1 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTP1P RP1 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback
XRSN1N T10 TESTB RN1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSN1P T10 TEST  RN1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTN1N RN1 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTN1P RN1 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback

XRSP2N T7  TESTB RP2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSP2P T7  TEST  RP2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTP2N RP2 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTP2P RP2 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback
XRSN2N T9  TESTB RN2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSN2P T9  TEST  RN2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTN2N RN2 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTN2P RN2 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback

XRSP3N VCM TESTB RP3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSP3P VCM TEST  RP3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTP3N RP3 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTP3P RP3 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback
XRSN3N VCM TESTB RN3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSN3P VCM TEST  RN3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTN3N RN3 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTN3P RN3 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback

XRSP4N T9  TESTB RP4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSP4P T9  TEST  RP4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTP4N RP4 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTP4P RP4 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback
XRSN4N T7  TESTB RN4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSN4P T7  TEST  RN4 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTN4N RN4 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTN4P RN4 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback

XRSP5N T10 TESTB RP5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSP5P T10 TEST  RP5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTP5N RP5 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTP5P RP5 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback
XRSN5N T6  TESTB RN5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSN5P T6  TEST  RN5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTN5N RN5 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTN5P RN5 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback

XRSP6N T11 TESTB RP6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSP6P T11 TEST  RP6 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTP6N RP6 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTP6P RP6 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback
XRSN6N T5  TESTB RN6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DC path, gate load only
XRSN6P T5  TEST  RN6 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ DC path, gate load only
XRTN6N RN6 TEST  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tie, low R against latch kickback
XRTN6P RN6 TESTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ tie, low R against latch kickback

* ------------------------------------------------------------------------------
* Comparators and trims
* ------------------------------------------------------------------------------
* Comparator k has threshold (k - 3) x 125 mV and code TRIM[4k+3:4k].

XTRIM0 TRIM3 TRIM2 TRIM1 TRIM0 HALF VTP0 VTN0 VREFP VREFN VDD VSS trim_dac
XCMP0  SIP SIN RP0 RN0 CLK VTP0 VTN0 IBIAS VBP VBPC CMP0 CMPB0 VDD VSS comparator

XTRIM1 TRIM7 TRIM6 TRIM5 TRIM4 HALF VTP1 VTN1 VREFP VREFN VDD VSS trim_dac
XCMP1  SIP SIN RP1 RN1 CLK VTP1 VTN1 IBIAS VBP VBPC CMP1 CMPB1 VDD VSS comparator

XTRIM2 TRIM11 TRIM10 TRIM9 TRIM8 HALF VTP2 VTN2 VREFP VREFN VDD VSS trim_dac
XCMP2  SIP SIN RP2 RN2 CLK VTP2 VTN2 IBIAS VBP VBPC CMP2 CMPB2 VDD VSS comparator

XTRIM3 TRIM15 TRIM14 TRIM13 TRIM12 HALF VTP3 VTN3 VREFP VREFN VDD VSS trim_dac
XCMP3  SIP SIN RP3 RN3 CLK VTP3 VTN3 IBIAS VBP VBPC CMP3 CMPB3 VDD VSS comparator

XTRIM4 TRIM19 TRIM18 TRIM17 TRIM16 HALF VTP4 VTN4 VREFP VREFN VDD VSS trim_dac
XCMP4  SIP SIN RP4 RN4 CLK VTP4 VTN4 IBIAS VBP VBPC CMP4 CMPB4 VDD VSS comparator

XTRIM5 TRIM23 TRIM22 TRIM21 TRIM20 HALF VTP5 VTN5 VREFP VREFN VDD VSS trim_dac
XCMP5  SIP SIN RP5 RN5 CLK VTP5 VTN5 IBIAS VBP VBPC CMP5 CMPB5 VDD VSS comparator

XTRIM6 TRIM27 TRIM26 TRIM25 TRIM24 HALF VTP6 VTN6 VREFP VREFN VDD VSS trim_dac
XCMP6  SIP SIN RP6 RN6 CLK VTP6 VTN6 IBIAS VBP VBPC CMP6 CMPB6 VDD VSS comparator

.ends quantizer
