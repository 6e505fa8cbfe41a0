# nac130 sign-off

Regenerate: `make signoff` (runs `python -m signoff.flow --report reports/signoff.md`).

Run: 15 layouts, 2 parallel jobs on 8 CPUs (x86_64), wall time **84.1 s**.

Each cell is checked placed between two `nac130_tap_1` cells; `nac130__array` is three rows of every row cell (normal, mirrored sharing VPWR, normal sharing VGND; forward, reversed and rotated order) with tap cells in aligned columns <= 28.0 um apart. Magic: `drc(full)`; KLayout: `sky130A_mr.drc` with feol, beol and offgrid. LVS: Magic extraction vs hand-written `cells/schematics/` in netgen (device-less cells: no devices and the same ports). Simulation: Magic parasitic extraction (`ext2spice cthresh 0`), the kit's combined models, every input combination in Gray-code order plus each input switched alone both ways, fan-out of one copy of the cell (or 2 fF), compared with the Verilog model run through iverilog.

Bias: **ideal sources** RFN = 0.9 V, RFP = 0.18 V at every corner (the RFN/RFP bias cells do not exist yet). VDD 1.8 V, 25.0 C at tt and ss. MCML input swing 0.4 V; limits: swing >= 0.3 V, |tp(OUT) - tp(OUTB)| / mean <= 10% on each single-input arc.

| layout | drc_magic | drc_klayout | lvs | sim_tt | sim_ss |
|---|---|---|---|---|---|
| nac130_tap_1 | pass 1.1s | pass 2.4s | pass 0.3s | n/a | n/a |
| nac130_fill_1 | pass 1.0s | pass 2.4s | pass 0.4s | n/a | n/a |
| nac130_fill_2 | pass 1.1s | pass 2.5s | pass 0.3s | n/a | n/a |
| nac130_inv_1 | pass 1.1s | pass 2.2s | pass 0.3s | pass 3.1s | pass 2.9s |
| nac130_buf_1 | pass 1.0s | pass 2.6s | pass 0.3s | pass 2.9s | pass 3.0s |
| nac130_tiehi_1 | pass 1.1s | pass 2.5s | pass 0.4s | pass 3.5s | pass 3.8s |
| nac130_tielo_1 | pass 1.4s | pass 3.5s | pass 0.5s | pass 3.7s | pass 3.3s |
| nac130_mcml_buf_1 | pass 1.4s | pass 3.1s | pass 0.3s | pass 3.1s | pass 3.2s |
| nac130_mcml_mux2_1 | pass 1.1s | pass 2.3s | pass 0.3s | pass 4.2s | pass 3.7s |
| nac130_mcml_xor2_1 | pass 1.2s | pass 2.6s | pass 0.3s | pass 3.5s | pass 3.8s |
| nac130_mcml_nand2_1 | pass 1.1s | pass 3.0s | pass 0.4s | pass 4.4s | pass 3.7s |
| nac130_mcml_nor2_1 | pass 1.3s | pass 3.0s | pass 0.4s | pass 3.9s | pass 4.1s |
| nac130_mcml_mux4_1 | pass 1.4s | pass 3.2s | pass 0.4s | pass 12.6s | pass 10.5s |
| nac130_mcml_xor3_1 | pass 1.3s | pass 3.1s | pass 0.4s | pass 4.6s | pass 4.3s |
| nac130__array | pass 1.3s | pass 2.6s | - | - | - |

## MCML figures (extracted, every single-input arc)

tp: input pair crossing to each output's own 50 % level; skew: |tp(OUT) - tp(OUTB)| / mean on the same input arc, worst over arcs and edges.

| cell | corner | swing (V) | tp min / max (ps) | worst skew | at |
|---|---|---|---|---|---|
| nac130_mcml_buf_1 | tt | 0.392 | 97 / 141 | 0.0% | a_z_rise |
| nac130_mcml_buf_1 | ss | 0.319 | 109 / 140 | 0.0% | a_z_rise |
| nac130_mcml_mux2_1 | tt | 0.388 | 176 / 356 | 3.6% | a1_z_fall |
| nac130_mcml_mux2_1 | ss | 0.317 | 194 / 381 | 3.2% | a1_z_fall |
| nac130_mcml_xor2_1 | tt | 0.388 | 159 / 358 | 4.3% | a_z_rise |
| nac130_mcml_xor2_1 | ss | 0.317 | 172 / 382 | 5.0% | a_z_rise |
| nac130_mcml_nand2_1 | tt | 0.388 | 191 / 374 | 6.9% | a_z_fall |
| nac130_mcml_nand2_1 | ss | 0.317 | 209 / 400 | 7.3% | a_z_fall |
| nac130_mcml_nor2_1 | tt | 0.388 | 188 / 379 | 6.2% | a_z_rise |
| nac130_mcml_nor2_1 | ss | 0.317 | 206 / 410 | 6.7% | a_z_rise |
| nac130_mcml_mux4_1 | tt | 0.375 | 308 / 616 | 6.3% | a3_z_fall |
| nac130_mcml_mux4_1 | ss | 0.308 | 335 / 658 | 5.4% | a3_z_fall |
| nac130_mcml_xor3_1 | tt | 0.377 | 153 / 453 | 7.5% | a_z_rise |
| nac130_mcml_xor3_1 | ss | 0.309 | 169 / 508 | 7.8% | a_z_rise |

## Failures

none
