* ==============================================================================
* quantizer_ladder.spice  16-segment threshold ladder of the quantizer
* ==============================================================================

.subckt quantizer_ladder VREFP VREFN T5 T6 T7 VCM T9 T10 T11 VSS

* Segment 62.5 mV, about 1.06k each, 59 uA from the reference.
XR0  T1    VREFN VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR1  T2    T1    VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR2  T3    T2    VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR3  T4    T3    VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR4  T5    T4    VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR5  T6    T5    VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR6  T7    T6    VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR7  VCM   T7    VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR8  T9    VCM   VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR9  T10   T9    VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR10 T11   T10   VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR11 T12   T11   VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR12 T13   T12   VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR13 T14   T13   VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR14 T15   T14   VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching
XR15 VREFP T15   VSS sky130_fd_pr__res_high_po w=4 l=12  $ wide for tap matching

.ends quantizer_ladder
