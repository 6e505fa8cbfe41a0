* nac130_mcml_nand2_1: MCML AND/NAND, balanced.  Z = A & B, Z_N = !(A & B).
* B steers the tail to one of two A pairs; the B-low pair sends both sides
* to Z.  A dummy A pair on a source with no path to the tail (ND) puts two
* more drains on Z_N: each output sees three drains, each input three gates.
.subckt nac130_mcml_nand2_1 A A_N B B_N Z Z_N RFN RFP VGND VNB VPB VPWR
XPL1 Z_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XPL2 Z RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMT1 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMB N1 B TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMBN N0 B_N TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA1 Z_N A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA1N Z A_N N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA0 Z A N0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA0N Z A_N N0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMD Z_N A ND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMDN Z_N A_N ND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
