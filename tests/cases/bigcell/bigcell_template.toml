# Row template of naclint's synthetic big cell (python -m naclint.bigcell): a block
# many rows high (odd rows flipped) drawn on the kit's unithd site, with the frame of
# sky130_fd_sc_hd (rails, wells and implants cross the x-edges as that library's
# cells do).  The generator reads its geometry from here.  Units: um; y from the
# cell's bottom (VGND) edge.  No [bias] and no [mcml]: a CMOS block.

[library]
name = "naclint_bigcell"
vdd = 1.8

[site]
name = "unithd"
width = 0.46
height = 2.72
symmetry = "Y"
max_rows = 400                # the 2 M-shape cell is about 220 rows high

[tracks]
pitch = 0.34
count = 8
y_offset = 0.17
x_pitch = 0.46
x_offset = 0.23
grid = 0.005

[rails]                       # met1 rails centred on the row edges, li1 under them
met1_width = 0.48
li1_width = 0.17
vgnd_y = 0.0
vpwr_y = 2.72

[wells]                       # edges at the cell x-edges; nwell and psdm run past the top edge
nwell_y0 = 1.305
nwell_y1 = 2.91
nsdm_y0 = -0.19
nsdm_y1 = 1.015
psdm_y0 = 1.355
psdm_y1 = 2.91

[naclint]
min_pin_access = 1
