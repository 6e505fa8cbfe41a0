* nac130_fill_1: rails, bias tracks and wells, no devices.
.subckt nac130_fill_1 RFN RFP VGND VNB VPB VPWR
.ends
