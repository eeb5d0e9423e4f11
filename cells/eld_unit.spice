* ==============================================================================
* eld_unit.spice  excess-loop-delay DAC current-steering unit
* ==============================================================================

.subckt eld_unit D DB DP DPB OUTP OUTN VBP VBPC VBN VBNC VDD VSS

* ------------------------------------------------------------------------------
* Source, 5.86 uA
* ------------------------------------------------------------------------------
* Outputs swing to 1.2 V, so the source and cascode run near 0.1 V of Vdsat to fit
* in 0.42 V at 1.62 V.
XPS  ps  VBP  VDD VDD sky130_fd_pr__pfet_01v8     w=40 l=4   ad=11.6 as=11.6 pd=80.58 ps=80.58   ; wide for low Vdsat, matching is second-order shaped
XPC  pc  VBPC ps  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; cascode
XPSN OUTN DPB pc  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; on for D = 1
XPSP OUTP DP  pc  VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; on for D = 0

* ------------------------------------------------------------------------------
* Sink, 5.86 uA
* ------------------------------------------------------------------------------
XNSP OUTP D   nc  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; on for D = 1
XNSN OUTN DB  nc  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; on for D = 0
XNC  nc  VBNC ns  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; cascode
XNS  ns  VBN  VSS VSS sky130_fd_pr__nfet_01v8     w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58      ; low Vdsat for the 0.6 V output floor

.ends eld_unit
