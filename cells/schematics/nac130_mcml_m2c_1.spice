* nac130_mcml_m2c_1: MCML-to-CMOS converter (thesis 5.7).  Z = A (CMOS).
* Differential-to-single-ended amplifier: nmos pair on A / A_N with an RFN
* tail and a pmos mirror load (diode on the A side), output O1.  O1 only
* falls to the pair's source (~1 V), so a pmos common-source stage with an
* RFN current-sink load takes it to a near-rail O2; an inverter gives Z.
.subckt nac130_mcml_m2c_1 A A_N Z RFN RFP VGND VNB VPB VPWR
XMA D1 A TAIL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMAN O1 A_N TAIL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMT1 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMT2 TAIL RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XPD D1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.5
XPM O1 D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.5
XPC O2 O1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
XMS1 O2 RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMS2 O2 RFN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMI Z O2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI Z O2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
