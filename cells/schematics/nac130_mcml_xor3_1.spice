* nac130_mcml_xor3_1: MCML 3-input XOR.  Z = A ^ B ^ C.
* A, then a B pair on each side; nodes of equal A^B parity share one C pair.
.subckt nac130_mcml_xor3_1 A A_N B B_N C C_N Z Z_N RFN RFP VGND VNB VPB VPWR
XPL1 Z_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XPL2 Z RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMT1 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMA A1 A TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMAN A0 A_N TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB1 P0 B A1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB1N P1 B_N A1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB0 P1 B A0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB0N P0 B_N A0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC0 Z_N C P0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC0N Z C_N P0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC1 Z C P1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC1N Z_N C_N P1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
