* nac130_mcml_latch_1: MCML D latch.  Q follows D while CLK is high, holds while low.
* The clock pair steers the tail current to the sense pair (D) or to the
* cross-coupled hold pair, whose gates are the outputs.
.subckt nac130_mcml_latch_1 D D_N CLK CLK_N Q Q_N RFN RFP VGND VNB VPB VPWR
XPL1 Q_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XPL2 Q RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMT1 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMC S CLK TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCN H CLK_N TAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMD Q_N D S VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMDN Q D_N S VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMH Q_N Q H VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMHN Q Q_N H VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
