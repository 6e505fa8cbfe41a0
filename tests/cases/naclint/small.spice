* tiny test netlist
.subckt tiny_buf A Z VGND VPWR
*.PININFO A:I Z:O VGND:B VPWR:B
MN1 Z A VGND VGND nfet_01v8 w=0.65
+ l=0.15
XP1 Z A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
