* nac130_mcml_nand2_1: MCML AND/NAND.  Z = A & B, Z_N = !(A & B).
* B steers the tail to the A pair (B high) or straight into Z (B low).
.subckt nac130_mcml_nand2_1 A A_N B B_N Z Z_N RFN RFP VGND VNB VPB VPWR
XPL1 Z_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XPL2 Z RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMT1 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMB N1 B TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMBN Z B_N TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA Z_N A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMAN Z A_N N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
