* nac130_tiehi_1: HI held at VPWR by a pfet whose gate an nfet holds low.
.subckt nac130_tiehi_1 HI RFN RFP VGND VNB VPB VPWR
XMN N HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
