* ==============================================================================
* bias.spice  reference-tracking bias for DACs and amplifiers
* ==============================================================================

.subckt bias VREFP VREFN IB_OTA1 IB_OTA2 IB_QUANT VBP VBPC VBN VBNC VBPE VBPCE VBNE VBNCE VDD VSS

* ------------------------------------------------------------------------------
* Reference resistor Rb, 14 units from VREFP to bottom (7.07 uA)
* ------------------------------------------------------------------------------
XRB1  VREFP rb1    VSS sky130_fd_pr__res_high_po w=1 l=30
XRB2  rb1   rb2    VSS sky130_fd_pr__res_high_po w=1 l=30
XRB3  rb2   rb3    VSS sky130_fd_pr__res_high_po w=1 l=30
XRB4  rb3   rb4    VSS sky130_fd_pr__res_high_po w=1 l=30
XRB5  rb4   rb5    VSS sky130_fd_pr__res_high_po w=1 l=30
XRB6  rb5   rb6    VSS sky130_fd_pr__res_high_po w=1 l=30
XRB7  rb6   rb7    VSS sky130_fd_pr__res_high_po w=1 l=30
XRB8  rb7   rb8    VSS sky130_fd_pr__res_high_po w=1 l=30
XRB9  rb8   rb9    VSS sky130_fd_pr__res_high_po w=1 l=30
XRB10 rb9   rb10   VSS sky130_fd_pr__res_high_po w=1 l=30
XRB11 rb10  rb11   VSS sky130_fd_pr__res_high_po w=1 l=30
XRB12 rb11  rb12   VSS sky130_fd_pr__res_high_po w=1 l=30
XRB13 rb12  rb13   VSS sky130_fd_pr__res_high_po w=1 l=30
XRB14 rb13  bottom VSS sky130_fd_pr__res_high_po w=1 l=30

* ------------------------------------------------------------------------------
* Error amplifier, PMOS input at the VREFN level
* ------------------------------------------------------------------------------
* The tail is twice what the loop gain needs, and one resistor unit in each
* source takes the pair's gm back to that of a 4 uA pair. The Miller slew rate
* after power-up doubles while the crossover stays close to where it was.
XAT  tail  VBO    VDD  VDD sky130_fd_pr__pfet_01v8     w=14.4 l=4 ad=4.176 as=4.176 pd=29.18 ps=29.18 ; 8 uA tail, 0.8 of the VBO diode
XRD1 tail  src1   VSS      sky130_fd_pr__res_high_po w=1 l=30                                           ; source degeneration
XRD2 tail  src2   VSS      sky130_fd_pr__res_high_po w=1 l=30                                           ; matches XRD1
XA1  drive VREFN  src1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         ; lvt so the tail keeps headroom at 1.62 V
XA2  fold  bottom src2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         ; matches XA1
XAL2 fold  fold   VSS  VSS sky130_fd_pr__nfet_01v8     w=13.6 l=8 ad=3.944 as=3.944 pd=28.18 ps=28.18 ; current density of XREF, zero systematic offset
XAL1 drive fold   VSS  VSS sky130_fd_pr__nfet_01v8     w=13.6 l=8 ad=3.944 as=3.944 pd=28.18 ps=28.18 ; matches XAL2

* Miller compensation around XREF
XCC  comp bottom sky130_fd_pr__cap_mim_m3_1 w=39 l=39                                              ; 3 pF sets the loop crossover
XRZ  drive comp VSS sky130_fd_pr__res_high_po w=1 l=30                                              ; nulling resistor, moves the zero to the left half plane

* ------------------------------------------------------------------------------
* Reference device and NMOS copies, all L = 8 in weak inversion
* ------------------------------------------------------------------------------
XREF bottom drive VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58       ; 7.07 uA, saturated down to 0.1 V
XNO  VBO    drive VSS VSS sky130_fd_pr__nfet_01v8 w=34 l=8 ad=9.86 as=9.86 pd=68.58 ps=68.58       ; 10 uA into the VBO diode
XNP  VBP    drive VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58      ; 14.1 uA, four DAC1 units
XNPB VBP    drive VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58      ; second four, doubles the gm that settles VBP
XNPC VBPC   drive VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58       ; 3.54 uA for VBPC
XNE  VBPE   drive VSS VSS sky130_fd_pr__nfet_01v8 w=19.9 l=8 ad=5.771 as=5.771 pd=40.38 ps=40.38   ; 5.86 uA, one ELD unit
XNEC VBPCE  drive VSS VSS sky130_fd_pr__nfet_01v8 w=19.9 l=8 ad=5.771 as=5.771 pd=40.38 ps=40.38   ; 5.86 uA for VBPCE
Cdrive drive VSS 50f                                                                               ; wire estimate

