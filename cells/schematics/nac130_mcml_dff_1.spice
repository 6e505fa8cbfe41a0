* nac130_mcml_dff_1: MCML master-slave D flip-flop, rising-edge triggered.
* Two latch trees (thesis ch. 2.3).  Master (M/M_N): its clock pair steers the
* tail current to the D sense pair while CLK is low (transparent) and to the
* cross-coupled hold pair while CLK is high.  Slave (Q/Q_N): sense pair gated
* by M/M_N while CLK is high, hold pair while CLK is low.  Q takes the D that
* the master held at the rising edge of CLK.
.subckt nac130_mcml_dff_1 D D_N CLK CLK_N Q Q_N RFN RFP VGND VNB VPB VPWR
* master loads and tail
XMPL1 M_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMPL2 M RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMT1 MTAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 MTAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
* master clock pair: CLK_N high (CLK low) -> sense, CLK high -> hold
XMCN MS CLK_N MTAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC MH CLK MTAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* master sense pair (D) and hold pair (M, M_N)
XMD M_N D MS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMDN M D_N MS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMH M_N M MH VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMHN M M_N MH VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* slave loads and tail
XSPL1 Q_N RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XSPL2 Q RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XST1 STAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XST2 STAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
* slave clock pair: CLK high -> sense, CLK low (CLK_N high) -> hold
XSC SS CLK STAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSCN SH CLK_N STAIL VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* slave sense pair (M, M_N) and hold pair (Q, Q_N)
XSD Q_N M SS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSDN Q M_N SS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSH Q_N Q SH VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XSHN Q Q_N SH VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
