* nac130_mcml_rfn_1: RFN current-mirror input (thesis 5.4).  IREF flows into
* two diode-connected nfets cut like an MCML gate's tail; their gate voltage
* is RFN, so every tail on the row's RFN track mirrors IREF 1:1.
* IREF and RFN are one net (the diode node): RTIE states the short, as Magic
* writes it (ext2spice short resistor).
.subckt nac130_mcml_rfn_1 IREF RFN RFP VGND VNB VPB VPWR
RTIE IREF RFN 0
XMD1 IREF IREF VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMD2 IREF IREF VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
.ends
