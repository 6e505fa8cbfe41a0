* nac130_tielo_1: LO held at VGND by an nfet whose gate a pfet holds high.
.subckt nac130_tielo_1 LO RFN RFP VGND VNB VPB VPWR
XMN LO N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP N LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
