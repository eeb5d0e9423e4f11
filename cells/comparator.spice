* ==============================================================================
* comparator.spice  dual-pair preamplifier, trimmed latch, RS latch
* ==============================================================================

.subckt comparator INP INN REFP REFN CLK VTRIMP VTRIMN VBN VBP VBPC OUT OUTB VDD VSS

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* INP and REFN pull PN down, INN and REFP pull PP down, so PP - PN follows
* (INP - INN) - (REFP - REFN). Split tails keep the degeneration free of DC drop.

* signal pair
XM1  PN  INP SP1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6              $ weak inversion, low Vgs at the 0.71 V tap
XM2  PP  INN SP2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6              $ matches XM1
XRD1 SP1 SP2 VSS sky130_fd_pr__res_high_po w=1 l=180                                                 $ about 58k, linear to +-0.5 V
XT1  SP1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58                $ 10 uA, low Vdsat for 0.2 V of headroom
XT2  SP2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58                $ matches XT1

* reference pair
XM3  PP  REFP SR1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6             $ same as the signal pair
XM4  PN  REFN SR2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6             $ same as the signal pair
XRD2 SR1 SR2 VSS sky130_fd_pr__res_high_po w=1 l=180                                                 $ matches XRD1 for equal pair gain
XT3  SR1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58                $ matches XT1
XT4  SR2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58                $ matches XT1

* loads
* The PMOS sources give 5 uA a side more than the pairs sink. That excess
* through RL and RM sets the output common mode near 0.9 V whatever VDD is,
* so the latch input pair and the trim transistors see the same gate level.
* The cascodes hold the sources' drains still. Without them the output common
* mode moved 155 mV over the supply range and the trim step with it.
* The sources and the tails are long and wide for matching. Their current
* mismatch reaches the input divided by the 15 uS of a degenerated pair, and
* it grows at cold with their gm/I.
XP1  PC1 VBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58       $ 25 uA at the bias diode density, low Vdsat
XP2  PC2 VBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58       $ matches XP1
XP3  PP  VBPC PC1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6           $ cascode, wide and short for headroom
XP4  PN  VBPC PC2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6           $ matches XP3
XRL1 PP  CM  VSS sky130_fd_pr__res_high_po w=1 l=90                                                  $ about 29k, gain near 0 dB with XRD1
XRL2 PN  CM  VSS sky130_fd_pr__res_high_po w=1 l=90                                                  $ matches XRL1
XRM  CM  VSS VSS sky130_fd_pr__res_high_po w=1 l=305                                                 $ about 98k, common mode level
CPP  PP  VSS 5f                                                                                      $ wire estimate
CPN  PN  VSS 5f                                                                                      $ wire estimate

* ------------------------------------------------------------------------------
* Regeneration latch
* ------------------------------------------------------------------------------

XL1  DP  PP     TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ input pair, area for offset
XL2  DN  PN     TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ matches XL1
XTR1 DP  VTRIMP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ trim, about a tenth of XL1
XTR2 DN  VTRIMN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matches XTR1
XL0  TAIL CLK   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ clocked tail

XL3  LN  LP  DP  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ regeneration
XL4  LP  LN  DN  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ matches XL3
XL5  LN  LP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ regeneration, lvt for 1.62 V
XL6  LP  LN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ matches XL5

* reset
XR1  LN  CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ precharge
XR2  LP  CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ precharge
XR3  DN  CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ precharge, clears memory
XR4  DP  CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ precharge, clears memory

* ------------------------------------------------------------------------------
* Output buffers and RS latch
* ------------------------------------------------------------------------------
* The latch nodes drive inverters only, whose outputs return low at every reset.
* Their load on LN and LP is then the same whatever the held decision, so the
* previous decision leaves no offset.

XB1  LNB  LN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ small load on the latch
XB2  LNB  LN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58           $ small load on the latch
XB3  LPB  LP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ matches XB1
XB4  LPB  LP  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58           $ matches XB2

* LN falls when PP > PN, so LNB sets OUT.
XS1  OUT  LPB  NP1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ series pair, twice the nfet
XS2  NP1  OUTB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ series pair, twice the nfet
XS3  OUT  LPB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58          $ NOR pull-down
XS4  OUT  OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58          $ NOR pull-down
XS5  OUTB LNB  NP2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ matches XS1
XS6  NP2  OUT  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ matches XS2
XS7  OUTB LNB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58          $ matches XS3
XS8  OUTB OUT  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58          $ matches XS4

.ends comparator
