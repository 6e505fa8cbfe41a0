# Reviewed naclint findings on the kit's sky130_fd_sc_hd (read by naclint.hd_report).
# Each entry names one finding (cell, check, a piece of its message) and the spot
# Magic and the KLayout deck are run on ("A|B": B abutted to the right of A; "~":
# mirrored).  Verdicts and reasons are the reviewer's; the tool markers are
# produced fresh by every `make hd-lint`.  `match` must name exactly one finding
# of this run (`layer` narrows it where one message is reported on several
# layers); `make hd-lint` fails when a reviewed finding is no longer reported.
# `fixed = true`: a former false alarm (x, y in the cell's own coordinates, none for
# a cell-level one, and `was` say where and what), now expected NOT to be reported: its `match` is the
# wording naclint would use today if that false alarm came back, and
# `make hd-lint` fails if any finding carries it.
prefix = "sky130_fd_sc_hd__"

[[finding]]
cell = "a2111oi_0"
check = "abutment"
match = "psdm crosses both x-edges at y 1.715-2.910"
spot = "inv_1|a2111oi_0|a2111oi_0~"
verdict = "deviation"
why = "psdm starts at 1.715 instead of the template's 1.355 across the whole cell, so at both x-edges (less p-implant, still enclosing every p-diffusion by >= 0.125). Abutted left to inv_1 (psdm from 1.355) the merged psdm steps 0.36 at the seam, which neither Magic nor the deck flags (a step is no notch); right against its own mirror image the psdm edges coincide. Formerly three findings (left edge, right edge, and the wells check's psdm edge at y=1.715), now this one"

[[finding]]
cell = "dfxtp_1"
check = "abutment"
match = "psdm crosses the left edge at y 1.685-2.910"
spot = "inv_1|dfxtp_1"
verdict = "deviation"
why = "psdm edge 1.685 at the left edge; seam with inv_1 clean in both tools"

[[finding]]
cell = "dlclkp_1"
check = "abutment"
match = "psdm crosses the left edge at y 1.685-2.910"
spot = "dlclkp_1~|inv_1"
verdict = "deviation"
why = "dlclkp_1 mirrored puts this edge on the seam with inv_1; no seam marker in either tool"

[[finding]]
cell = "lpflow_lsbuf_lh_hl_isowell_tap_1"
check = "abutment"
match = "nsdm crosses both x-edges at y -0.190-0.190, 2.910-4.045, 5.250-5.630"
spot = "lpflow_lsbuf_lh_isowell_4|lpflow_lsbuf_lh_hl_isowell_tap_1|lpflow_lsbuf_lh_isowell_4"
verdict = "deviation"
why = "the isolated-well level shifter draws its own nsdm islands at both x-edges (2.91-4.045); between two lsbuf_lh_isowell_4 the seams are clean in both tools. Formerly one finding per edge, now one for both"

[[finding]]
cell = "a21bo_1"
check = "abutment"
match = "psdm crosses the left edge at y 1.725-2.910"
spot = "inv_1|a21bo_1"
verdict = "deviation"
why = "psdm notched from the left edge to x=0.945 (starts at 1.725 there, at 1.355 beyond; the template asks implants to run edge to edge at its y, the kit shapes them per device). Formerly the wells check's 'psdm edge pulled inside the cell at x=0.945' (the notch's inner end); the notch reaches the left edge, so it is now this edge finding. Tools clean at the notch and at the seam with inv_1"

[[finding]]
cell = "dlclkp_1"
check = "wells"
match = "nwell missing inside the cell at x 0.995-2.620, y 1.305-1.355"
verdict = "deviation"
why = "nwell steps from 1.305 to 1.355 over x 0.995-2.620 inside the cell; Magic only shows the lone-cell nwell.4 tap fault over the whole well, no nwell width/space fault"

[[finding]]
cell = "dlclkp_1"
check = "wells"
match = "nsdm outside the template's band y -0.190-1.015 um inside the cell at x 1.345-2.540"
verdict = "deviation"
why = "nsdm raised to 1.145 over x 1.345-2.540; no nsd/psd fault in either tool"

[[finding]]
cell = "sdfrbp_1"
check = "wells"
match = "nwell missing inside the cell at x 1.970-4.405, y 1.305-1.425"
verdict = "deviation"
why = "nwell lower edge at 1.425 over x 1.970-4.405; no nwell fault in either tool"

[[finding]]
cell = "lpflow_lsbuf_lh_isowell_4"
check = "wells"
match = "nwell missing inside the cell at x 0.650-1.920"
verdict = "deviation"
why = "the level shifter keeps a separate (isolated) nwell in its upper row by design, so nwell cannot run edge to edge: the template's band is missing at x 0.650-1.920 (and at 2.980-4.250, a second finding of the same kind); tools clean"

