* nac130_mcml_mux4_1: MCML 4:1 mux, three levels.  Z = A[{S1,S0}].
* Select transistors (S1, S0 levels) are two parallel W 0.65 fingers each
* (W 1.3): a W 0.65 pair two or three levels above the tail does not switch
* fully at the 0.40 V swing (thesis 3.3.3 swing ratio).
.subckt nac130_mcml_mux4_1 A0 A0_N A1 A1_N A2 A2_N A3 A3_N S0 S0_N S1 S1_N Z Z_N RFN RFP VGND VNB VPB VPWR
XPL1 Z_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XPL2 Z RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMT1 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMS1A H S1 TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS1B H S1 TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS1NA L S1_N TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS1NB L S1_N TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS0HA N3 S0 H VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS0HB N3 S0 H VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS0HNA N2 S0_N H VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS0HNB N2 S0_N H VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS0LA N1 S0 L VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS0LB N1 S0 L VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS0LNA N0 S0_N L VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS0LNB N0 S0_N L VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM3 Z_N A3 N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM3N Z A3_N N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2 Z_N A2 N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2N Z A2_N N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM1 Z_N A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM1N Z A1_N N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM0 Z_N A0 N0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM0N Z A0_N N0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
