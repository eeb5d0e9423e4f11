* ==============================================================================
* dac1_unit.spice  first DAC cascoded current-steering unit
* ==============================================================================

.subckt dac1_unit D DB DP DPB OUTP OUTN VBP VBPC VBN VBNC VDD VSS

* ------------------------------------------------------------------------------
* Source, 3.57 uA
* ------------------------------------------------------------------------------
XPS1 ps1 VBP  VDD VDD sky130_fd_pr__pfet_01v8     w=31 l=16  ad=8.99 as=8.99 pd=62.58 ps=62.58   ; 992 um2 in two halves for 0.08% matching
XPS2 ps2 VBP  ps1 VDD sky130_fd_pr__pfet_01v8     w=31 l=16  ad=8.99 as=8.99 pd=62.58 ps=62.58   ; second half, L beyond 20 is not modelled
XPC  pc  VBPC ps2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; lvt keeps VBPC above ground at ss_cold
XPSN OUTN DPB pc  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; on for D = 1, small to limit feedthrough
XPSP OUTP DP  pc  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; on for D = 0

* ------------------------------------------------------------------------------
* Sink, 3.57 uA
* ------------------------------------------------------------------------------
XNSP OUTP D   nc  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; on for D = 1
XNSN OUTN DB  nc  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; on for D = 0
XNC  nc  VBNC ns4 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58       ; cascode, about 0.1 V of Vdsat
XNS4 ns4 VBN  ns3 VSS sky130_fd_pr__nfet_01v8     w=15 l=16.5 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; 990 um2 in four quarters, same matching as the source
XNS3 ns3 VBN  ns2 VSS sky130_fd_pr__nfet_01v8     w=15 l=16.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XNS2 ns2 VBN  ns1 VSS sky130_fd_pr__nfet_01v8     w=15 l=16.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XNS1 ns1 VBN  VSS VSS sky130_fd_pr__nfet_01v8     w=15 l=16.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends dac1_unit
