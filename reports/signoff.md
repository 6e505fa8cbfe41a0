# nac130 sign-off

Regenerate: `make signoff-report` (runs `python -m nac130.signoff.flow --report reports/signoff.md`).

Run: 20 layouts, 2 parallel jobs on 2 CPUs (x86_64), wall time **330.6 s**.

Each cell is checked placed between two `nac130_tap_1` cells; `nac130__array` is three rows of every row cell (normal, mirrored sharing VPWR, normal sharing VGND; forward, reversed and rotated order) with tap cells in aligned columns <= 28.0 um apart. Magic: `drc(full)`; KLayout: `sky130A_mr.drc` with feol, beol and offgrid. LVS: Magic extraction vs hand-written `cells/schematics/` in netgen (device-less cells: no devices and the same ports). Simulation: Magic parasitic extraction (`ext2spice cthresh 0`), the kit's combined models, every input combination in Gray-code order plus each input switched alone both ways, fan-out of one copy of the cell (or 2 fF), compared with the Verilog model run through iverilog.

Bias: RFN / RFP at each corner from the DC point of the bias cells' extracted layouts (RFN mirror with IREF = tail current, RFP replica with VREF = VDD - swing target) (the bias cells' own tests: reports/mcml_bias.md). VDD 1.8 V, 25.0 C at tt and ss. MCML input swing 0.4 V; limits: swing >= 0.3 V, |tp(OUT) - tp(OUTB)| / mean <= 10% on each single-input arc.

| layout | drc_magic | drc_klayout | lvs | sim_tt | sim_ss |
|---|---|---|---|---|---|
| nac130_tap_1 | pass 1.4s | pass 2.9s | pass 0.3s | n/a | n/a |
| nac130_fill_1 | pass 1.4s | pass 2.8s | pass 0.3s | n/a | n/a |
| nac130_fill_2 | pass 1.4s | pass 2.8s | pass 0.3s | n/a | n/a |
| nac130_inv_1 | pass 1.4s | pass 2.9s | pass 0.4s | pass 4.3s | pass 3.9s |
| nac130_buf_1 | pass 1.4s | pass 2.9s | pass 0.4s | pass 4.2s | pass 3.9s |
| nac130_tiehi_1 | pass 1.4s | pass 3.0s | pass 0.4s | pass 3.6s | pass 3.7s |
| nac130_tielo_1 | pass 1.4s | pass 3.0s | pass 0.4s | pass 3.9s | pass 3.9s |
| nac130_mcml_buf_1 | pass 1.5s | pass 3.1s | pass 0.4s | pass 5.0s | pass 4.5s |
| nac130_mcml_mux2_1 | pass 1.5s | pass 3.0s | pass 0.4s | pass 7.3s | pass 6.6s |
| nac130_mcml_xor2_1 | pass 1.6s | pass 3.7s | pass 0.5s | pass 6.2s | pass 6.0s |
| nac130_mcml_nand2_1 | pass 1.7s | pass 4.0s | pass 0.5s | pass 5.2s | pass 6.5s |
| nac130_mcml_nor2_1 | pass 1.9s | pass 3.6s | pass 0.5s | pass 6.0s | pass 5.8s |
| nac130_mcml_mux4_1 | pass 1.7s | pass 4.3s | pass 0.7s | pass 27.5s | pass 27.2s |
| nac130_mcml_xor3_1 | pass 1.6s | pass 3.2s | pass 0.4s | pass 6.5s | pass 6.6s |
| nac130_mcml_fa_1 | pass 1.6s | pass 3.1s | pass 0.4s | pass 11.1s | pass 10.6s |
| nac130_mcml_latch_1 | pass 1.4s | pass 2.9s | pass 0.4s | pass 48.1s | pass 45.9s |
| nac130_mcml_dff_1 | pass 1.5s | pass 3.2s | pass 0.4s | pass 100.3s | pass 85.2s |
| nac130_mcml_c2m_1 | pass 1.5s | pass 3.1s | pass 0.4s | pass 4.6s | pass 4.9s |
| nac130_mcml_m2c_1 | pass 1.5s | pass 3.0s | pass 0.4s | pass 4.9s | pass 5.2s |
| nac130__array | pass 1.7s | pass 3.6s | - | - | - |

## MCML figures (extracted, every single-input arc)

tp: input pair crossing to each output's own 50 % level; skew: |tp(OUT) - tp(OUTB)| / mean on the same input arc, worst over arcs and edges.

| cell | corner | swing (V) | tp min / max (ps) | worst skew | at |
|---|---|---|---|---|---|
| nac130_mcml_buf_1 | tt | 0.429 | 98 / 161 | 0.0% | a_z_rise |
| nac130_mcml_buf_1 | ss | 0.432 | 104 / 167 | 0.0% | a_z_rise |
| nac130_mcml_mux2_1 | tt | 0.424 | 184 / 392 | 3.8% | a1_z_fall |
| nac130_mcml_mux2_1 | ss | 0.430 | 193 / 410 | 3.7% | a1_z_fall |
| nac130_mcml_xor2_1 | tt | 0.424 | 167 / 394 | 4.1% | a_z_rise |
| nac130_mcml_xor2_1 | ss | 0.430 | 177 / 412 | 3.9% | a_z_rise |
| nac130_mcml_nand2_1 | tt | 0.424 | 200 / 411 | 6.6% | a_z_fall |
| nac130_mcml_nand2_1 | ss | 0.429 | 212 / 432 | 6.4% | a_z_fall |
| nac130_mcml_nor2_1 | tt | 0.424 | 197 / 416 | 6.1% | a_z_rise |
| nac130_mcml_nor2_1 | ss | 0.429 | 209 / 436 | 5.8% | a_z_rise |
| nac130_mcml_mux4_1 | tt | 0.412 | 342 / 822 | 9.4% | a3_z_fall |
| nac130_mcml_mux4_1 | ss | 0.416 | 359 / 858 | 9.1% | a3_z_fall |
| nac130_mcml_xor3_1 | tt | 0.411 | 160 / 486 | 7.4% | a_z_rise |
| nac130_mcml_xor3_1 | ss | 0.412 | 169 / 508 | 6.9% | a_z_rise |
| nac130_mcml_fa_1 | tt | 0.410 | 158 / 517 | 6.7% | ci_co_rise |
| nac130_mcml_fa_1 | ss | 0.412 | 167 / 540 | 6.3% | a_s_fall |
| nac130_mcml_latch_1 | tt | - | - | - | - |
| nac130_mcml_latch_1 | ss | - | - | - | - |
| nac130_mcml_dff_1 | tt | - | - | - | - |
| nac130_mcml_dff_1 | ss | - | - | - | - |

## Failures

none
