* nac130_mcml_c2m_1: CMOS-to-MCML converter (thesis 5.7).  Z = A, Z_N = !A.
* A CMOS inverter makes AB = !A; an MCML pair (loads on RFP, tail on RFN,
* the MCML buffer's sizes) steered by the full-swing A / AB.
.subckt nac130_mcml_c2m_1 A Z Z_N RFN RFP VGND VNB VPB VPWR
XMI AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPI AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XPL1 Z RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XPL2 Z_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMA Z_N A TAIL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAB Z AB TAIL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT1 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
.ends
