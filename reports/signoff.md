# nac130 sign-off

Regenerate: `make signoff` (runs `python -m signoff.flow --report reports/signoff.md`).

Run: 11 layouts, 6 parallel jobs on 8 CPUs (x86_64), wall time **37.2 s**.

Each cell is checked placed between two `nac130_tap_1` cells; `nac130__array` is two rows of every row cell, the second mirrored to share VPWR and reversed, taps every <= 28.0 um. Magic: `drc(full)`; KLayout: `sky130A_mr.drc` with feol, beol and offgrid. LVS: Magic extraction vs hand-written `cells/schematics/` in netgen (device-less cells: no devices and the same ports). Simulation: Magic parasitic extraction (`ext2spice cthresh 0`), the kit's combined models, every input combination and back, fan-out of one copy of the cell, compared with the Verilog model run through iverilog.

Bias: **ideal sources** RFN = 0.9 V, RFP = 0.18 V at every corner (the RFN/RFP bias cells do not exist yet). VDD 1.8 V, 25.0 C at tt and ss. MCML input swing 0.4 V; limits: swing >= 0.3 V, |tp(OUT) - tp(OUTB)| / mean <= 10% on each input edge.

| layout | drc_magic | drc_klayout | lvs | sim_tt | sim_ss |
|---|---|---|---|---|---|
| nac130_tap_1 | pass 1.2s | pass 4.2s | pass 0.4s | n/a | n/a |
| nac130_fill_1 | pass 1.3s | pass 4.1s | pass 0.4s | n/a | n/a |
| nac130_fill_2 | pass 1.2s | pass 4.0s | pass 0.4s | n/a | n/a |
| nac130_inv_1 | pass 1.4s | pass 3.9s | pass 0.5s | pass 6.3s | pass 6.7s |
| nac130_buf_1 | pass 1.3s | pass 4.4s | pass 0.6s | pass 5.5s | pass 7.3s |
| nac130_tiehi_1 | pass 1.2s | pass 4.2s | pass 0.5s | pass 6.5s | pass 6.5s |
| nac130_tielo_1 | pass 1.2s | pass 4.0s | pass 0.6s | pass 6.8s | pass 4.6s |
| nac130_mcml_buf_1 | pass 1.3s | pass 4.8s | pass 0.8s | pass 8.9s | pass 4.9s |
| nac130_mcml_mux2_1 | pass 1.3s | pass 4.5s | pass 0.8s | pass 8.7s | pass 5.8s |
| nac130_mcml_xor2_1 | pass 1.5s | pass 4.6s | pass 0.5s | pass 5.4s | pass 5.5s |
| nac130__array | pass 1.6s | pass 4.0s | - | - | - |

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

## Failures

none
