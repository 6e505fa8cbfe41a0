* nac130_buf_1: two inverters, X = A.
.subckt nac130_buf_1 A X RFN RFP VGND VNB VPB VPWR
XMN1 Y1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XMN2 X Y1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X Y1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends
