# naclint user guide

naclint checks a standard-cell library's views against each other, against the process kit's
rules and against the library's row template. It reads GDS, LEF, CDL/SPICE and Liberty, and
reports abutment, pin-access, off-grid, well/implant-edge and LEF-vs-GDS faults. For
differential (MCML) cells it also checks the declared true/complement pin pairs, the balance of
each output pair's wiring and extracted capacitance, and the bias tracks. Rule values come from
the kit's files (tech LEF, KLayout DRC deck, Magic tech file) and from the library's own template,
never from naclint's code. Every finding names the file its rule came from.

- [Lint your own library in two commands](#lint-your-own-library-in-two-commands): a worked
  example on the kit's own `sky130_fd_sc_hd`
- [Inputs: flags and manifest](#inputs-flags-and-manifest)
- [The template](#the-template)
- [The checks](#the-checks)
- [Output](#output): text, JSON, KLayout marker database, progress
- [Big cells](#big-cells): time and memory in proportion to the shapes
- [Exit codes and errors](#exit-codes-and-errors)

## Lint your own library in two commands

naclint needs two things: the library's views and a *row template*. The template holds the
library's own numbers: site, rails, bias tracks, and where the wells and implants cross a cell's
edges. `naclint template-draft` writes a first template from the library's LEF and GDS. Review
it, then run `naclint check`.

The example below lints three cells of the kit's `sky130_fd_sc_hd`, read in place from
`$PDK_ROOT`. Run it in an empty folder. It needs `naclint` on PATH (`pip install -e .` from this
repository, or the project's `.venv/bin`) and `PDK_ROOT` set.

<!-- example: run by tests/test_naclint_guide.py, which compares its output with the block after it -->
```sh
HD=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
naclint template-draft --lef $HD/lef/sky130_fd_sc_hd.lef --gds $HD/gds/sky130_fd_sc_hd.gds \
    --liberty $HD/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --out hd_template.toml
naclint check --gds $HD/gds/sky130_fd_sc_hd.gds --lef $HD/lef/sky130_fd_sc_hd.lef \
    --cdl $HD/spice/sky130_fd_sc_hd.spice --liberty $HD/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    --template hd_template.toml --pairs none --no-pex --lyrdb hd.lyrdb \
    --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__dfsbp_2
```

`template-draft` takes about a second. It writes `hd_template.toml`, and each number carries a
comment saying where it was found:

```toml
[site]
name = "unithd"               # SITE of 433 of 437 MACROs (sky130_fd_sc_hd.lef)
width = 0.46                  # SITE unithd SIZE, sky130_fd_sc_hd__nom.tlef:40
...
[wells]                       # each layer where it crosses the cells' x-edges
nwell_y0 = 1.305              # 860 of 860 one-row cell edges (sky130_fd_sc_hd.gds)
...
psdm_y0 = 1.355               # 748 of 860 one-row cell edges (sky130_fd_sc_hd.gds)
```

`naclint check` then prints one line per finding on stdout and exits 1 (findings). Paths under
the kit are shown here as `$PDK_ROOT`:

<!-- example output -->
```text
sky130_fd_sc_hd__a2111oi_0: [abutment] psdm at (1.610, 1.535) um: psdm crosses both x-edges at y 1.715-2.910 um; the template wants it across y 1.355-2.910 um at both x-edges (rule [wells] psdm_y0, from hd_template.toml)
sky130_fd_sc_hd__dfsbp_2: [abutment] psdm at (3.897, 1.645) um: psdm crosses the left edge at y 1.685-2.910 um; the template wants it across y 1.355-2.910 um at both x-edges (rule [wells] psdm_y0, from hd_template.toml)
sky130_fd_sc_hd__dfsbp_2: [views] (cell-level): Liberty area 30.0152 um^2 differs from lef area 30.0288 um^2 (rule area, from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib)
sky130_fd_sc_hd__inv_1: [offgrid] li1 at (0.485, 1.195) um: pin A (gds and lef) holds no x-track of li1 (pitch 0.46, offset 0.23 um) for a 0.17 um wire (rule li1 PITCH, from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef)
sky130_fd_sc_hd__inv_1: [offgrid] li1 at (0.885, 1.360) um: pin Y (gds and lef) holds no x-track of li1 (pitch 0.46, offset 0.23 um) for a 0.17 um wire (rule li1 PITCH, from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef)
sky130_fd_sc_hd__inv_1: [pin_access] li1 at (0.485, 1.195) um: pin A has 0 on-grid access point(s) (0 on-grid point(s) rejected), needs 1 (rule [naclint] min_pin_access, from hd_template.toml)
sky130_fd_sc_hd__inv_1: [pin_access] li1 at (0.885, 1.360) um: pin Y has 0 on-grid access point(s) (0 on-grid point(s) rejected), needs 1 (rule [naclint] min_pin_access, from hd_template.toml)
```

On stderr it prints a line as each stage finishes (reading the views, then each check: the
cells it ran on, its findings, errors and seconds) and a summary of the run, then which checks
did not apply and why, then a summary of the findings (seconds vary):

```text
naclint: read: 4 view(s) (liberty, cdl, gds, lef), 3 cell(s), 2.0 s
naclint: abutment: 3 of 3 cell(s), 2 finding(s), 0 error(s), 0.1 s
naclint: wells: 3 of 3 cell(s), 0 finding(s), 0 error(s), 0.0 s
naclint: offgrid: 3 of 3 cell(s), 2 finding(s), 0 error(s), 0.0 s
naclint: pin_access: 3 of 3 cell(s), 2 finding(s), 0 error(s), 0.0 s
naclint: views: 3 of 3 cell(s), 1 finding(s), 0 error(s), 0.0 s
naclint: differential: 0 of 3 cell(s) (3 not applicable), 0 finding(s), 0 error(s), 0.0 s
naclint: bias: 0 of 3 cell(s) (3 not applicable), 0 finding(s), 0 error(s), 0.0 s
naclint: done: 7 check(s), 7 finding(s), 0 error(s), 2.2 s
naclint: note: check bias not applicable to 3 cell(s) (...): MCML check: the template (hd_template.toml) declares no bias tracks
naclint: note: check differential not applicable to 3 cell(s) (...): MCML check: no declared true/complement pairs (no registry, Liberty complementary_pin)
naclint: 7 finding(s) in 3 cell(s)
```

`--quiet` leaves out the progress lines (`read:` to `done:`); the notes, the findings, the last
summary and any errors stay.

What these findings say about the kit:
- **a2111oi_0 and dfsbp_2:** their p-implant starts higher at the cell edge than in most of the
  library (1.715 or 1.685 um against 1.355 um). That is a deviation from the library's common
  frame, not a DRC fault.
- **dfsbp_2:** its Liberty area disagrees with its LEF SIZE, a real inconsistency in the kit's
  views. The finding is *cell-level*: it has no place in the layout to point at.
- **inv_1:** its pins sit off naclint's on-track grid, so they have no on-grid access point.

`reports/hd_lint.md` reviews such findings over the whole library, with Magic and the KLayout
deck run at each spot. To see the markers on the layout:

```sh
klayout $HD/gds/sky130_fd_sc_hd.gds -m hd.lyrdb
```

Each finding is an item under its own cell, marked by the offending shape, edge or region in
that cell's coordinates.

## Inputs: flags and manifest

Give the views as flags, or list them in a TOML manifest and pass its path (`naclint check
lib.toml`). Flags given beside a manifest override it. Relative paths in a manifest resolve
against the manifest's folder, and `${VAR}` is expanded (e.g. `${PDK_ROOT}`). An unknown key, or
an unset variable, is an error.

| manifest key | flag | what |
|---|---|---|
| `gds` | `--gds` | the library GDS (every cell, or the `cells` listed) |
| `lef` | `--lef` | the cell LEF; its SIZE is each cell's footprint |
| `cdl` | `--cdl` | SPICE/CDL netlists: files or folders (a list) |
| `liberty` | `--liberty` | one Liberty file |
| `template` | `--template` | the row template (default: nac130's `src/nac130/data/nac130_template.toml`) |
| `techlef` | `--techlef` | default: the kit's `sky130_fd_sc_hd__nom.tlef` |
| `deck` | `--deck` | the KLayout DRC deck rules are read from (default: the kit's `sky130A_mr.drc`) |
| `magic` | `--magic-tech` | the Magic tech file (default: the kit's `sky130A.tech`) |
| `lyp` | | the layer table (default: the kit's `sky130A.lyp`): GDS layer/datatype to kit layer names |
| `pairs` | `--pairs` | `module:attr` of a cell registry with `.pairs` (true, complement) per cell; default `nac130.cells:ALL`; `none` (flag) or `""` (manifest): pairs come from Liberty `complementary_pin` only |
| `cells` | `--cells` | only these cells |
| `missing` | | `"error"` (default): a cell missing from a given view is bad input; `"report"`: listed, and the checks needing that view do not apply to it |
| `[rules]` | `--rule T.K=V` | a template number stated here instead, e.g. `"naclint.min_pin_access" = 2` |

Other flags:
- `--checks C ...`: run only these checks.
- `--no-pex`: skip the Magic extraction of output-pair capacitance. The skipped part is reported as not applicable.
- `--workdir`: where the Magic runs go (default `build/naclint`).
- `--json`, `--lyrdb F`, `--stats`, `--quiet`: see [Output](#output).
- `naclint --version` prints `naclint <version>` (the installed package's) and exits 0.

The kit files default to the kit `$PDK_ROOT/$PDK` names. A `PDK` that names no kit on the
machine stops naclint with one line naming it.

## The template

The template is a TOML file of the library's own numbers, in um, with y measured from the cell's
bottom (VGND) edge. `naclint template-draft --lef L --gds G [--techlef T] [--liberty LIB] [--out
F]` writes one for you to review:
- exit 0: the draft is complete;
- exit 1: written, but some keys have no source in the data (listed on stderr, e.g. `[mcml]
  skew_tolerance`);
- exit 2: bad input.

The drafter finds:
- **[site]:** from the macros' SITE and the tech LEF;
- **[tracks]:** the first horizontal and vertical routing layers of the tech LEF;
- **[rails]:** the POWER/GROUND pins' met1 in the LEF and the li1 under them in the GDS;
- **[wells]:** where nwell, nsdm and psdm cross the one-row cells' x-edges, taking the value most
  cells share and saying how many do;
- **[taps]:** the cells with tap diffusion and no transistor;
- **[bias]:** met2 tracks that every one-row cell carries across both edges as pins.

naclint reads the whole configuration before any cell geometry: the template, the stated rules,
and the kit rules the selected checks will ask for. Every gap is reported at once, in one line.
If the library's cells are not a whole number of the template's rows high, naclint stops and
names both heights. It never falls back to another library's template silently: with no
`--template` it uses nac130's, says so in a note, and checks the heights.

Every table and key naclint reads (`python -m naclint.config` prints this table; a test keeps it
equal to the code):

<!-- schema: python -m naclint.config -->
| table | key | when | meaning | read by |
|---|---|---|---|---|
| [library] | (table) | required | the library the template describes | every run |
| [library] | `name` (string) | required | library name | every run |
| [site] | (table) | required | the placement site | every run |
| [site] | `name` (string) | required | SITE name the cells use (tech LEF) | every run |
| [site] | `width` (number) | required; the kit supplies it when absent (tech LEF SITE of [site] name) | site width: cells are whole sites wide | abutment |
| [site] | `height` (number) | required; the kit supplies it when absent (tech LEF SITE of [site] name) | row height: cells are 1..max_rows rows high | every run |
| [site] | `max_rows` (integer) | optional | rows of the tallest cell, odd rows flipped (default 1) | abutment, wells |
| [tracks] | (table) | required | horizontal routing tracks of a row | every run |
| [tracks] | `pitch` (number) | required | track pitch; the loader checks height = count x pitch | every run |
| [tracks] | `count` (integer) | required | tracks per row | every run |
| [rails] | (table) | required | supply rails centred on their y, crossing both x-edges | every run |
| [rails] | `met1_width` (number) | required | met1 rail width | every run, abutment, wells |
| [rails] | `li1_width` (number) | required | li1 rail width, under the met1 rails | abutment, wells |
| [rails] | `<net>_y` (number) | required | centre y of the rail of net <NET>, one key per rail (e.g. vgnd_y) | abutment, wells, offgrid, pin_access, bias |
| [rails] | `vgnd_y` (number) | required when [bias] is present | the loader keeps bias tracks clear of the VGND rail | every run |
| [rails] | `vpwr_y` (number) | required when [bias] is present | the loader keeps bias tracks clear of the VPWR rail | every run |
| [wells] | (table) | required | well and implant edges where they cross the cells' x-edges | abutment, wells |
| [wells] | `nwell_y0` (number) | required | nwell bottom edge | abutment, wells |
| [wells] | `nwell_y1` (number) | optional | nwell top edge (default: the cell's top edge) | abutment, wells |
| [wells] | `nsdm_y0` (number) | required | nsdm bottom edge | abutment, wells |
| [wells] | `nsdm_y1` (number) | required | nsdm top edge | abutment, wells |
| [wells] | `psdm_y0` (number) | required | psdm bottom edge | abutment, wells |
| [wells] | `psdm_y1` (number) | required | psdm top edge | abutment, wells |
| [taps] | (table) | optional | the library's tap cells | abutment, wells |
| [taps] | `cell` (string) | optional | the tap cell | abutment, wells |
| [taps] | `cells` (cells) | optional | the tap cells (instead of cell) | abutment, wells |
| [taps] | `implant_split_y` (number) | optional | a tap cell's implant split: psdm below, nsdm above | abutment, wells |
| [bias] | (table) | optional | bias tracks through every cell, joined by abutment (MCML); without it the bias check does not apply | every run, abutment, wells, offgrid, pin_access, bias |
| [bias] | `layer` (string) | required when its table is present | routing layer of the bias tracks | abutment, wells, bias |
| [bias] | `width` (number) | required when its table is present | bias track width | every run, abutment, wells, offgrid, pin_access, bias |
| [bias] | `<net>_y` (number) | required when its table is present | centre y of the track of bias net <NET>, one key per net (e.g. rfn_y) | every run, abutment, wells, offgrid, pin_access, bias |
| [mcml] | (table) | required when [bias] is present or a cell declares a true/complement pair | MCML limits | differential |
| [mcml] | `skew_tolerance` (number) | required when [bias] is present or a cell declares a true/complement pair | an output pair's wiring area and extracted C may differ by this fraction of their mean (ratio) | differential |
| [naclint] | (table) | required | naclint's own limits for this library | pin_access |
| [naclint] | `min_pin_access` (integer) | required | fewest usable on-grid access points a signal pin may have | pin_access |
<!-- /schema -->

Two templates are in this repository:
- `src/nac130/data/nac130_template.toml`: nac130, a 12-track MCML library with RFN/RFP bias tracks;
- `tests/cases/hd/sky130_fd_sc_hd_template.toml`: the kit's `sky130_fd_sc_hd`, as
  `template-draft` finds it.

## The checks

Each check reads only the views it needs. A check with nothing to check on a cell (no layout
view, no declared pair, no bias tracks in the template) says so in a note, with the reason and
the cell count. A check that fails on a cell is an error, not a silent pass.

**abutment**: the frame every cell shares, and every pair of cells side by side.
- **Reads:** GDS (and the LEF SIZE as the footprint when a LEF is given) and the template's
  [site], [rails], [bias], [wells] and [taps].
- **Rules:** width and spacing of li1, nwell, nsdm, psdm, diff and poly come from the KLayout
  deck (`nwell.1`/`nwell.2a`, `nsdm.2`/`nsdm.1`, `psdm.2`/`psdm.1`, `difftap.1_a`/`difftap.3`,
  `poly.1a`/`poly.2`, `li.1`/`li.3`); those of met1 and met2 come from the tech LEF (WIDTH,
  SPACING).
- **Frame:** the boundary sits at the origin and is whole sites wide and 1 to `max_rows` rows
  high. On both x-edges, every *profile layer* (met1 and li1 rails, bias tracks, nwell, nsdm,
  psdm) crosses exactly at the template's y intervals. One finding per cell and layer, marked by
  the missing part of the template band (e.g. where the nwell stops short) and the shapes that
  cross outside it.
- **Seams:** each cell is placed against each cell, mirrored or not, and against its own
  row-flipped copy above and below. Width and spacing are checked on the merged shapes, and a
  seam fault is only what the pair breaks and neither cell breaks alone. Each fault is filed once,
  under the cell whose edge breaks the template there: a profile layer crossing wrongly, or a shape
  nearer the edge than half its layer's spacing that is not a template crossing. The finding names
  one neighbour it breaks against and counts the others. When that edge already has a frame
  finding, the seam fault is folded into it. So one nwell edge pulled 0.1 um inside a cell is
  one finding, under that cell.

**wells**: wells and implants inside a cell.
- **Reads:** GDS, the template's [wells], [taps] and [site], and the Magic tech file.
- **Inside the cell:** nwell, nsdm and psdm must lie exactly in their template bands from edge to
  edge. One finding per place a layer departs from its band: a notch, a gap, an island, or an edge
  at another y. A departure that reaches an x-edge changes the edge crossing, so the abutment check
  reports it instead.
- **Enclosures:** checked with the cell abutted to itself (beside, and row-flipped above and
  below): nwell around p-diffusion (Magic `surround ... allnwell` in the DRC section,
  `diff/tap.8`) and implant around diffusion and tap (Magic `bloat-or` of the gdsii cifoutput).
  The distances are Euclidean, as both decks measure them.

**offgrid**: every vertex on the manufacturing grid, and every signal pin on its layer's tracks.
- **Reads:** GDS and LEF.
- **Rules:** MANUFACTURINGGRID, and each routing layer's PITCH, OFFSET and WIDTH, all from the
  tech LEF.
- **Vertices:** every vertex of every shape (and of the boundary) lies on the grid. One finding
  per shape, marked by its off-grid edges.
- **Pins:** every signal pin holds a track of its layer's preferred direction, wide enough for a
  minimum-width wire. A pin off track in both the GDS and the LEF is one finding.

**pin_access**: every signal pin has at least `[naclint] min_pin_access` usable on-grid access
points.
- **Reads:** GDS, the tech LEF and the template.
- **What counts as an access point:** a point on a track of the pin layer and of the layer above.
  The cut centred there must lie inside the pin by the cut's ENCLOSURE, keep the cut SPACING from
  other nets' cuts, and its landing pad must keep the upper layer's SPACING from other nets.
- **Marker:** the pin, and the other nets' shapes that reject its points.

**views**: the views agree with each other.
- **Pins and directions:** every view has the same pins, with the same directions where a view
  states them.
- **LEF against GDS:** LEF SIZE equals the layout boundary (the marker is where the two outlines
  differ), and every LEF pin shape is covered by layout geometry of its net.
- **Liberty:** its area equals the LEF (or layout) area.
- **Layout against netlist:** the layout's transistors match the netlist's. Connectivity is traced
  by klayout's net extractor through every layer and via (a cut joins the shapes it overlaps, not
  one it only touches); the device graphs are compared with networkx. Devices that differ terminal
  by terminal are one finding per gate, naming the layout's and the netlist's source/drain nets,
  marked at the layout's gates. Same devices wired differently are one finding naming the nets and
  devices that differ, and where: e.g. `nets S, S_N differ (the layout matches the netlist with S/S_N exchanged):
  layout nmos gate S shares s/d with gates A0, A0_N, netlist with gates A1, A1_N; ...`.

**differential** (MCML): declared true/complement pairs.
- **Reads:** the pair registry (`--pairs`) or Liberty `complementary_pin`, the template's [mcml]
  `skew_tolerance`, and Magic.
- **Pins:** both pins of every pair are present in every view.
- **Wiring:** for output pairs, the wiring area of the two nets is compared layer by layer.
- **Capacitance:** each output's total extracted capacitance is compared (Magic `ext2spice
  cthresh 0`), unless `--no-pex` is given. The wiring area and the capacitance must each agree
  within the tolerance. A capacitance finding is marked by the heavier output's wiring.

**bias** (MCML): each `[bias] <net>_y` net is one track on the bias layer, at its template y and
width, running from edge to edge.
- **What it reports:** gaps inside the cell, another net within the layer's spacing (tech LEF) of
  the track, and a bias net connected to a rail or to another bias net anywhere in the cell's
  layer and via graph.
- **Ties:** a pin the registry declares as one net with a bias net is that net (`ties`, e.g. a
  current mirror's IREF is RFN).
- **Not here:** a track crossing an x-edge off its template y is the abutment check's frame
  finding.

## Output

Text on stdout, one line per finding:

    CELL: [CHECK] LAYER at (X, Y) um: MESSAGE (rule RULE, from FILE)
    CELL: [CHECK] (cell-level): MESSAGE (rule RULE, from FILE)

- **X, Y** are the centre of the finding's marker, in the cell's own coordinates.
- **Cell-level:** a finding with no place in the layout (e.g. a pin missing from the LEF, or a
  Liberty area) is cell-level, never a point at (0, 0).
- **stderr:** a progress line as each stage finishes (`read:`, one per check, `done:`; `--quiet`
  leaves them out), notes on what did not apply, `--stats` (seconds per cell and per check), the
  summary line, and one line per check error.

`--json` prints instead `{"findings": [...], "count", "notes", "not_applicable", "missing",
"errors"}`. Each finding has:
- `cell`, `check`, `layer`, `rule`, `source` and `message`;
- `x`, `y`: `null` when cell-level;
- `cell_level`;
- `marker`: a list of `{"polygon": [[x, y], ...]}` and `{"edge": [[x1, y1], [x2, y2]]}` in um.

`--lyrdb F` writes a KLayout marker database:
- one category per check, and one item per finding, filed under its own cell;
- each item's markers are the offending polygons, edges or regions in that cell's coordinates. A
  seam finding is drawn in the coordinates of the cell it is filed under, never in the pair's;
- `original-file` is the GDS (or the LEF) the findings are about;
- the top cell is that file's only top cell, or, in a library of many top cells, the first cell
  with a finding;
- cell-level findings carry the tag `cell-level` and are marked by the cell's boundary.

Open it with `klayout LIB.gds -m F`.

## Big cells

naclint reads a layout's shapes in place from klayout's layout (no copy per shape), traces nets
with klayout's net extractor, and looks at a cell's edges, row seams and pins through windows
around them, never at a whole layer once per pin or per placement. Time and memory grow in
proportion to the shapes. One flat cell of 2 million shapes is linted in about half a minute
and under 1 GB; `python -m naclint.bench --big` measures it on synthetic cells
(`python -m naclint.bigcell`) of 0.5, 1 and 2 million shapes, and `reports/hd_lint.md` shows the
figures. Most of the memory is the net extraction (pin_access and views ask for the pins' nets).

## Exit codes and errors

| exit | meaning |
|---|---|
| 0 | no finding |
| 1 | findings |
| 2 | bad input (one line naming the file, and the line when known), or a check that failed on a cell (`naclint: error: check C on CELL: cause`; the other checks still run and report) |

Bad input never shows a traceback. Examples:
- `lib.lef:16: END B does not close PIN A`;
- `bad.toml: template incomplete: [site] has no 'name', 'height' (and the tech LEF has no SITE of
  its name); no [tracks] table (needs pitch, count); ...; no [naclint] table (needs
  min_pin_access) (every key: python -m naclint.config)`;
- `.../sky130_fd_sc_hd.gds: cell height 2.720 um (3 of 3 cells) does not match the template's row
  height 4.080 um (.../src/nac130/data/nac130_template.toml, naclint's default: no template given): give the
  library's own template (--template; `naclint template-draft` writes a starting one)`.
