* ==============================================================================
* dac_driver.spice  retiming and switch drivers for the three DACs
* ==============================================================================

.subckt dac_driver CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CLK CLKB TEST
+ D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DPB0 DPB1 DPB2 DPB3 DPB4 DPB5 DPB6 VDD VSS

XTN testb TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP testb TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Ctestb testb VSS 20f                                                                           ; wire estimate

* While TEST is high the code is held at D3..D0 = 1 and D6..D4 = 0 (y = +1/7).
* D and DB drive the NMOS switches and cross high. DP and DPB drive the PMOS
* switches and cross at about a third of VDD, so each unit always has a path for
* its current but both switches are never fully on. QB lags Q by one gate, so
* the DPB inverter is sized stronger and the DP pull-down weaker to meet it.

* ------------------------------------------------------------------------------
* Bit 0
* ------------------------------------------------------------------------------
XG0A n0  CMP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR with TEST
XG0B n0  TEST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG0C g0  TEST  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XG0D n0  CMP0 g0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XF0  n0 CLK CLKB q0 qb0 VDD VSS retime_flop
XH0N D0   q0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slow fall, high crossing
XH0P D0   q0  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI0N DB0  qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0P DB0  qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ0N DP0  q0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; DP inverter, weak fall to meet DPB
XJ0P DP0  q0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK0N DPB0 qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XK0P DPB0 qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* ------------------------------------------------------------------------------
* Bit 1
* ------------------------------------------------------------------------------
XG1A n1  CMP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR with TEST
XG1B n1  TEST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG1C g1  TEST  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XG1D n1  CMP1 g1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XF1  n1 CLK CLKB q1 qb1 VDD VSS retime_flop
XH1N D1   q1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slow fall, high crossing
XH1P D1   q1  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N DB1  qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P DB1  qb1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ1N DP1  q1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; DP inverter, weak fall to meet DPB
XJ1P DP1  q1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK1N DPB1 qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XK1P DPB1 qb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* ------------------------------------------------------------------------------
* Bit 2
* ------------------------------------------------------------------------------
XG2A n2  CMP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR with TEST
XG2B n2  TEST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG2C g2  TEST  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XG2D n2  CMP2 g2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XF2  n2 CLK CLKB q2 qb2 VDD VSS retime_flop
XH2N D2   q2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slow fall, high crossing
XH2P D2   q2  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N DB2  qb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P DB2  qb2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ2N DP2  q2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; DP inverter, weak fall to meet DPB
XJ2P DP2  q2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK2N DPB2 qb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XK2P DPB2 qb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* ------------------------------------------------------------------------------
* Bit 3
* ------------------------------------------------------------------------------
XG3A n3  CMP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR with TEST
XG3B n3  TEST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG3C g3  TEST  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XG3D n3  CMP3 g3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XF3  n3 CLK CLKB q3 qb3 VDD VSS retime_flop
XH3N D3   q3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slow fall, high crossing
XH3P D3   q3  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N DB3  qb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3P DB3  qb3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ3N DP3  q3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; DP inverter, weak fall to meet DPB
XJ3P DP3  q3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK3N DPB3 qb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XK3P DPB3 qb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* ------------------------------------------------------------------------------
* Bit 4
* ------------------------------------------------------------------------------
XG4A g4  CMP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NAND with TEST low
XG4B n4  testb g4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG4C n4  testb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG4D n4  CMP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF4  n4 CLK CLKB q4 qb4 VDD VSS retime_flop
XH4N D4   q4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slow fall, high crossing
XH4P D4   q4  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4N DB4  qb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4P DB4  qb4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ4N DP4  q4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; DP inverter, weak fall to meet DPB
XJ4P DP4  q4  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK4N DPB4 qb4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XK4P DPB4 qb4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* ------------------------------------------------------------------------------
* Bit 5
* ------------------------------------------------------------------------------
XG5A g5  CMP5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NAND with TEST low
XG5B n5  testb g5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG5C n5  testb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG5D n5  CMP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF5  n5 CLK CLKB q5 qb5 VDD VSS retime_flop
XH5N D5   q5  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slow fall, high crossing
XH5P D5   q5  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI5N DB5  qb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI5P DB5  qb5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ5N DP5  q5  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; DP inverter, weak fall to meet DPB
XJ5P DP5  q5  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK5N DPB5 qb5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XK5P DPB5 qb5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* ------------------------------------------------------------------------------
* Bit 6
* ------------------------------------------------------------------------------
XG6A g6  CMP6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NAND with TEST low
XG6B n6  testb g6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG6C n6  testb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG6D n6  CMP6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF6  n6 CLK CLKB q6 qb6 VDD VSS retime_flop
XH6N D6   q6  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slow fall, high crossing
XH6P D6   q6  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI6N DB6  qb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI6P DB6  qb6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ6N DP6  q6  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; DP inverter, weak fall to meet DPB
XJ6P DP6  q6  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XK6N DPB6 qb6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XK6P DPB6 qb6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

.ends dac_driver