[[finding]]
cell = "a2111oi_1"
check = "offgrid"
match = "4 vertex(es) of a pwell shape off the 0.005 um grid (gds), e.g. (1.9750, -0.0670)"
verdict = "kit defect"
why = "a pwell.pin (122/16) box at y -0.067 to 0.103: all 4 of its vertices are off the 0.005 grid (formerly one finding per vertex, now one per shape). The only off-grid shape in the whole kit GDS (a scan of every shape with klayout); Magic warns 'Input off lambda grid by 2/5; snapped to grid' reading the review layout that holds it. Not a mask layer, so harmless, but real"

[[finding]]
cell = "inv_1"
check = "offgrid"
match = "pin A (gds and lef) holds no x-track"
verdict = "deviation"
why = "LEF pin A is li1 x 0.32-0.65 and the GDS pin (0.17 marker at x 0.36-0.53) lies inside it: no li1 x-track (0.23 + k*0.46) fits a 0.17 wire in either (formerly one finding per view, now one). Routers reach hd pins off-track through mcon, so this is naclint's on-track pin rule, not a kit fault"

[[finding]]
cell = "inv_1"
check = "pin_access"
match = "pin A has 0 on-grid access point"
verdict = "deviation"
why = "follows from the previous row: no on-grid x in the pin, so no on-grid access point (0 candidates, 0 rejected)"

[[finding]]
cell = "mux2_1"
check = "pin_access"
match = "pin A0 has 0 on-grid access point"
verdict = "deviation"
why = "the pin is li1 x 1.99-2.265; the only x-track, 2.07, puts a 0.17 mcon at 1.985-2.155, 0.005 outside the pin, so all 3 on-grid points are rejected (y=0.51 also too close to the VGND rail on met1). A router needs an off-grid point here: naclint's on-grid rule, not a kit fault"

[[finding]]
cell = "dfxtp_1"
check = "offgrid"
match = "pin D (gds and lef) holds no x-track"
verdict = "deviation"
why = "as inv_1 A: kit pins are placed off the li1 x-tracks (LEF li1 x 1.37-1.65, GDS marker x 1.445-1.615)"

[[finding]]
cell = "dfsbp_2"
check = "views"
match = "Liberty area 30.0152"
verdict = "kit defect"
why = "Liberty area 30.0152 um^2 vs LEF SIZE 11.04 x 2.72 = 30.0288 um^2: the tt Liberty states a wrong area for this cell (a cell-level finding: nothing in the layout to point at)"

[[finding]]
cell = "lpflow_lsbuf_lh_isowell_4"
check = "views"
match = "nmos gate A: layout has 5 x s/d */VGND, netlist has 5 x s/d */*"
verdict = "kit defect"
why = "the kit SPICE puts the A-gated nmos between internal nets a_424_82#/a_714_47#; Magic's own extraction of the GDS (run for this review) has them on VGND (X2/X5/X7/X10 'VGND A a_714_47#'), as naclint says: SPICE and GDS disagree. Formerly two findings (what the netlist has, what the layout has), now one per gate"

[[finding]]
cell = "lpflow_lsbuf_lh_isowell_4"
check = "views"
match = "nmos gate *: layout has 4 x s/d VGND/X, netlist has 4 x s/d */X"
verdict = "kit defect"
why = "the same SPICE/GDS disagreement at the output stage: the kit SPICE has the four a_1032_911#-gated nmos between X and a_424_82# (X0/X3/X13/X15), Magic's extraction of the GDS (run for this review) between X and VGND (X8/X9/X12/X17): in the GDS a_424_82# is VGND. One net difference, reported once per gate it touches (this row and the previous)"

[[finding]]
cell = "probe_p_8"
check = "views"
match = "nmos gate *: layout has 8 x s/d */VGND, netlist has 8 x s/d VGND/X"
verdict = "kit defect"
why = "the GDS splits X from the buffer output by a met5.short body; Magic extracts it as R0 X a_361_47# res_generic_m5, the kit SPICE has no such resistor and drives X directly (so the layout's nmos drive the internal net, the netlist's drive X). Formerly two findings, now one per gate"

[[finding]]
cell = "probe_p_8"
check = "views"
layer = "met3"
match = "LEF pin X shape not covered by layout geometry of net X"
verdict = "kit defect"
why = "consequence of the met5 resistor: the LEF calls met3/met4 shapes below the resistor pin X, the GDS (per Magic) has them on the internal net a_361_47#"

[[finding]]
cell = "lpflow_lsbuf_lh_hl_isowell_tap_1"
check = "views"
match = "LEF SIZE (6.44, 5.44) differs from the layout boundary (6.44, 2.72)"
verdict = "kit defect"
why = "the GDS outline (236/0) of this two-row cell covers one row only; placement uses the LEF SIZE (naclint now does too). Outline is not a mask layer: a view inconsistency"

