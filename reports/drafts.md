# nac130 sign-off

Regenerate: `make signoff` (runs `python -m signoff.flow --report reports/signoff.md`).

Run: 7 layouts, 2 parallel jobs on 8 CPUs (x86_64), wall time **56.8 s**.

Each cell is checked placed between two `nac130_tap_1` cells; `nac130__array` is three rows of every row cell (normal, mirrored sharing VPWR, normal sharing VGND; forward, reversed and rotated order) with tap cells in aligned columns <= 28.0 um apart. Magic: `drc(full)`; KLayout: `sky130A_mr.drc` with feol, beol and offgrid. LVS: Magic extraction vs hand-written `cells/schematics/` in netgen (device-less cells: no devices and the same ports). Simulation: Magic parasitic extraction (`ext2spice cthresh 0`), the kit's combined models, every input combination in Gray-code order plus each input switched alone both ways, fan-out of one copy of the cell (or 2 fF), compared with the Verilog model run through iverilog.

Bias: **ideal sources** RFN = 0.9 V, RFP = 0.18 V at every corner (the RFN/RFP bias cells are drafts: reports/mcml_bias.md). VDD 1.8 V, 25.0 C at tt and ss. MCML input swing 0.4 V; limits: swing >= 0.3 V, |tp(OUT) - tp(OUTB)| / mean <= 10% on each single-input arc.

| layout | drc_magic | drc_klayout | lvs | sim_tt | sim_ss |
|---|---|---|---|---|---|
| nac130_mcml_nand2_1 | pass 1.2s | pass 2.5s | pass 0.4s | **FAIL** (1) 3.7s | **FAIL** (1) 3.3s |
| nac130_mcml_nor2_1 | pass 1.2s | pass 2.9s | pass 0.5s | **FAIL** (3) 3.4s | **FAIL** (3) 3.3s |
| nac130_mcml_xor3_1 | pass 1.1s | pass 2.4s | pass 0.4s | **FAIL** (1) 4.5s | **FAIL** (1) 4.7s |
| nac130_mcml_mux4_1 | pass 1.2s | pass 2.5s | pass 0.3s | pass 11.2s | pass 13.1s |
| nac130_mcml_rfn_1 | pass 1.4s | pass 2.9s | pass 0.5s | **FAIL** (1) 4.5s | **FAIL** (1) 3.9s |
| nac130_mcml_rfp_1 | pass 1.3s | pass 2.4s | pass 0.4s | **FAIL** (1) 3.6s | **FAIL** (1) 3.4s |
| nac130__array | pass 1.4s | pass 3.4s | - | - | - |

## MCML figures (extracted, every single-input arc)

tp: input pair crossing to each output's own 50 % level; skew: |tp(OUT) - tp(OUTB)| / mean on the same input arc, worst over arcs and edges.

| cell | corner | swing (V) | tp min / max (ps) | worst skew | at |
|---|---|---|---|---|---|
| nac130_mcml_nand2_1 | tt | 0.389 | 190 / 358 | 17.4% | a_z_fall |
| nac130_mcml_nand2_1 | ss | 0.318 | 208 / 380 | 18.7% | a_z_fall |
| nac130_mcml_nor2_1 | tt | 0.388 | 187 / 391 | 20.2% | a_z_fall |
| nac130_mcml_nor2_1 | ss | 0.317 | 206 / 413 | 21.4% | a_z_fall |
| nac130_mcml_xor3_1 | tt | 0.377 | 164 / 470 | 11.8% | c_z_rise |
| nac130_mcml_xor3_1 | ss | 0.310 | 179 / 525 | 12.8% | c_z_rise |
| nac130_mcml_mux4_1 | tt | 0.375 | 317 / 635 | 6.4% | s0_z_rise |
| nac130_mcml_mux4_1 | ss | 0.308 | 342 / 679 | 7.2% | s0_z_rise |

## Failures

- nac130_mcml_nand2_1 sim_tt: tp_a_z_fall 290.5 ps vs tp_a_z_n_fall 244.0 ps: skew 17.4% > 10%
- nac130_mcml_nand2_1 sim_ss: tp_a_z_fall 293.6 ps vs tp_a_z_n_fall 243.5 ps: skew 18.7% > 10%
- nac130_mcml_nor2_1 sim_tt: tp_a_z_rise 228.9 ps vs tp_a_z_n_rise 187.3 ps: skew 20.0% > 10%; tp_a_z_fall 310.7 ps vs tp_a_z_n_fall 253.8 ps: skew 20.2% > 10%; tp_b_z_rise 283.1 ps vs tp_b_z_n_rise 251.4 ps: skew 11.9% > 10%
- nac130_mcml_nor2_1 sim_ss: tp_a_z_rise 250.2 ps vs tp_a_z_n_rise 205.5 ps: skew 19.6% > 10%; tp_a_z_fall 314.7 ps vs tp_a_z_n_fall 253.7 ps: skew 21.4% > 10%; tp_b_z_rise 316.2 ps vs tp_b_z_n_rise 283.0 ps: skew 11.1% > 10%
- nac130_mcml_xor3_1 sim_tt: tp_c_z_rise 164.0 ps vs tp_c_z_n_rise 184.5 ps: skew 11.8% > 10%
- nac130_mcml_xor3_1 sim_ss: tp_c_z_rise 179.3 ps vs tp_c_z_n_rise 203.8 ps: skew 12.8% > 10%
- nac130_mcml_rfn_1 sim_tt: VDD 1.62 V, IREF 20 uA: tail 0.866 x IREF (limit 10%)
- nac130_mcml_rfn_1 sim_ss: VDD 1.62 V, IREF 20 uA: tail 0.768 x IREF (limit 10%)
- nac130_mcml_rfp_1 sim_tt: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.958 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 sim_ss: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 1.104 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 dc_ff: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.689 V, target 0.4 V +/- 10%
