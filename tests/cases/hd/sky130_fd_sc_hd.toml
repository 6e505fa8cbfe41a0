# naclint manifest of the kit's own sky130_fd_sc_hd library, read in place from
# $PDK_ROOT (nothing of the kit is copied here). `make hd-lint` runs it.
gds = "${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
lef = "${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
techlef = "${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
cdl = ["${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]
liberty = "${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
template = "sky130_fd_sc_hd_template.toml"
pairs = ""                    # no MCML pair registry: pairs come from Liberty complementary_pin only
missing = "report"            # physical-only cells (fill, tap) have no Liberty: listed, not fatal
