* nac130_fill_2: rails, bias tracks and wells, no devices.
.subckt nac130_fill_2 RFN RFP VGND VNB VPB VPWR
.ends
