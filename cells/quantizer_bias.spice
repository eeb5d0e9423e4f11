* ==============================================================================
* quantizer_bias.spice  comparator bias lines from the 10 uA input
* ==============================================================================

.subckt quantizer_bias IBIAS VBP VBPC VCM VDD VSS

XN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ diode, IBIAS is the tails' VBN line
* The cascode on VCM keeps XN1's drain still over the supply. Without it the
* preamplifier common mode moved 100 mV from 1.62 V to 1.98 V.
XN1 NC    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ 40 uA into the PMOS diode, slews VBP at power-up
XN3 VBP   VCM   NC  VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58      $ cascode, gate load on VCM only
* VBP rises with VDD and carries the gates of fourteen 80/8 sources, about
* 70 pF. With 10 uA in the diode it took 4 us to come down, and until then the
* preamplifiers had no load current and every comparator decided 1, which held
* the modulator at full code for 2.4 us after the clock started. The diode
* therefore runs at four times the unit current.
XP1 VBP   VBP   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=8 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ diode for the preamplifier sources, 40 uA
XN2 VBPC  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ 10 uA into the cascode diode
XP2 PD    PD    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ copy of XP1
XRC VBPC  PD    VSS sky130_fd_pr__res_high_po w=1 l=78                                          $ 25k, cascode gate 0.25 V below VBP
CBN IBIAS VSS 50f                                                                               $ wire estimate, seven comparators
CBP VBP   VSS 50f                                                                               $ wire estimate, seven comparators
CBC VBPC  VSS 50f                                                                               $ wire estimate, seven comparators

.ends quantizer_bias
