* nac130_mcml_mux2_1: MCML 2:1 mux.  Z = S ? A1 : A0.
.subckt nac130_mcml_mux2_1 A0 A0_N A1 A1_N S S_N Z Z_N RFN RFP VGND VNB VPB VPWR
XPL1 Z_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XPL2 Z RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMT1 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMS N1 S TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSN N0 S_N TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM1 Z_N A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM1N Z A1_N N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM0 Z_N A0 N0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM0N Z A0_N N0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
