* ==============================================================================
* ota1.spice  first integrator's fully differential Miller OTA
* ==============================================================================

.subckt ota1 INP INN OUTP OUTN VCM IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMB   IBIAS IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 10 uA reference diode, long for ro and matching
XM5   TAIL  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=28    l=1    ad=8.12   as=8.12   pd=56.58  ps=56.58  $ first-stage tail, 70 uA
XM16  PB    IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 10 uA into the load bias diode
XM15  PB    PB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=20    l=3    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ load bias diode

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
XM1   ST1P  INP   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=24    l=1    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ input pair, small gate area because the virtual ground loads the output through C1
XM2   ST1N  INN   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt w=24    l=1    ad=6.96   as=6.96   pd=48.58  ps=48.58  $ input pair
XM3   ST1P  PB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=50    l=3    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ fixed load, 2.5x the bias diode, long for gain
XM4   ST1N  PB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=50    l=3    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ fixed load
XM3C  ST1P  CTRL  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=3.3   l=1    ad=0.957  as=0.957  pd=7.18   ps=7.18   $ CMFB load, small so CTRL stays fast
XM4C  ST1N  CTRL  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=3.3   l=1    ad=0.957  as=0.957  pd=7.18   ps=7.18   $ CMFB load

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
XM6   OUTP  ST1P  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=80    l=1    ad=23.2   as=23.2   pd=160.58 ps=160.58 $ driver, 200 uA, Vdsat 0.22 V at ss_cold for 1.3 V out at 1.62 V
XM7   OUTN  ST1N  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=80    l=1    ad=23.2   as=23.2   pd=160.58 ps=160.58 $ driver
XM8   OUTP  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=80    l=1    ad=23.2   as=23.2   pd=160.58 ps=160.58 $ current source, 200 uA, sets the sink limit
XM9   OUTN  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=80    l=1    ad=23.2   as=23.2   pd=160.58 ps=160.58 $ current source

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
XCCP  OUTP  ZP    sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.54 pF
XCCN  OUTN  ZN    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRZP  ZP    ST1P  VSS  sky130_fd_pr__res_high_po w=1 l=5   $ nulling resistor, zero beyond the crossover
XRZN  ZN    ST1N  VSS  sky130_fd_pr__res_high_po w=1 l=5

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
XRSP  OUTP  CMS   VSS  sky130_fd_pr__res_high_po w=1 l=480   $ CM sense, 156 kOhm, well above R2 of the next integrator
XRSN  OUTN  CMS   VSS  sky130_fd_pr__res_high_po w=1 l=480
XCSP  OUTP  CMS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ bypass, keeps the sense pole out of the CM loop
XCSN  OUTN  CMS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XM10  CTRL  CMS   ETAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ error pair, sense side
XM11  EREF  VCM   ETAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ error pair, reference side
XM12  ETAIL IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8    w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ error pair tail, 20 uA
XM13  CTRL  CTRL  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=3.3   l=1    ad=0.957  as=0.957  pd=7.18   ps=7.18   $ diode, mirrors into both CMFB loads
XM14  EREF  EREF  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=3.3   l=1    ad=0.957  as=0.957  pd=7.18   ps=7.18   $ diode, balances the pair

.ends ota1
