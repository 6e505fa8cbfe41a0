* nac130_mcml_rfp_1: RFP replica bias, the variable swing controller (thesis
* 5.3, paper fig. 3).  Replica of a three-level gate path: load XPL (RFP),
* three stacked pair nfets XMS1-3 held on by VPWR, tail XMT1/2 (RFN) -> RL,
* the low output level of a library gate; XMO, the bottom level's off nfet
* (gate VREF, a gate's low input), leaks to VPWR as a real tree's off side.
* Stage 1: nmos pair (VREF on the mirror's diode side, RL on the output
* side), RFN tail, pmos mirror -> S1.  Stage 2: pmos common source on S1
* with an RFN sink -> RFP.  The loop holds RL = VREF = VDD - swing.
.subckt nac130_mcml_rfp_1 VREF RFN RFP VGND VNB VPB VPWR
XMV D1 VREF TA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR S1 RL TA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA1 TA RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMA2 TA RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XPD D1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.5
XPM S1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.5
XPL RL RFP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=1.0
XMS3 RL VPWR X2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS2 X2 VPWR X1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS1 X1 VPWR RT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMO VPWR VREF RT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMT1 RT RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 RT RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XPC RFP S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.5
XMK RFP RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
.ends