* ------------------------------------------------------------------------------
* PMOS diode for amplifier tail, 10 uA outputs and NMOS cascode branches
* ------------------------------------------------------------------------------
XPO  VBO VBO VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58            ; 10 uA at about 0.2 V of Vdsat
XIB1 IB_OTA1  VBO VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58       ; 10 uA, compliance to VDD - 0.35 V
XIB2 IB_OTA2  VBO VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58       ; 10 uA
XIB3 IB_QUANT VBO VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58       ; 10 uA
XPNC VBNC  VBO VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38       ; 3.57 uA for VBNC
XPNE VBNCE VBO VDD VDD sky130_fd_pr__pfet_01v8 w=10.5 l=4 ad=3.045 as=3.045 pd=21.58 ps=21.58     ; 5.86 uA for VBNCE

* ------------------------------------------------------------------------------
* DAC1 and DAC2 gates: cascoded replicas, eight DAC1 units on VBP, twelve on VBN
* ------------------------------------------------------------------------------
XRP1  rp1 VBP VDD VDD sky130_fd_pr__pfet_01v8     w=62 l=8 ad=17.98 as=17.98 pd=124.58 ps=124.58    ; four DAC1 sources at a quarter of their area
XRP1B rp1 VBP VDD VDD sky130_fd_pr__pfet_01v8     w=62 l=8 ad=17.98 as=17.98 pd=124.58 ps=124.58    ; second four, kept to the same model bin
XRP2  rp2 VBP rp1 VDD sky130_fd_pr__pfet_01v8     w=62 l=8 ad=17.98 as=17.98 pd=124.58 ps=124.58    ; second half of the stack
XRP2B rp2 VBP rp1 VDD sky130_fd_pr__pfet_01v8     w=62 l=8 ad=17.98 as=17.98 pd=124.58 ps=124.58
XRP3  VBP VBPC rp2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58     ; four DAC1 cascodes
XRP3B VBP VBPC rp2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* The sink replica takes its current from the VBO diode, so VBN settles with
* VBP instead of after it. It is a stack of four like the unit sinks, because a
* stack of two L = 8 um devices carried 5% more per unit than the units.
XVN  VBN VBO  VDD VDD sky130_fd_pr__pfet_01v8     w=76.3 l=4 ad=22.13 as=22.13 pd=153.18 ps=153.18   ; 42.4 uA, twelve DAC1 sinks

XRN5 VBN VBNC rn4 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58     ; twelve DAC1 cascodes
XRN4 rn4 VBN  rn3 VSS sky130_fd_pr__nfet_01v8     w=87.75 l=8 ad=25.45 as=25.45 pd=176.08 ps=176.08 ; twelve DAC1 sinks, L = 8 in each of four
XRN3 rn3 VBN  rn2 VSS sky130_fd_pr__nfet_01v8     w=87.75 l=8 ad=25.45 as=25.45 pd=176.08 ps=176.08
XRN2 rn2 VBN  rn1 VSS sky130_fd_pr__nfet_01v8     w=87.75 l=8 ad=25.45 as=25.45 pd=176.08 ps=176.08
XRN1 rn1 VBN  VSS VSS sky130_fd_pr__nfet_01v8     w=87.75 l=8 ad=25.45 as=25.45 pd=176.08 ps=176.08

* Cascode gates sit 13 resistor units from the rail, so each source device keeps
* 13/28 of VREFP - VREFN (0.46 V) across it at every corner.
XPCD VBPC VBPC pcd VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; DAC1 cascode replica
XPCR1  VDD  pcr1  VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR2  pcr1 pcr2  VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR3  pcr2 pcr3  VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR4  pcr3 pcr4  VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR5  pcr4 pcr5  VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR6  pcr5 pcr6  VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR7  pcr6 pcr7  VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR8  pcr7 pcr8  VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR9  pcr8 pcr9  VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR10 pcr9 pcr10 VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR11 pcr10 pcr11 VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR12 pcr11 pcr12 VSS sky130_fd_pr__res_high_po w=1 l=30
XPCR13 pcr12 pcd   VSS sky130_fd_pr__res_high_po w=1 l=30

XNCD VBNC VBNC ncd VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58       ; DAC1 cascode replica
XNCR1  ncd  ncr1  VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR2  ncr1 ncr2  VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR3  ncr2 ncr3  VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR4  ncr3 ncr4  VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR5  ncr4 ncr5  VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR6  ncr5 ncr6  VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR7  ncr6 ncr7  VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR8  ncr7 ncr8  VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR9  ncr8 ncr9  VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR10 ncr9 ncr10 VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR11 ncr10 ncr11 VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR12 ncr11 ncr12 VSS sky130_fd_pr__res_high_po w=1 l=30
XNCR13 ncr12 VSS  VSS sky130_fd_pr__res_high_po w=1 l=30

Cvbp  VBP  VSS 200f                                                                                ; wire estimate
Cvbpc VBPC VSS 200f                                                                                ; wire estimate
Cvbn  VBN  VSS 200f                                                                                ; wire estimate
Cvbnc VBNC VSS 200f                                                                                ; wire estimate

