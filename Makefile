# nac130 / naclint.  `make` = build the library and sign it off; `make test` = test suite.
# Both create the project's venv (.venv) with the pinned packages first.  The main job
# (`make`, `make lint`, `make hd-lint`) writes only into build/; a committed report
# changes only through its own report command (signoff-report, hd-report, ...).
PY      ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A
export TMPDIR   ?= /tmp
export PYTHONPATH := $(CURDIR)/src
JOBS    ?= $(shell nproc)

# The kit is read from PDK, not assumed: stop at once, in one line, when it is
# not there (`make unmet` and `make brief` need no kit).
ifeq ($(filter-out unmet brief,$(or $(MAKECMDGOALS),all)),)
else ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/.),)
$(error kit '$(PDK)' not found: $(PDK_ROOT)/$(PDK) does not exist (PDK_ROOT=$(PDK_ROOT), PDK=$(PDK)))
endif

.PHONY: all venv gds signoff signoff-report kitxor drafts verilog test clean brief unmet release

all: signoff kitxor lint

$(VPY): pyproject.toml
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -e .
	touch $(VPY)

venv: $(VPY)

# The GDS is rebuilt only when the generator, the cell data or the template changed.
GDS     := build/gds/nac130.gds
GDS_SRC := $(wildcard src/nac130/*.py src/nac130/cells/*.py src/nac130/data/*.toml)
gds: $(GDS)
$(GDS): $(GDS_SRC) | $(VPY)
	$(VPY) -m nac130.build --out $@

verilog: $(VPY)
	$(VPY) -c "from nac130 import verilog; open('lib/nac130.v','w').write(verilog.library())"

# Every cell between taps and in the abutment array: Magic DRC, KLayout deck,
# extraction, netgen LVS, extracted ngspice at tt and ss.  The table goes to
# build/signoff/signoff.md; `make signoff-report` writes the committed reports/signoff.md.
signoff: $(VPY)
	$(VPY) -m nac130.signoff.flow --jobs $(JOBS) --report build/signoff/signoff.md

signoff-report: $(VPY)
	$(VPY) -m nac130.signoff.flow --jobs $(JOBS) --report reports/signoff.md

# No library cell reproduces a kit cell (diff/poly/li1/met1 XOR against sky130_fd_sc_hd).
kitxor: $(GDS)
	$(VPY) -m nac130.signoff.kit_xor $(GDS)

# Cells drawn but not yet within every limit (the bias cells; tech/unmet.toml
# lists their failing points, and the test suite runs the same sign-off).
drafts: $(VPY)
	$(VPY) -m nac130.signoff.flow --drafts --jobs $(JOBS) --report reports/drafts.md

# The brief, copied by command from the shared folder (never retyped).
BRIEF_SRC ?= ../shared/brief.toml
brief:
	cp $(BRIEF_SRC) tech/brief.toml

# The one list of what is not built or not met (tech/unmet.toml); CI ends with it.
# Standard library only: it prints whatever the tests did.
unmet:
	$(PY) -m nac130.signoff.unmet

# Tag and package LEF, Liberty and Verilog; refused while the unmet list holds a row.
release: $(VPY)
	$(VPY) -m nac130.signoff.release

# One line per test as it finishes (-v) and the slowest twenty at the end.
test: $(VPY)
	$(VPY) -m pytest -v --durations=20

clean:
	rm -rf build

# Views (issue 6): LEF, Liberty (tt, ss), Verilog into lib/; the STA test netlist.
.PHONY: views compare-hd test-views
views: $(VPY)
	$(VPY) -m nac130.lef --out lib/nac130.lef
	$(VPY) -m nac130.charlib --jobs $(JOBS) --out lib
	$(VPY) -c "from nac130 import verilog; open('lib/nac130.v','w').write(verilog.library())"
	$(VPY) -m nac130.charlib.stanet

# Area, delay, static power and supply current against sky130_fd_sc_hd.
compare-hd: $(VPY)
	$(VPY) -m nac130.charlib.compare_hd --out reports/compare_hd.md

test-views: $(VPY)
	$(VPY) -m pytest -q tests/test_views.py

# naclint on the library: GDS + hand-written netlists, plus lib/nac130.lef and
# lib/nac130_tt.lib when they exist. Exit 1 on findings, 2 on bad input.
.PHONY: lint
lint: $(GDS)
	$(VPY) -m naclint check tests/cases/naclint/nac130.toml \
		$(if $(wildcard lib/nac130.lef),--lef lib/nac130.lef) \
		$(if $(wildcard lib/nac130_tt.lib),--liberty lib/nac130_tt.lib) \
		--lyrdb build/naclint/naclint.lyrdb --stats

# Damaged copies of the library (issue 8): each caught by the stage meant to catch it.
.PHONY: damage
damage: $(VPY)
	$(VPY) -m nac130.signoff.damage --jobs 2 --report reports/damage.md

# CI time (issue 8): clean clone of HEAD, .ci/run pinned to two CPUs, time per stage.
.PHONY: ci-time
CPUS ?= 0,1
ci-time: $(VPY)
	$(VPY) -m nac130.signoff.ci_time --cpus $(CPUS) --out reports/ci_time.md

# naclint over the kit's own sky130_fd_sc_hd, read in place from $PDK_ROOT.
# hd-lint (main job, build/ only): counts, full JSON and the reviewed sample with Magic
#   and the KLayout deck run on the reviewed spots -> build/hd/hd_lint.md (~1 min).
# hd-bench: naclint vs sky130A_mr.drc on half and all cells (~1.5 min), and naclint on
#   one synthetic cell of 0.5, 1 and 2 M shapes (~1.5 min) -> build/hd/*.json.
# hd-report: the committed reports/hd_lint.md with both benchmarks; refused (exit 2)
#   while either benchmark file is missing (run hd-bench first).
.PHONY: hd-lint hd-bench hd-report
HD_MANIFEST := tests/cases/hd/sky130_fd_sc_hd.toml
HD_LINT     := $(VPY) -m naclint.hd_report $(HD_MANIFEST) --review tests/cases/hd/hd_review.toml \
		--json build/hd/hd_lint.json
hd-lint: $(VPY)
	$(HD_LINT) --out build/hd/hd_lint.md --no-bench

hd-bench: $(VPY)
	$(VPY) -m naclint.bench $(HD_MANIFEST) --deck-threads 2 --out build/hd/bench.json
	$(VPY) -m naclint.bench --big --out build/hd/bigcell_bench.json

hd-report: $(VPY)
	$(HD_LINT) --out reports/hd_lint.md --bench build/hd/bench.json \
		--big-bench build/hd/bigcell_bench.json

# Issue 4: CMOS<->MCML converters and the RFN / RFP bias cells through every
# sign-off stage, converter delays and bias accuracy tables.
.PHONY: mcml-bias
mcml-bias: $(VPY)
	$(VPY) -m nac130.signoff.bias_report --jobs $(JOBS) --out reports/mcml_bias.md

# Measured figures of every MCML cell (shipped and draft) at tt and ss after
# extraction, judged against the template [mcml] limits (issue 3).
.PHONY: mcml-report
# Folds in reports/mcml_seq.md and reports/mcml_bias.md (run seq-report and mcml-bias first).
mcml-report: $(VPY)
	$(VPY) -m nac130.signoff.mcml_report --jobs $(JOBS) --out reports/mcml_cells.md \
		--append reports/mcml_seq.md reports/mcml_bias.md

# MCML latch/flip-flop (issue 4): full sign-off plus setup, hold and clock-to-Q
# on the extracted netlists at tt and ss.
.PHONY: seq-report
seq-report: $(VPY)
	$(VPY) -m nac130.signoff.seq_bench --jobs $(JOBS) --report reports/mcml_seq.md

# Issue 7: the routed block (every row cell), signed off; reports/block.md.
.PHONY: block
block: $(VPY)
	$(VPY) -m nac130.block.flow --threads 2 --report reports/block.md
