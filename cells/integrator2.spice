* ==============================================================================
* integrator2.spice  second active-RC integrator around ota2
* ==============================================================================

.subckt integrator2 INP INN VGP VGN OUTP OUTN VCM IBIAS VDD VSS

* ------------------------------------------------------------------------------
* R2, two resistor units a side
* ------------------------------------------------------------------------------
XRP1  INP   RP    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP2  RP    VGP   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN1  INN   RN    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN2  RN    VGN   VSS  sky130_fd_pr__res_high_po w=1 l=30

* ------------------------------------------------------------------------------
* C2, 1.55 pF a side
* ------------------------------------------------------------------------------
XCP   VGP   OUTN  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4   $ 1.55 pF, damps the loop at RC -27%
XCN   VGN   OUTP  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
XOTA  VGP   VGN   OUTP  OUTN  VCM  IBIAS VDD VSS ota2

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWGP  VGP   VSS   10f   $ wire estimate
CWGN  VGN   VSS   10f   $ wire estimate
CWOP  OUTP  VSS   30f   $ wire estimate, with the bottom plate of C2
CWON  OUTN  VSS   30f   $ wire estimate, with the bottom plate of C2

.ends integrator2