* ------------------------------------------------------------------------------
* ELD gates: cascoded replicas of one ELD unit, 4 resistor units of headroom
* ------------------------------------------------------------------------------
XEP1 ep1  VBPE  VDD VDD sky130_fd_pr__pfet_01v8     w=40 l=4  ad=11.6 as=11.6 pd=80.58 ps=80.58    ; ELD source replica
XEP2 VBPE VBPCE ep1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; ELD cascode replica

XEC1 ec1  VBPE  VDD VDD sky130_fd_pr__pfet_01v8     w=40 l=4  ad=11.6 as=11.6 pd=80.58 ps=80.58    ; copy that feeds the NMOS replica
XEC2 VBNE VBPCE ec1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; cascode

XEN2 VBNE VBNCE en1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; ELD cascode replica
XEN1 en1  VBNE  VSS VSS sky130_fd_pr__nfet_01v8     w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58      ; ELD sink replica

XEPD VBPCE VBPCE epd VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; ELD cascode replica
XEPR1 VDD  epr1 VSS sky130_fd_pr__res_high_po w=1 l=30
XEPR2 epr1 epr2 VSS sky130_fd_pr__res_high_po w=1 l=30
XEPR3 epr2 epr3 VSS sky130_fd_pr__res_high_po w=1 l=30
XEPR4 epr3 epd  VSS sky130_fd_pr__res_high_po w=1 l=30

XEND VBNCE VBNCE end VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; ELD cascode replica
XENR1 end  enr1 VSS sky130_fd_pr__res_high_po w=1 l=30
XENR2 enr1 enr2 VSS sky130_fd_pr__res_high_po w=1 l=30
XENR3 enr2 enr3 VSS sky130_fd_pr__res_high_po w=1 l=30
XENR4 enr3 VSS  VSS sky130_fd_pr__res_high_po w=1 l=30

Cvbpe  VBPE  VSS 200f                                                                              ; wire estimate
Cvbpce VBPCE VSS 200f                                                                              ; wire estimate
Cvbne  VBNE  VSS 200f                                                                              ; wire estimate
Cvbnce VBNCE VSS 200f                                                                              ; wire estimate

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* While drive is low the weak pull-up raises kick, which draws current from the
* VBO diode and so turns on the amplifier tail; XSU2 releases it once XREF conducts.
XSU1 kick VSS   VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; weak pull-up, about 0.3 uA
XSU2 kick drive VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; drive sense
XSU3 VBO  kick  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; start-up current into the VBO diode

* VBP rises with VDD through the source gates of every unit. XSB3 pulls it down
* until XSS1, a small copy of the unit sources, carries more than XSS2, a copy
* of XREF. The two sit in other width bins than the devices they copy, so their
* ratio is set from simulation: XSS1 carries 1.1 times XSS2 at the final VBP at
* ss_hot and ff_cold, and the boost lets go at about 90% of the unit current.
XSB1 boost VSS   VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; weak pull-up
XSB2 boost sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; releases the boost
XSB3 VBP   boost VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; VBP pull-down, long to limit overshoot
XSS1 sense VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=8 ad=0.754 as=0.754 pd=6.18 ps=6.18      ; copy of the unit sources
XSS2 sense drive VSS VSS sky130_fd_pr__nfet_01v8 w=4.9 l=8 ad=1.421 as=1.421 pd=10.38 ps=10.38    ; copy of XREF
Csense sense VSS 20f                                                                              ; wire estimate

* VBN starts at 0 V. The follower XSN3 lifts it until XSN1, a two-device copy
* of the unit sinks, outruns XSN2, a copy of the VBO diode (1.12 to 1.19 times
* XSN2 at the final VBN). XSN3 is then held about 0.6 V below its source.
XSN1  nsense VBN    sn1 VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58     ; copy of the unit sinks
XSN1B sn1    VBN    VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
XSN2  nsense VBO    VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=4 ad=1.131 as=1.131 pd=8.38 ps=8.38     ; copy of the VBO diode
XSN3  VDD    nsense VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; VBN pull-up
Cnsense nsense VSS 20f                                                                            ; wire estimate

* VBPE starts at VDD like VBP, and its own 5.86 uA would take about 1.3 us to
* pull it down. XEB3 helps until XSE1, a copy of the ELD source, carries more
* than XSE2 and XSE3, a copy of XREF (1.1 times at the final VBPE). A pull-down
* on the VBP boost held VBPE 0.1 V low for 0.4 us, so VBPE has its own.
XEB1 eboost VSS    VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; weak pull-up
XEB2 eboost esense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         ; releases the boost
XEB3 VBPE   eboost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; VBPE pull-down
XSE1 esense VBPE   VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; copy of the ELD source
XSE2 esense drive  se1 VSS sky130_fd_pr__nfet_01v8 w=7 l=12 ad=2.03 as=2.03 pd=14.58 ps=14.58     ; copy of XREF
XSE3 se1    drive  VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=12 ad=2.03 as=2.03 pd=14.58 ps=14.58
Cesense esense VSS 20f                                                                            ; wire estimate

.ends bias
