# naclint manifest of the nac130 library (paths relative to this file).
# The LEF and Liberty views are added by `make lint` when lib/ holds them.
gds = "../../../build/gds/nac130.gds"
cdl = ["../../../cells/schematics"]
template = "../../../src/nac130/data/nac130_template.toml"
pairs = "nac130.cells:ALL"
