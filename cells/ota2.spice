* ==============================================================================
* ota2.spice  second integrator's fully differential Miller OTA
* ==============================================================================

.subckt ota2 INP INN OUTP OUTN VCM IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMB   IBIAS IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 10 uA reference diode, long for ro and matching
XM5   TAIL  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=16    l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  $ first-stage tail, 40 uA
XM16  PB    IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 10 uA into the load bias diode
XM15  PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10    l=1.5  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ load bias diode

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
XM1   ST1P  INP   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=24    l=1    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ input pair, weak inversion for gm/Id, low Vt for headroom at 0.9 V
XM2   ST1N  INN   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=24    l=1    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ input pair
XM3   ST1P  PB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10    l=1.5  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ fixed load, 1x the bias diode
XM4   ST1N  PB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=10    l=1.5  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ fixed load
XM3C  ST1P  CTRL  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2.5   l=0.75 ad=0.725  as=0.725  pd=5.58   ps=5.58   $ CMFB load, small so CTRL stays fast
XM4C  ST1N  CTRL  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2.5   l=0.75 ad=0.725  as=0.725  pd=5.58   ps=5.58   $ CMFB load

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
XM6   OUTP  ST1P  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=72    l=1    ad=20.88  as=20.88  pd=144.58 ps=144.58 $ driver, 110 uA, Vdsat under 0.27 V for 1.3 V out at 1.62 V
XM7   OUTN  ST1N  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=72    l=1    ad=20.88  as=20.88  pd=144.58 ps=144.58 $ driver
XM8   OUTP  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=44    l=1    ad=12.76  as=12.76  pd=88.58  ps=88.58  $ current source, 110 uA, sets the sink limit
XM9   OUTN  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=44    l=1    ad=12.76  as=12.76  pd=88.58  ps=88.58  $ current source

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
XCCP  OUTP  ZP    sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6   $ 0.5 pF
XCCN  OUTN  ZN    sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XRZP  ZP    ST1P  VSS  sky130_fd_pr__res_high_po w=1 l=5   $ nulling resistor, zero beyond the crossover
XRZN  ZN    ST1N  VSS  sky130_fd_pr__res_high_po w=1 l=5

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
XRSP  OUTP  CMS   VSS  sky130_fd_pr__res_high_po w=1 l=240   $ CM sense, well above the output resistance
XRSN  OUTN  CMS   VSS  sky130_fd_pr__res_high_po w=1 l=240
XCSP  OUTP  CMS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ bypass, keeps the sense pole out of the CM loop
XCSN  OUTN  CMS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XM10  CTRL  CMS   ETAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ error pair, sense side
XM11  EREF  VCM   ETAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ error pair, reference side
XM12  ETAIL IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ error pair tail, 20 uA
XM13  CTRL  CTRL  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2.5   l=0.75 ad=0.725  as=0.725  pd=5.58   ps=5.58   $ diode, mirrors into both CMFB loads
XM14  EREF  EREF  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2.5   l=0.75 ad=0.725  as=0.725  pd=5.58   ps=5.58   $ diode, balances the pair

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWP   OUTP  VSS   20f   $ wire estimate
CWN   OUTN  VSS   20f   $ wire estimate

.ends ota2
