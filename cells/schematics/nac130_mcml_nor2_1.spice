* nac130_mcml_nor2_1: MCML OR/NOR, balanced.  Z = A | B, Z_N = !(A | B).
* B high: an A pair with both sides on Z_N; B low: the A pair decides.  A
* dummy A pair on ND (no path to the tail) balances the drains on Z.
.subckt nac130_mcml_nor2_1 A A_N B B_N Z Z_N RFN RFP VGND VNB VPB VPWR
XPL1 Z_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XPL2 Z RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMT1 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMB N1 B TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMBN N0 B_N TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA1 Z_N A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA1N Z_N A_N N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA0 Z_N A N0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA0N Z A_N N0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMD Z A ND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMDN Z A_N ND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
