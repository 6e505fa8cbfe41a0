* nac130_inv_1: CMOS inverter, Y = !A.  Hand-written reference for LVS.
.subckt nac130_inv_1 A Y RFN RFP VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends
