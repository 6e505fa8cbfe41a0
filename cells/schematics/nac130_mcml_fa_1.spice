* nac130_mcml_fa_1: MCML full adder, two gates in one cell, each with its own
* tail and loads.  S = A ^ B ^ CI (parity tree as in xor3); CO = MAJ(A, B, CI):
* A, then B on each side; A != B meets at X, where CI casts the vote.  When
* A == B the current still passes a CI-level pair whose two drains go to the
* decided output (CY1 -> CO_N, CY0 -> CO): every path is three devices long,
* so CO and CO_N switch alike on a B arc.
.subckt nac130_mcml_fa_1 A A_N B B_N CI CI_N S S_N CO CO_N RFN RFP VGND VNB VPB VPWR
* sum gate
XSPL1 S_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XSPL2 S RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XSMT1 STAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XSMT2 STAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XSMA SA1 A STAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSMAN SA0 A_N STAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSMB1 SP0 B SA1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSMB1N SP1 B_N SA1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSMB0 SP1 B SA0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSMB0N SP0 B_N SA0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSMC0 S_N CI SP0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSMC0N S CI_N SP0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSMC1 S CI SP1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSMC1N S_N CI_N SP1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* carry gate
XCPL1 CO_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XCPL2 CO RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XCMT1 CTAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XCMT2 CTAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XCMA CA1 A CTAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCMAN CA0 A_N CTAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCMB1 CY1 B CA1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCMB1N CX B_N CA1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCMB0 CX B CA0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCMB0N CY0 B_N CA0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCMC CO_N CI CX VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCMCN CO CI_N CX VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCMD1 CO_N CI CY1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCMD1N CO_N CI_N CY1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCMD0 CO CI CY0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XCMD0N CO CI_N CY0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
