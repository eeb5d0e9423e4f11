* ==============================================================================
* trim_dac.spice  4-bit R-2R trim voltages with half step
* ==============================================================================

.subckt trim_dac B3 B2 B1 B0 HALF VTRIMP VTRIMN VREFP VREFN VDD VSS

* ------------------------------------------------------------------------------
* Leg drivers
* ------------------------------------------------------------------------------
* Each leg swings between VREFN and VREFP. The N ladder follows the complement
* of the code and the P ladder inverts the N legs, so the trim common mode
* stays at 0.9 V. The P drivers see 1 V of gate drive, hence lvt.

XDPB3P LPB3 LNB3 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k, small against 2R
XDPB3N LPB3 LNB3 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1k, small against 2R
XDPB2P LPB2 LNB2 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k, small against 2R
XDPB2N LPB2 LNB2 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1k, small against 2R
XDPB1P LPB1 LNB1 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k, small against 2R
XDPB1N LPB1 LNB1 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1k, small against 2R
XDPB0P LPB0 LNB0 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k, small against 2R
XDPB0N LPB0 LNB0 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1k, small against 2R
XDPHALFP LPHALF LNHALF VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k, small against 2R
XDPHALFN LPHALF LNHALF VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1k, small against 2R

XDNB3P LNB3 B3 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k, small against 2R
XDNB3N LNB3 B3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1k, small against 2R
XDNB2P LNB2 B2 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k, small against 2R
XDNB2N LNB2 B2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1k, small against 2R
XDNB1P LNB1 B1 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k, small against 2R
XDNB1N LNB1 B1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1k, small against 2R
XDNB0P LNB0 B0 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k, small against 2R
XDNB0N LNB0 B0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1k, small against 2R
XDNHALFP LNHALF HALF VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1k, small against 2R
XDNHALFN LNHALF HALF VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1k, small against 2R

* ------------------------------------------------------------------------------
* R-2R ladders
* ------------------------------------------------------------------------------
* The P termination goes to VREFP and the N one to VREFN, which centres the
* zero trim between codes 7 and 8 with HALF low.

XRPB3 VTRIMP LPB3 VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R, about 58k
XSP0 VTRIMP NP3 VSS sky130_fd_pr__res_high_po w=1 l=90   $ R, about 29k
XRPB2 NP3 LPB2 VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R, about 58k
XSP1 NP3 NP2 VSS sky130_fd_pr__res_high_po w=1 l=90   $ R, about 29k
XRPB1 NP2 LPB1 VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R, about 58k
XSP2 NP2 NP1 VSS sky130_fd_pr__res_high_po w=1 l=90   $ R, about 29k
XRPB0 NP1 LPB0 VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R, about 58k
XSP3 NP1 NP0 VSS sky130_fd_pr__res_high_po w=1 l=90   $ R, about 29k
XRPHALF NP0 LPHALF VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R, about 58k
XTP NP0 VREFP VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R termination

XRNB3 VTRIMN LNB3 VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R, about 58k
XSN0 VTRIMN NN3 VSS sky130_fd_pr__res_high_po w=1 l=90   $ R, about 29k
XRNB2 NN3 LNB2 VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R, about 58k
XSN1 NN3 NN2 VSS sky130_fd_pr__res_high_po w=1 l=90   $ R, about 29k
XRNB1 NN2 LNB1 VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R, about 58k
XSN2 NN2 NN1 VSS sky130_fd_pr__res_high_po w=1 l=90   $ R, about 29k
XRNB0 NN1 LNB0 VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R, about 58k
XSN3 NN1 NN0 VSS sky130_fd_pr__res_high_po w=1 l=90   $ R, about 29k
XRNHALF NN0 LNHALF VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R, about 58k
XTN NN0 VREFN VSS sky130_fd_pr__res_high_po w=1 l=180  $ 2R termination

* attenuator
* With R across the two outputs the trim gates stay within 0.9 +- 0.32 V,
* where the trim pair is linear.
XRX VTRIMP VTRIMN VSS sky130_fd_pr__res_high_po w=1 l=90  $ R, one third of the ladder swing
CTP VTRIMP VSS 5f  $ wire estimate
CTN VTRIMN VSS 5f  $ wire estimate

.ends trim_dac
