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
XAT  tail VBO   VDD  VDD sky130_fd_pr__pfet_01v8     w=7.2 l=4  ad=2.088 as=2.088 pd=14.98 ps=14.98 ; 4 uA tail, 0.4 of the VBO diode
XA1  drive VREFN tail VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58     ; lvt so the tail keeps headroom at 1.62 V
XA2  fold bottom tail VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58     ; matches XA1
XAL2 fold fold  VSS  VSS sky130_fd_pr__nfet_01v8     w=6.8 l=8  ad=1.972 as=1.972 pd=14.18 ps=14.18 ; current density of XREF, zero systematic offset
XAL1 drive fold VSS  VSS sky130_fd_pr__nfet_01v8     w=6.8 l=8  ad=1.972 as=1.972 pd=14.18 ps=14.18 ; matches XAL2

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
* DAC1 and DAC2 gates: cascoded replicas, eight DAC1 units on VBP
* ------------------------------------------------------------------------------
XRP1  rp1 VBP VDD VDD sky130_fd_pr__pfet_01v8     w=62 l=8 ad=17.98 as=17.98 pd=124.58 ps=124.58    ; four DAC1 sources at a quarter of their area
XRP1B rp1 VBP VDD VDD sky130_fd_pr__pfet_01v8     w=62 l=8 ad=17.98 as=17.98 pd=124.58 ps=124.58    ; second four, kept to the same model bin
XRP2  rp2 VBP rp1 VDD sky130_fd_pr__pfet_01v8     w=62 l=8 ad=17.98 as=17.98 pd=124.58 ps=124.58    ; second half of the stack
XRP2B rp2 VBP rp1 VDD sky130_fd_pr__pfet_01v8     w=62 l=8 ad=17.98 as=17.98 pd=124.58 ps=124.58
XRP3  VBP VBPC rp2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58     ; four DAC1 cascodes
XRP3B VBP VBPC rp2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

XCP1 cp1 VBP VDD VDD sky130_fd_pr__pfet_01v8     w=62 l=8 ad=17.98 as=17.98 pd=124.58 ps=124.58    ; copy that feeds the NMOS replica
XCP2 cp2 VBP cp1 VDD sky130_fd_pr__pfet_01v8     w=62 l=8 ad=17.98 as=17.98 pd=124.58 ps=124.58    ; second half of the stack
XCP3 VBN VBPC cp2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58     ; cascode

XRN5 VBN VBNC rn4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58         ; four DAC1 cascodes
XRN4 rn4 VBN rn3 VSS sky130_fd_pr__nfet_01v8 w=40 l=11 ad=11.6 as=11.6 pd=80.58 ps=80.58             ; four DAC1 sinks at a quarter of their area, same sink current
XRN3 rn3 VBN rn2 VSS sky130_fd_pr__nfet_01v8 w=40 l=11 ad=11.6 as=11.6 pd=80.58 ps=80.58           ; stack of four
XRN2 rn2 VBN rn1 VSS sky130_fd_pr__nfet_01v8 w=40 l=11 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRN1 rn1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=11 ad=11.6 as=11.6 pd=80.58 ps=80.58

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


* VBP rises with VDD through the source gates of every unit, and XNP and XNPB
* alone would take about 4 us to pull it down. XSB3 pulls it down hard until
* XSS1, a small copy of the unit sources, carries more than the 0.91 uA of XSS2,
* which is 91% of its own share at the final VBP.
XSB1 boost VSS   VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; weak pull-up
XSB2 boost sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          ; releases the boost
XSB3 VBP   boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; VBP pull-down, long to limit overshoot
XSS1 sense VBP   VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=8 ad=0.754 as=0.754 pd=6.18 ps=6.18      ; 1 uA at the final VBP, unit density
XSS2 sense drive VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=8 ad=0.899 as=0.899 pd=6.78 ps=6.78      ; 0.91 uA copy of XREF
Csense sense VSS 20f                                                                              ; wire estimate

.ends bias
