```
make            # build every nac130 cell from source, sign it off (DRC, LVS, extracted sims) and lint it with naclint
make test       # the test suite: runners, generator, planted faults, whole-library sign-off, views, naclint
```

Both create `.venv/` with the pinned packages first (`pip install -e .`); they need the
machine's SKY130 kit (`$PDK_ROOT/$PDK`, `PDK_ROOT=/opt/pdk`, `PDK=sky130A`), magic, netgen,
klayout, ngspice and iverilog on PATH. A `PDK` naming no kit there stops `make`, every entry
point and the test run at once with one line naming it. `make` prints a line per cell as its
sign-off finishes and writes only into `build/` (the sign-off table: `build/signoff/signoff.md`);
`make test` prints a line per test and the slowest twenty. CI (`.ci/run`) runs `make test` and
ends, whatever the tests did, with `make unmet`: the one list of what is not built or not met
yet (see [What is not met yet](#what-is-not-met-yet-techunmettoml)).

# naclint and nac130

**nac130** is a MOS current-mode logic (MCML) standard-cell library for SKY130 with the CMOS
cells a block needs around it; **naclint** is the QA kit that checks a cell library. This
repository generates every cell from data, signs each one off, writes its views and lints it.

## naclint on your own library

Install it with `pip install .` from this folder (packages `naclint` and `nac130`; the nac130
template ships inside; `naclint --version` names the installed version), then:

```
naclint template-draft --lef LIB.lef --gds LIB.gds --out LIB_template.toml   # review it
naclint check --gds LIB.gds --lef LIB.lef --cdl NETLISTS --liberty LIB.lib --template LIB_template.toml --lyrdb LIB.lyrdb
```

`template-draft` writes a starting row template (site, tracks, rails, well and implant edges,
tap cells), each number commented with where it was found. `check` prints one line per finding
and exits 0 (clean), 1 (findings) or 2 (bad input, one line naming the file). The configuration
is checked before any geometry is read, and all of its gaps are reported at once. `--lyrdb`
writes a KLayout marker database: each finding is filed under its cell and marked by the faulty
shape or edge (`klayout LIB.gds -m LIB.lyrdb`). The user guide,
[docs/naclint.md](docs/naclint.md), has every check and its rule sources, the manifest keys, the
template tables, the output formats and a worked example on the kit's `sky130_fd_sc_hd`.
Big cells are read in place and traced by KLayout, so memory grows with the cell, not with a
copy per shape: the benchmark section of `reports/hd_lint.md` has the seconds and peak memory
for one cell of 0.5, 1 and 2 million shapes.

## Cells

| shipped (every stage passes) | |
|---|---|
| physical | `nac130_tap_1`, `nac130_fill_1`, `nac130_fill_2` |
| CMOS | `nac130_inv_1`, `nac130_buf_1`, `nac130_tiehi_1`, `nac130_tielo_1` |
| MCML | `nac130_mcml_buf_1`, `nac130_mcml_mux2_1`, `nac130_mcml_xor2_1`, `nac130_mcml_nand2_1`, `nac130_mcml_nor2_1`, `nac130_mcml_mux4_1` (select pairs folded), `nac130_mcml_xor3_1`, `nac130_mcml_fa_1` (full adder: XOR3 sum + majority carry, each its own tail), `nac130_mcml_latch_1`, `nac130_mcml_dff_1` (master-slave, rising edge) |
| converters | `nac130_mcml_c2m_1` (CMOS -> MCML), `nac130_mcml_m2c_1` (MCML -> CMOS) |

**Drafts** (`make drafts` -> `reports/drafts.md`, exit 1 while they miss; drawn, DRC and LVS
clean, but short of a limit, so not shipped; the test suite runs the same sign-off and holds
its misses to the points of `figure.bias_dc` in `tech/unmet.toml`):
- `nac130_mcml_rfn_1` (RFN current mirror) and `nac130_mcml_rfp_1` (RFP replica bias): pass
  at 5 and 10 uA at tt, ss and ff, fail at 20 uA: the gates' 0.79/1.0 pfet loads carry ~13 uA
  at 0.40 V with RFP at 0 V, and RFP cannot go below ground on one supply (the thesis' answer,
  5.3, is a negative RFP). Loads strong enough for 20 uA sit near saturation at 10 uA and
  5 uA. Trials (not kept) over load sizes 0.79 x L 0.8, 0.7, 0.65, 0.6, 0.5, 0.35 and W 0.96
  found none that passes both: at L >= 0.65 the RFP cell still misses the band at 20 uA (buffer
  swing 0.45-0.55 V) and at 5 uA; at L <= 0.6 the gates exceed the slope ratio (5.26 at L 0.6,
  limit 5); W 0.96 breaks poly spacing to the gate-contact row; the RFN test at 1.62 V / 20 uA
  fails down to L 0.65. The limits at 10 uA and the 5-20 uA range cannot both be met with
  `pfet_01v8` loads on one supply, so the bias cells stay drafts (`reports/mcml_bias.md`).
  The thesis meets the same conflict (5.5): the high-current end wants short loads to keep
  RFP in range, the low-current end long ones to hold Vdsat and the slope ratio. It reaches
  5-20 uA only with a raised VDD, larger pairs and an RFP free to go below ground (5.3), puts
  the largest workable variation near 75 %, and concludes that several current levels on the
  same hardware are "not feasible with this technology".
  No Liberty view for bias cells yet.

Router features the larger cells need (`src/nac130/mcml_tree.py`, `mcml_climb.py`; placement
reasons in the cell data): pairs, or tails, grouped into one diffusion chain sharing the
column of a common end net; hold gates dropped onto their outputs' low trunks; each tree's
loads slid on their own, with a load pitch of its own in climb mode; outputs climbing in
li1 beside chain ends (full adder). With these the full adder is 58 sites (26.68 um), the
widest that fits between the block's tap cells (<= 28 um apart).

MCML pin convention: inputs `X`/`X_N`, outputs `Z`/`Z_N`; the pairs are declared once in the
cell data (`pairs`) and written into the Liberty as `complementary_pin`. Every row cell carries
the RFN and RFP met2 tracks as feed-through pins.

## Layout of the repository

| path | what |
|---|---|
| `src/nac130/data/nac130_template.toml` | the 12-track template: the one source of truth for our own numbers (site, rails, bias tracks, wells, device rows, MCML targets and limits, bias-cell limits) |
| `tech/brief.toml` | the brief's rows by id, copied from `../shared/brief.toml` by `make brief` (never edited here) |
| `tech/unmet.toml` | the one list of brief rows and figures not built or not met yet |
| `src/nac130/` | the library: `template.py` (reads the template), `rules.py` (kit rules from PDKMaster), `spec.py` (cells as data), `generate.py` (draws a spec), `mcml_tree.py` (places and routes MCML current-steering trees), `mcml_climb.py` (its li1-climb mode: outputs rise in li1, met2 carries trunks), `cells/` (the cell data), `arrays.py` (tap-wrapped and abutment placements), `verilog.py` (behavioural models and truth tables), `build.py` (GDS) |
| `src/naclint/` | the QA kit: `readers/` (GDS, LEF, tech LEF, Liberty, SPICE), `config.py` (the template schema, checked before any geometry is read), `rules.py` (kit rules by source), `checks/` (one module per check), `edges.py` (a cell's x-edges against the template), `connect.py` and `lvs_diff.py` (layout connectivity and where it differs from a netlist), `report.py` (text, JSON, `.lyrdb`), `template_draft.py`, `damage.py` (damaged copies for tests); guide in `docs/naclint.md` |
| `src/nac130/signoff/` | sign-off runners (`magic.py`, `klayout_deck.py`, `netgen.py`, `ngspice.py`), `benches.py` (ngspice decks), `flow.py` (the parallel harness), `report.py`; `figures.py` (figure ids the judges note), `unmet.py` (the unmet list), `brief.py` (which brief rows the code builds), `release.py` |
| `src/nac130/charlib/` | characterisation: the Liberty writer and reader, ngspice decks on the extracted netlists |
| `src/nac130/block/` | the routed block: netlist, OpenROAD flow (`flow.tcl`), merged GDS, Magic + netgen sign-off, OpenSTA (`sta.tcl`) |
| `cells/schematics/` | hand-written SPICE schematics for LVS (never derived from layout) |
| `reports/` | committed short reports, each regenerated by its own report command (named in its first lines); the main job never rewrites them |
| `build/` | everything generated (GDS, extraction, logs); ignored by git |

## Progress while it runs

The sign-off (`make`, `make signoff-report`, `make drafts`), the characterisation
(`make views`, `python -m nac130.charlib`) and the block flow (`make block`) print one line to
stderr as each cell (each stage, for the block) finishes: name, pass or FAIL, seconds, the
stages that passed and failed; then a summary line:

```
signoff: [3/20] nac130_inv_1 pass 22.6 s  pass: drc_magic drc_klayout lvs sim_tt sim_ss
signoff: 19 passed, 1 failed of 20 layouts in 1012.4 s; failed: nac130_mcml_fa_1
```

`naclint check` prints a line when the views are read and one as each check finishes (cells
it ran on, findings, errors, seconds), then a summary:

```
naclint: read: 4 view(s) (liberty, cdl, gds, lef), 19 cell(s), 6.9 s
naclint: abutment: 19 of 19 cell(s), 0 finding(s), 0 error(s), 0.3 s
```

`--quiet` on any of them turns these lines off (errors still print); stdout and the reports
are the same either way.

## Other commands

| command | what |
|---|---|
| `make lint` | naclint on the built library (GDS, schematics, `lib/nac130.lef`, `lib/nac130_tt.lib`), markers in `build/naclint/naclint.lyrdb`; exit 0 clean, 1 findings, 2 bad input or a check that failed on a cell (`naclint: error: check C on CELL: cause`, e.g. a Magic extraction that failed; the other checks still run and report) |
| `make signoff-report` | the same sign-off as `make`, its table written to the committed `reports/signoff.md` |
| `make unmet` | print every row of `tech/unmet.toml` with what the last test run measured of it (or `unmet: none`); standard library only, no kit needed |
| `make brief` | copy `../shared/brief.toml` to `tech/brief.toml` (`BRIEF_SRC=` to name another) |
| `make release` | package `lib/` (LEF, Liberty, Verilog) into `build/release/` and tag `v<version>`; refused, with the rows, while `tech/unmet.toml` holds any |
| `make views` | regenerate `lib/`: LEF (`nac130.lef`), Liberty (`nac130_tt.lib`, `nac130_ss.lib`), Verilog (`nac130.v`) |
| `make compare-hd` | `reports/compare_hd.md`: area, delay, static power, dynamic energy per transition and supply-current ripple against sky130_fd_sc_hd |
| `make kitxor` | no library cell reproduces a sky130_fd_sc_hd cell: diff/poly/li1/met1 XOR in all eight orientations (part of `make`; the test suite also plants a copy and sees it caught) |
| `make damage` | `reports/damage.md`: ten damaged copies of the library (spacing cut, a node's only contact removed, MUX2 select swap / BUF inner node cut, LEF pin moved, Liberty delay halved; each on two cells) run through DRC, LVS, extracted simulation, naclint views and Liberty re-simulation; names the stage that caught each (the test suite runs it too) |
| `make hd-lint` | naclint over the kit's own sky130_fd_sc_hd read in place from `$PDK_ROOT` (manifest and row template in `tests/cases/hd/`): `build/hd/hd_lint.md` with counts per check, cells not checked and why, and a reviewed sample with Magic and KLayout-deck markers at each spot; full list in `build/hd/hd_lint.json` (~1 min) |
| `make hd-bench` | two benchmarks into `build/hd/`: naclint against the kit's KLayout deck over the same hd cells, half and all of them (times, ratio, cells/s, peak memory; `bench.json`), and naclint on one synthetic cell of 0.5, 1 and 2 million shapes (seconds, seconds per million shapes, peak memory, planted faults found; `bigcell_bench.json`) (~3 min) |
| `make hd-report` | the committed `reports/hd_lint.md`: `make hd-lint`'s report with both benchmarks; refused in one line while either file of `make hd-bench` is missing |
| `make drafts` | sign-off of the draft cells into `reports/drafts.md` |
| `make mcml-report` | `reports/mcml_cells.md`: per MCML cell (shipped and draft) at tt and ss after extraction: area, swing, swing ratio, DC gain, tp and trf of OUT/OUTB rise/fall, trf/tp, skew, static current, each judged against the template limits; folds in `reports/mcml_seq.md` (`make seq-report`) and `reports/mcml_bias.md` (`make mcml-bias`) |
| `python -m nac130.balance CELL` | extracted OUT/OUTB capacitance of an MCML cell's candidate placements |

Liberty: tt = tt models, 1.80 V, 25 C; ss = ss models, 1.80 V, 25 C (the template holds 25 C
and the ideal bias at every corner). 3 x 3 NLDM tables; delays at 50 % and transitions at
20-80 % of each signal's own swing; MCML tail current as `cell_leakage_power`. The test suite
checks that regenerated LEF and Liberty equal the committed ones (1e-3 relative; three
regenerations matched byte for byte), re-simulates one arc per cell with an independent bench
(within 10 % of the table), and has OpenSTA read both files.
The latch has a Liberty `latch` group: D -> Q tables measured transparent, CLK -> Q (`rising_edge`)
tables over clock slew and load, and `setup_falling` / `hold_falling` of D as scalar values from
`nac130.signoff.seq_bench` (see the header notes).  The flip-flop has an `ff` group (`clocked_on` CLK,
`next_state` D), no D -> Q arc, CLK -> Q (`rising_edge`) tables and `setup_rising` /
`hold_rising` of D, from the same code path.  Its hold-loop gain is measured per latch (master
D -> M with CLK low, slave M -> Q with CLK high and M/M_N driven) on a copy of the extracted
netlist with M/M_N as ports; the lower gain is reported.

naclint reads the kit's rules at run time: grid, pitches, widths and spacings from the tech LEF
(`sky130_fd_sc_hd__nom.tlef`), well and implant rules from the KLayout deck and the Magic tech
file, our own numbers from the template (including its own `[naclint] min_pin_access`). Its
Liberty reader is a small parser of its own (no Liberty parser package is imported).

## What is not met yet (tech/unmet.toml)

`tech/brief.toml` holds every row of the brief by id (cells, checks, faults, stages, figures,
corners, views, studies). A row is **built** when the code claims it (`python -m nac130.signoff.brief`
audits this; `tests/test_unmet.py`):

- a cell: a shipped cell of `nac130.cells.ALL` whose spec names the row (`brief="cell.mcml_buf"`);
  drafts claim nothing;
- a naclint check: a module of `naclint.checks.ALL` (or the readers, or the marker database)
  whose `BRIEF` names it;
- a corner: a sign-off corner (`nac130.signoff.flow.CORNERS`) whose Liberty corner
  (`nac130.charlib.config.CORNERS`) carries the row's name;
- a figure: an id the judges note (`nac130.signoff.figures.FIGURES`);
- a stage, view, fault or study: the code that does it and the test that runs it in CI, both
  present (`nac130.signoff.brief.RUNS`); a study also needs its report.

Every row that is not built or not met is a row of `tech/unmet.toml`: what is missing, the limit,
the measured value, the command that measures it; `needs` (the unmet rows it waits for, e.g. a
figure "at every corner" waits for the corners) and `points` (the measured points past the limit,
with `test`, the test that measures them). The audit fails when a brief row is neither built nor
listed, or is listed while built with no failing points and no unmet rows it needs. The figure
tests (`tests/test_library_signoff.py` for swing, skew, gain, swing ratio and slope ratio;
`tests/test_bias_cells.py` for the bias cells' DC points at tt, ss and ff) run every point and
compare the points past their limits with the list: a miss that is not listed fails, a listed point
that is met now fails ("met now: remove the row"), a listed value more than 1 % off what was
measured fails. Nothing else is skipped: there is no `skip`, `skipif` or `xfail`, and a missing
tool, kit file or build product fails naming it. `make release` refuses while the list holds a
row.

Determinism: one run folder per worker and per corner (charlib runs `sim/<corner>/<cell>`),
parallel jobs from the CPUs the process may use (`os.sched_getaffinity`, `nac130.signoff.tools.cpus`), no
time limit and no verdict taken from a clock (ngspice is bounded by its step counts), seeded
random sources only (`random.Random(name)`); the block flow draws no random numbers (its pins are
placed by matching; this OpenROAD skips `place_pins -random` as obsolete, so that step was
dropped).

## The template (src/nac130/data/nac130_template.toml)

Height 4.08 um = 12 tracks of 0.34 um; SITE `nac130_site` 0.46 x 4.08 (pins on the li1/met2
x-tracks, offset 0.23). met1 rails 0.48 wide centred on y = 0 (VGND) and 4.08 (VPWR), li1 rails
under them. Bias tracks on met2, 0.26 wide, RFN at y = 0.51 and RFP at y = 3.57, running through
every cell (also tap and fill) so they join by abutment. nwell from y = 2.04 to the top; nsdm
0-2.04, psdm 2.04-3.375 (stops 0.11 short of the RFP gate contacts); the tap cell swaps
implants with its split at y = 1.30 so no implant corners touch. nmos diffusion grows up from
y = 0.79 (<= 1.55), pmos down from 3.25 (>= 2.29); signal gate contacts in the middle row at
y = 1.83, tail gates under RFN, load gates under RFP. Row cells carry no taps:
`nac130_tap_1` columns at most 28 um apart (every diffusion within 14 um of a tap; LU.2/LU.3
allow 15 um).

## How cells are made

A cell is data (`src/nac130/cells/*.py`): diffusion chains (contact nets and gates, W, L),
metal-1 routes and pins. `generate.py` draws it with klayout.db: contact columns on a 0.23 um
grid, minimum-length gates on the li1 x-tracks, gate contacts in the row their net calls for,
bias gates dropped through via1 onto the met2 tracks, mcons wherever a route crosses li1 of its
own net, and a prBoundary. Every rule value comes from PDKMaster's SKY130 technology
(`c4m-pdk-sky130`), except npc (PDKMaster's SKY130 does not model it; value from the kit's
rule licon.9).

**Deviation, stated:** the issue asks for PDKMaster's CircuitLayouter as the device layer.
We use PDKMaster (pinned 0.12.1 with c4m-pdk-sky130 0.2.7) as the *rule* layer only and draw
the devices with klayout.db: CircuitLayouter is marked deprecated and undocumented in 0.12.1
and does not let us fix contact columns to the template's grid and gate-contact rows. The
result is checked by Magic and the kit's KLayout deck like any other layout.

## Sign-off (`make`)

`python -m nac130.signoff.flow` builds the library GDS, wraps each cell between two tap cells, builds
a three-row abutment array (normal, mirrored sharing VPWR, normal sharing VGND; forward,
reversed and rotated order; tap cells in aligned columns as tap insertion places them), and runs per cell, in
parallel: Magic `drc(full)` and the kit's `sky130A_mr.drc` (feol, beol, offgrid) on the
wrapped cell and on the array; Magic extraction and netgen LVS against the hand-written
schematic; Magic parasitic extraction and ngspice at tt and ss stepping through every input
combination in Gray-code order, then each input switched alone both ways in a state where it moves each output, with a copy of the cell as load,
judged against the Verilog model run through iverilog. MCML cells must also reach the
template's swing floor (0.30 V) and switch OUT and OUTB alike: on every single-input arc,
|tp(OUT) - tp(OUTB)| / mean <= 10 % for rising and for falling outputs, each output timed at its
own 50 % level; DC gain |d(OUT-OUTB)/d(IN-INB)| at the switching point >= 1.4 (thesis 3.3.1), output swing >= 98 % of the 0.40 V input swing (3.3.3) and 10-90 % time / tp <= 5 on every timed edge (3.3.4), all from the template's [mcml] table. All four
tools exit 0 on failure: each runner decides from positive evidence in their output.

Every bench is biased as a row is: RFN and RFP are the DC point, at the bench's corner, of the
RFN current mirror (IREF = 10 uA) and the RFP replica-bias cell (VREF = VDD - 0.40 V), solved from
their parasitic-extracted layouts (`src/nac130/signoff/bias_point.py`). The RFP replica models the deepest
gate path, three stacked pairs with the bottom level's off nfet leaking (thesis 5.3e): three-level
gates (XOR3) get the target swing, shallower ones 4-7 % more. The RFP loop itself is not simulated in
each gate bench (it needs >= 100 fF on the track to settle, `reports/mcml_bias.md`).

## The routed block (issue 7)

`make block` -> `reports/block.md`; `tests/test_block.py` runs the same flow (about seven minutes on
2 CPUs; see `reports/ci_time.md`). `python -m nac130.block.netlist` writes a 4-bit ALU (carry-select adder, XOR/AND/OR, result
select, parity) from whichever row cells `nac130.cells.ALL` holds: each cell's role (XOR2, MUX4,
full adder, flip-flop, converter, ...) is read from its Liberty functions, a missing cell is
stood in for by others, and the build fails if a row cell is left unused. `src/nac130/block/flow.tcl`
(plain OpenROAD) floors it on `nac130_site`, puts taps at both row ends and in a checkerboard,
met1 rails with met4 straps, joins every row's RFN/RFP met2 tracks with met3 straps in the
left/right end taps, blocks met2 over the bias tracks for the routers, places, fills and routes
signals on met1-met4. `block.gds` merges DEF and cell GDS; then Magic `drc(full)`, the kit's
deck, Magic extraction + netgen LVS against OpenROAD's netlist with supply pins over
`cells/schematics/`, and OpenSTA at tt and ss with OpenRCX SPEF (the worst-slack path and the
longest path into a flip-flop). With the full adder in the rows, detailed routing needs ~27
iterations to clear its last met1 shorts (0 violations in the end). Nothing routed is committed.