[[finding]]
cell = "fill_1"
check = "views"
match = "LEF SIZE (0.46, 2.72) differs from the layout boundary None"
verdict = "kit defect"
why = "the fill, tap and probec cells carry no outline (236/0) in the GDS, unlike the other 427; naclint lists them as not checked for abutment/wells instead of guessing a frame"

[[finding]]
cell = "tap_1"
check = "abutment"
match = "cell has no boundary"
verdict = "kit defect"
why = "as fill_1: no outline in the GDS, so no frame to check (a cell-level finding); listed under 'Not checked'"

[[finding]]
cell = "conb_1"
check = "abutment"
match = "psdm crosses both x-edges at y 2.530-2.910"
spot = "inv_1|conb_1|inv_1"
verdict = "deviation"
why = "conb_1 has no p-diffusion; its psdm is a strip 2.53-2.91 under the rail, edge to edge, so it crosses both x-edges above the template's 1.355 (formerly the wells check's psdm edge at y=2.530); between two inv_1 the merged psdm steps at both seams, tools clean"

# ---- former false alarms, fixed in naclint (expected: not reported)

# the wells check now reports a departure from the band as "<layer> missing inside
# the cell at x a-b, ..." / "<layer> outside the template's band ... inside the cell
# at x a-b, ...": the overhang counted as inside the cell would start at x -0.190
[[finding]]
fixed = true
cell = "inv_1"
check = "wells"
match = "inside the cell at x -0.190"
x = -0.19
y = 2.1
was = "nwell edge pulled inside the cell at x=-0.190"
why = "the kit's nwell overhangs both x-edges by 0.19 (merges with the neighbour's); only edges strictly inside the cell count now"

[[finding]]
fixed = true
cell = "inv_1"
check = "views"
match = "LEF pin VNB shape not covered"
x = 0.23
y = 0.0
was = "LEF pin VNB (pwell) shape not covered by layout geometry"
why = "an undrawn well (substrate) is everywhere outside the drawn wells, including under the rail past the cell's bottom edge; the cover is no longer clipped to the boundary"

[[finding]]
fixed = true
cell = "nand2_1"
check = "offgrid"
match = "pin B (gds) holds no x-track"
x = 0.44
y = 1.19
was = "pin B (gds) holds no x-track of li1"
why = "the kit's GDS pin shapes are 0.17 um markers under the label; a layout pin is now the marker plus the drawing shapes it touches (the LEF pin was on-track all along)"

[[finding]]
fixed = true
cell = "dfbbn_1"
check = "wells"
match = "not enclosed by psdm"
x = 9.63
y = 1.367
was = "diffusion/tap not enclosed by psdm by 0.125 um"
why = "enclosure was tested by growing diffusion as a square (0.125*sqrt2 at corners); now a Euclidean enclosure check as both decks use: the corner point is 0.16 um from the diffusion"

[[finding]]
fixed = true
cell = "mux4_1"
check = "wells"
match = "not enclosed by nsdm"
x = 4.532
y = 1.022
was = "diffusion/tap not enclosed by nsdm by 0.125 um"
why = "same square-corner over-requirement at an nsdm notch between two diffusions"

[[finding]]
fixed = true
cell = "conb_1"
check = "views"
match = "LEF pin HI shape not covered"
x = 0.345
y = 0.997
was = "LEF pin HI shape not covered by layout geometry of net HI"
why = "HI reaches VPWR through a poly.short (66/15) body; naclint joined them into one net. Magic extracts res_generic_po there (X0 VPWR HI). Resistor markers (short/res purposes) now cut their conductor"

[[finding]]
fixed = true
cell = "macro_sparecell"
check = "views"
match = "pin A missing"
was = "pin A/B/HI/Y missing from the cdl/lef/liberty views (present in gds)"
why = "labels of the sparecell's sub-cells were read as its own pins; only a cell's own labels name its pins now"

[[finding]]
fixed = true
cell = "dlclkp_1"
check = "views"
match = "pin M0 missing"
was = "pin M0 missing from the cdl/gds/lef views (present in liberty)"
why = "M0 is a Liberty pin with direction internal (a state node of the clock gate's model); internal pins are not cell pins"

[[finding]]
fixed = true
cell = "lpflow_lsbuf_lh_hl_isowell_tap_1"
check = "abutment"
match = "with its row-flipped copy above"   # today's wording of a row-flip seam fault, any layer
x = 2.937
y = 0.997
was = "with its flipped row above: merged li1 breaks spacing 0.17 um (91 li1, 50 poly, 12 nsdm, 7 psdm such findings on the 7 two-row cells)"
why = "the row-flipped copy was placed at the template's one-row height, overlapping the cell's own upper row; cells are now placed by their own (LEF) height and two-row frames are the one-row frame stacked ([site] max_rows)"
