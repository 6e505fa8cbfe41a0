* nac130_mcml_buf_1: MCML buffer. Z = A, Z_N = !A (differential).
* Loads: two pfets gated by RFP.  Pair: nfets on A / A_N.  Tail: two
* long nfets in parallel gated by RFN (sink ~10 uA).
.subckt nac130_mcml_buf_1 A A_N Z Z_N RFN RFP VGND VNB VPB VPWR
XPL1 Z_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XPL2 Z RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMA Z_N A TAIL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAN Z A_N TAIL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT1 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
.ends
