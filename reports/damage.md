# nac130 damaged copies (issue 8)

Regenerate: `make damage` (runs `python -m nac130.signoff.damage --jobs 2 --report reports/damage.md`).

Run: 10 damaged copies + 5 clean controls, 2 jobs on 2 CPUs, wall time **79.2 s**.

Each copy is the whole generated library (GDS of every cell, `nac130.lef.library()`, `lib/nac130_tt.lib`) with one edit, in `build/damage/<id>/`. Stages run on a copy when they read the damaged view (`-`: the view they read is the clean one, covered by the clean control). drc_magic / drc_klayout: Magic `drc(full)` and the kit's `sky130A_mr.drc` on the cell between taps; lvs: Magic extraction vs `cells/schematics/` in netgen; sim_tt: parasitic extraction, ngspice tt vs the Verilog model (and the MCML swing/skew limits); naclint_views: `naclint` views check (LEF vs GDS vs Liberty vs schematic); liberty_regen: the cell re-characterised at tt from the clean layout and compared with the copy's Liberty (rtol 0.001).

## Clean controls

| cell | drc_magic | drc_klayout | lvs | sim_tt | naclint_views | liberty_regen |
|---|---|---|---|---|---|---|
| nac130_inv_1 | pass | pass | pass | pass | pass | pass |
| nac130_mcml_xor2_1 | pass | pass | pass | pass | pass | - |
| nac130_mcml_mux2_1 | pass | pass | pass | pass | pass | - |
| nac130_buf_1 | pass | pass | pass | pass | pass | - |
| nac130_mcml_buf_1 | - | - | - | - | pass | pass |

## Damaged copies

| class | cell | damage | drc_magic | drc_klayout | lvs | sim_tt | naclint_views | liberty_regen | caught by | expected |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | nac130_inv_1 | met1 of VGND grown toward Y (0.23 x 0.63 um): gap 0.730 -> 0.100 um (kit met1 spacing 0.140 um) | **FAIL** | **FAIL** | pass | pass | pass | - | drc_magic, drc_klayout | drc_magic and drc_klayout (met) |
| 1 | nac130_mcml_xor2_1 | li1 of Z grown toward A_N (0.17 x 0.17 um): gap 0.295 -> 0.130 um (kit li1 spacing 0.170 um) | **FAIL** | **FAIL** | pass | pass | pass | - | drc_magic, drc_klayout | drc_magic and drc_klayout (met) |
| 2 | nac130_inv_1 | the single licon from li1 A to its gate poly removed (at 0.605, 1.745) | pass | pass | **FAIL** | **FAIL** | **FAIL** | - | lvs, sim_tt, naclint_views | lvs (met) |
| 2 | nac130_mcml_xor2_1 | the single licon from li1 B to its gate poly removed (at 5.550, 1.745) | pass | pass | **FAIL** | **FAIL** | **FAIL** | - | lvs, sim_tt, naclint_views | lvs (met) |
| 3 | nac130_mcml_mux2_1 | pin labels S and S_N swapped in the layout | pass | pass | **FAIL** | **FAIL** | **FAIL** | - | lvs, sim_tt, naclint_views | lvs or sim_tt (met) |
| 3 | nac130_buf_1 | li1 of inner node Y1 cut (0.20 um gap at x=1.495) between its drains' mcon and its gate contact | pass | pass | **FAIL** | **FAIL** | **FAIL** | - | lvs, sim_tt, naclint_views | lvs or sim_tt (met) |
| 4 | nac130_inv_1 | LEF PIN A (3 RECTs on li1) moved by (+0.00, +0.34) um, off every A shape | - | - | - | - | **FAIL** | - | naclint_views | naclint_views (met) |
| 4 | nac130_mcml_xor2_1 | LEF PIN B (3 RECTs on li1) moved by (+0.00, +0.34) um, off every B shape | - | - | - | - | **FAIL** | - | naclint_views | naclint_views (met) |
| 5 | nac130_inv_1 | first cell_rise value 0.0265138 ns -> 0.0132569 ns | - | - | - | - | pass | **FAIL** | liberty_regen | liberty_regen (met) |
| 5 | nac130_mcml_buf_1 | first cell_rise value 0.101305 ns -> 0.0506525 ns | - | - | - | - | pass | **FAIL** | liberty_regen | liberty_regen (met) |

## What the catching stage said

- 1-spacing-nac130_inv_1 drc_magic: 2 DRC error boxes in 1 rules: Metal1 spacing < 0.14um (met1.2) x2
- 1-spacing-nac130_inv_1 drc_klayout: 1 items in 1 categories: m1.2 x1
- 1-spacing-nac130_mcml_xor2_1 drc_magic: 4 DRC error boxes in 1 rules: Local interconnect spacing < 0.17um (li.3) x4
- 1-spacing-nac130_mcml_xor2_1 drc_klayout: 1 items in 1 categories: li.3 x1
- 2-contact-nac130_inv_1 lvs: Final result: Top level cell failed pin matching.
- 2-contact-nac130_inv_1 sim_tt: step 0 {'A': 0}: Y = 0.302 V, model says 1; step 2 {'A': 0}: Y = 0.301 V, model says 1; step 4 {'A': 0}: Y = 0.301 V, model says 1; step 5 {'A': 0}: Y = 0.301 V, model says 1
- 2-contact-nac130_inv_1 naclint_views: layout has nmos gate * with 1 x s/d VGND/Y the netlist lacks; layout has pmos gate * with 1 x s/d VPWR/Y the netlist lacks; netlist has nmos gate A with 1 x s/d VGND/Y the layout lacks
- 2-contact-nac130_mcml_xor2_1 lvs: Final result: Top level cell failed pin matching.; Netlists match uniquely with property errors.
- 2-contact-nac130_mcml_xor2_1 sim_tt: Error: measure  x_g_b_z_2  when(WHEN) : out of interval
- 2-contact-nac130_mcml_xor2_1 naclint_views: layout has nmos gate * with 1 x s/d */* the netlist lacks; netlist has nmos gate B with 1 x s/d */* the layout lacks
- 3-swap-nac130_mcml_mux2_1 lvs: Final result: Netlists do not match.
- 3-swap-nac130_mcml_mux2_1 sim_tt: Error: measure  x_g_a0_z_0  when(WHEN) : out of interval
- 3-swap-nac130_mcml_mux2_1 naclint_views: LEF pin S shape not covered by layout geometry of net S; LEF pin S_N shape not covered by layout geometry of net S_N; layout devices connect differently from the netlist: nets S, S_N differ (the layou
- 3-cut-nac130_buf_1 lvs: Final result: Netlists do not match.
- 3-cut-nac130_buf_1 sim_tt: step 1 {'A': 1}: X = 0.264 V, model says 1; step 3 {'A': 1}: X = 0.264 V, model says 1
- 3-cut-nac130_buf_1 naclint_views: layout devices connect differently from the netlist: nets A, VGND, VPWR, X differ: layout nmos gate A shares s/d with gates A, netlist with gates *, A; layout pmos gate A shares s/d with gates A, netl
- 4-lef_pin-nac130_inv_1 naclint_views: LEF pin A shape not covered by layout geometry of net A
- 4-lef_pin-nac130_mcml_xor2_1 naclint_views: LEF pin B shape not covered by layout geometry of net B
- 5-liberty_delay-nac130_inv_1 liberty_regen: values: 0.0132569 vs 0.0265138 (rel 5.00e-01)
- 5-liberty_delay-nac130_mcml_buf_1 liberty_regen: values: 0.0506525 vs 0.101305 (rel 5.00e-01)

## Problems

none
