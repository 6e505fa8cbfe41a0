# nac130 sign-off

Regenerate: `make signoff` (runs `python -m signoff.flow --report reports/signoff.md`).

Run: 17 layouts, 4 parallel jobs on 8 CPUs (x86_64), wall time **173.8 s**.

Each cell is checked placed between two `nac130_tap_1` cells; `nac130__array` is three rows of every row cell (normal, mirrored sharing VPWR, normal sharing VGND; forward, reversed and rotated order) with tap cells in aligned columns <= 28.0 um apart. Magic: `drc(full)`; KLayout: `sky130A_mr.drc` with feol, beol and offgrid. LVS: Magic extraction vs hand-written `cells/schematics/` in netgen (device-less cells: no devices and the same ports). Simulation: Magic parasitic extraction (`ext2spice cthresh 0`), the kit's combined models, every input combination in Gray-code order plus each input switched alone both ways, fan-out of one copy of the cell (or 2 fF), compared with the Verilog model run through iverilog.

Bias: RFN / RFP at each corner from the DC point of the bias cells' extracted layouts (RFN mirror with IREF = tail current, RFP replica with VREF = VDD - swing target) (the bias cells' own tests: reports/mcml_bias.md). VDD 1.8 V, 25.0 C at tt and ss. MCML input swing 0.4 V; limits: swing >= 0.3 V, |tp(OUT) - tp(OUTB)| / mean <= 10% on each single-input arc.

| layout | drc_magic | drc_klayout | lvs | sim_tt | sim_ss |
|---|---|---|---|---|---|
| nac130_tap_1 | pass 1.3s | pass 3.0s | pass 0.4s | n/a | n/a |
| nac130_fill_1 | pass 1.4s | pass 2.7s | pass 0.3s | n/a | n/a |
| nac130_fill_2 | pass 1.3s | pass 2.9s | pass 0.3s | n/a | n/a |
| nac130_inv_1 | pass 1.3s | pass 3.0s | pass 0.4s | pass 3.5s | pass 3.4s |
| nac130_buf_1 | pass 1.5s | pass 3.2s | pass 0.5s | pass 3.5s | pass 3.0s |
| nac130_tiehi_1 | pass 1.3s | pass 2.9s | pass 0.5s | pass 3.5s | pass 2.9s |
| nac130_tielo_1 | pass 1.5s | pass 3.0s | pass 0.5s | pass 3.2s | pass 2.9s |
| nac130_mcml_buf_1 | pass 1.3s | pass 2.8s | pass 0.4s | pass 3.3s | pass 3.1s |
| nac130_mcml_mux2_1 | pass 1.3s | pass 2.7s | pass 0.4s | pass 4.0s | pass 4.0s |
| nac130_mcml_xor2_1 | pass 1.2s | pass 2.8s | pass 0.4s | pass 3.5s | pass 3.4s |
| nac130_mcml_nand2_1 | pass 1.3s | pass 2.8s | pass 0.4s | pass 3.7s | pass 3.5s |
| nac130_mcml_nor2_1 | pass 1.3s | pass 2.4s | pass 0.4s | pass 3.5s | pass 3.8s |
| nac130_mcml_mux4_1 | pass 1.3s | pass 2.6s | pass 0.4s | pass 22.2s | pass 21.6s |
| nac130_mcml_latch_1 | pass 1.3s | pass 2.5s | pass 0.4s | pass 65.4s | pass 72.4s |
| nac130_mcml_c2m_1 | pass 1.2s | pass 2.4s | pass 0.4s | pass 3.6s | pass 3.9s |
| nac130_mcml_m2c_1 | pass 1.4s | pass 2.5s | pass 0.4s | pass 3.5s | pass 3.5s |
| nac130__array | pass 1.4s | pass 2.8s | - | - | - |

## MCML figures (extracted, every single-input arc)

tp: input pair crossing to each output's own 50 % level; skew: |tp(OUT) - tp(OUTB)| / mean on the same input arc, worst over arcs and edges.

| cell | corner | swing (V) | tp min / max (ps) | worst skew | at |
|---|---|---|---|---|---|
| nac130_mcml_buf_1 | tt | 0.406 | 97 / 149 | 0.0% | a_z_rise |
| nac130_mcml_buf_1 | ss | 0.407 | 103 / 153 | 0.0% | a_z_rise |
| nac130_mcml_mux2_1 | tt | 0.402 | 180 / 371 | 3.7% | a1_z_fall |
| nac130_mcml_mux2_1 | ss | 0.404 | 189 / 386 | 3.6% | a1_z_fall |
| nac130_mcml_xor2_1 | tt | 0.402 | 163 / 372 | 4.2% | a_z_rise |
| nac130_mcml_xor2_1 | ss | 0.404 | 172 / 388 | 4.1% | a_z_rise |
| nac130_mcml_nand2_1 | tt | 0.401 | 195 / 389 | 6.8% | a_z_fall |
| nac130_mcml_nand2_1 | ss | 0.404 | 206 / 406 | 6.5% | a_z_fall |
| nac130_mcml_nor2_1 | tt | 0.401 | 192 / 394 | 6.1% | a_z_rise |
| nac130_mcml_nor2_1 | ss | 0.404 | 203 / 411 | 5.9% | a_z_rise |
| nac130_mcml_mux4_1 | tt | 0.393 | 332 / 783 | 9.6% | a3_z_fall |
| nac130_mcml_mux4_1 | ss | 0.394 | 348 / 815 | 9.3% | a3_z_fall |
| nac130_mcml_latch_1 | tt | - | - | - | - |
| nac130_mcml_latch_1 | ss | - | - | - | - |

## Failures

none
