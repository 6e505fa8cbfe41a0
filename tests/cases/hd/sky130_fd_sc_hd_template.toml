# Row template of the kit's sky130_fd_sc_hd library, as naclint needs it.
# Numbers are the library's own frame (site unithd from its LEF/tech LEF; rail,
# well and implant crossings at the cell x-edges as the library's cells draw
# them).  Units: um; y from the cell's bottom (VGND) edge.  No [bias] and no
# [mcml]: a CMOS library, so naclint's MCML checks report themselves skipped.

[library]
name = "sky130_fd_sc_hd"
vdd = 1.8

[site]
name = "unithd"
width = 0.46
height = 2.72
symmetry = "Y"
max_rows = 2                  # the lpflow level shifters are two rows high (LEF SIZE 5.44)

[tracks]
pitch = 0.34
count = 8
y_offset = 0.17
x_pitch = 0.46
x_offset = 0.23
grid = 0.005

[rails]                       # met1 rails centred on the cell edges, li1 under them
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

[taps]                        # the library's tap cells (own implant split, no outline in the GDS)
cells = ["sky130_fd_sc_hd__tap_1", "sky130_fd_sc_hd__tap_2", "sky130_fd_sc_hd__tapvgnd_1",
         "sky130_fd_sc_hd__tapvgnd2_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"]

[naclint]                     # naclint's own limits for this library
min_pin_access = 1            # usable on-grid access points per signal pin: one is what a router needs
