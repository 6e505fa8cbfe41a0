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

.PHONY: all venv gds signoff verilog test clean

all: signoff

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

test: $(VPY)
	$(VPY) -m pytest -q

clean:
	rm -rf build
