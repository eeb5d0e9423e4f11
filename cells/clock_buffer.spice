* ==============================================================================
* clock_buffer.spice  CMOS drivers for the quantizer and retiming clocks
* ==============================================================================

.subckt clock_buffer CLK CLKI CLKIB VDD VSS

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
XA1N a   CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; drives the two branches
XA1P a   CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* CLKI, two stages, about 230 fF of comparators, flip-flops and wire
* ------------------------------------------------------------------------------
XI1N CLKI a  VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       ; sized for about 230 fF
XI1P CLKI a  VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* CLKIB, three stages, flip-flops and wire only
* ------------------------------------------------------------------------------
XB1N b   a   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1P b   a   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2N CLKIB b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; sized to follow CLKI by one stage
XB2P CLKIB b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

Ca a VSS 5f                                                                                     ; wire estimate

.ends clock_buffer
