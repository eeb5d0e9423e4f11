* ==============================================================================
* integrator1.spice  first active-RC integrator around ota1
* ==============================================================================

.subckt integrator1 INP INN VGP VGN OUTP OUTN VCM IBIAS VDD VSS

* ------------------------------------------------------------------------------
* Rin, two resistor units a side
* ------------------------------------------------------------------------------
XRP1  INP   RP    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRP2  RP    VGP   VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN1  INN   RN    VSS  sky130_fd_pr__res_high_po w=1 l=30
XRN2  RN    VGN   VSS  sky130_fd_pr__res_high_po w=1 l=30

* ------------------------------------------------------------------------------
* C1, 4.2 pF a side
* ------------------------------------------------------------------------------
XCP   VGP   OUTN  sky130_fd_pr__cap_mim_m3_1 w=45.15 l=45.15
XCN   VGN   OUTP  sky130_fd_pr__cap_mim_m3_1 w=45.15 l=45.15

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
XOTA  VGP   VGN   OUTP  OUTN  VCM  IBIAS VDD VSS ota1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWGP  VGP   VSS   10f   $ wire estimate
CWGN  VGN   VSS   10f   $ wire estimate
CWOP  OUTP  VSS   30f   $ wire estimate, with the bottom plate of C1
CWON  OUTN  VSS   30f   $ wire estimate, with the bottom plate of C1

.ends integrator1
