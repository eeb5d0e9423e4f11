* ==============================================================================
* capacitors_integrator2.spice  second integrator of known capacitance
* ==============================================================================

* C2 of 1.55 pF a side and nothing beside it
.subckt integrator2 INP INN VGP VGN OUTP OUTN VCM IBIAS VDD VSS
RP    INP   VGP   20k
RN    INN   VGN   20k
CP    VGP   OUTN  1.55p
CN    VGN   OUTP  1.55p
RB    IBIAS VSS   10k
.ends integrator2
