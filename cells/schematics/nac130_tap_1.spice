* nac130_tap_1: well taps only (VNB = VGND, VPB = VPWR through the taps).
.subckt nac130_tap_1 RFN RFP VGND VPWR
.ends
