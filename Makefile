# nac130 / naclint.  `make` = build the library and sign it off; `make test` = test suite.
# Both create the project's venv (.venv) with the pinned packages first.
PY      ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A
export TMPDIR   ?= /tmp
export PYTHONPATH := $(CURDIR)/src
JOBS    ?= $(shell nproc)

.PHONY: all venv gds signoff kitxor drafts verilog test clean

all: signoff kitxor lint

$(VPY): pyproject.toml
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -e .
	touch $(VPY)

venv: $(VPY)

gds: $(VPY)
	$(VPY) -m nac130.build

verilog: $(VPY)
	$(VPY) -c "from nac130 import verilog; open('lib/nac130.v','w').write(verilog.library())"

# Every cell between taps and in the abutment array: Magic DRC, KLayout deck,
# extraction, netgen LVS, extracted ngspice at tt and ss.
signoff: $(VPY)
	$(VPY) -m signoff.flow --jobs $(JOBS) --report reports/signoff.md

# No library cell reproduces a kit cell (diff/poly/li1/met1 XOR against sky130_fd_sc_hd).
kitxor: gds
	$(VPY) -m signoff.kit_xor build/gds/nac130.gds

# Cells drawn but not yet within every limit (see src/nac130/cells/mcml.py).
drafts: $(VPY)
	-$(VPY) -m signoff.flow --drafts --jobs $(JOBS) --report reports/drafts.md

test: $(VPY)
	$(VPY) -m pytest -q

clean:
	rm -rf build

# Views (issue 6): LEF, Liberty (tt, ss), Verilog into lib/; the STA test netlist.
.PHONY: views compare-hd test-views
views: $(VPY)
	$(VPY) -m nac130.lef --out lib/nac130.lef
	$(VPY) -m charlib --jobs $(JOBS) --out lib
	$(VPY) -c "from nac130 import verilog; open('lib/nac130.v','w').write(verilog.library())"
	$(VPY) -m charlib.stanet

# Area, delay, static power and supply current against sky130_fd_sc_hd.
compare-hd: $(VPY)
	$(VPY) -m charlib.compare_hd --out reports/compare_hd.md

test-views: $(VPY)
	$(VPY) -m pytest -q tests/test_views.py

# naclint on the library: GDS + hand-written netlists, plus lib/nac130.lef and
# lib/nac130_tt.lib when they exist. Exit 1 on findings, 2 on bad input.
.PHONY: lint
lint: gds
	$(VPY) -m naclint check tests/cases/naclint/nac130.toml \
		$(if $(wildcard lib/nac130.lef),--lef lib/nac130.lef) \
		$(if $(wildcard lib/nac130_tt.lib),--liberty lib/nac130_tt.lib) \
		--lyrdb build/naclint/naclint.lyrdb --stats

# Issue 7: the routed block (every row cell), signed off; reports/block.md.
.PHONY: block
block: $(VPY)
	$(VPY) -m block.flow --threads 2 --report reports/block.md
