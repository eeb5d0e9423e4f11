* ==============================================================================
* dac2_unit.spice  second DAC cascoded current-steering unit
* ==============================================================================

.subckt dac2_unit D DB DP DPB OUTP OUTN VBP VBPC VBN VBNC VDD VSS

* ------------------------------------------------------------------------------
* Source, 2.57 uA
* ------------------------------------------------------------------------------
XPS1 ps2 VBP  VDD VDD sky130_fd_pr__pfet_01v8     w=11.2 l=16 ad=3.248 as=3.248 pd=22.98 ps=22.98 ; 0.72 of DAC1 at half its L, mismatch is first-order shaped
XPC  pc  VBPC ps2 VDD sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 ad=2.088 as=2.088 pd=14.98 ps=14.98 ; DAC1 cascode density
XPSN OUTN DPB pc  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; on for D = 1, small to limit feedthrough
XPSP OUTP DP  pc  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; on for D = 0

* ------------------------------------------------------------------------------
* Sink, 2.57 uA
* ------------------------------------------------------------------------------
XNSP OUTP D   nc  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; on for D = 1
XNSN OUTN DB  nc  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; on for D = 0
XNC  nc  VBNC ns2 VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=1 ad=1.044 as=1.044 pd=7.78 ps=7.78    ; DAC1 cascode density
XNS2 ns2 VBN  ns1 VSS sky130_fd_pr__nfet_01v8     w=5.4 l=16.5 ad=1.566 as=1.566 pd=11.38 ps=11.38 ; 0.72 of DAC1 at half its L
XNS1 ns1 VBN  VSS VSS sky130_fd_pr__nfet_01v8     w=5.4 l=16.5 ad=1.566 as=1.566 pd=11.38 ps=11.38

.ends dac2_unit
