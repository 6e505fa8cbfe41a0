# nac130 sign-off

Regenerate: `make signoff` (runs `python -m signoff.flow --report reports/signoff.md`).

Run: 5 layouts, 6 parallel jobs on 8 CPUs (x86_64), wall time **34.3 s**.

Each cell is checked placed between two `nac130_tap_1` cells; `nac130__array` is two rows of every row cell, the second mirrored to share VPWR and reversed, taps every <= 28.0 um. Magic: `drc(full)`; KLayout: `sky130A_mr.drc` with feol, beol and offgrid. LVS: Magic extraction vs hand-written `cells/schematics/` in netgen (device-less cells: no devices and the same ports). Simulation: Magic parasitic extraction (`ext2spice cthresh 0`), the kit's combined models, every input combination and back, fan-out of one copy of the cell, compared with the Verilog model run through iverilog.

Bias: **ideal sources** RFN = 0.9 V, RFP = 0.18 V at every corner (the RFN/RFP bias cells do not exist yet). VDD 1.8 V, 25.0 C at tt and ss. MCML input swing 0.4 V; limits: swing >= 0.3 V, |tp(OUT) - tp(OUTB)| / mean <= 10% on each input edge.

| layout | drc_magic | drc_klayout | lvs | sim_tt | sim_ss |
|---|---|---|---|---|---|
| nac130_mcml_nand2_1 | pass 1.5s | pass 3.8s | pass 0.4s | **FAIL** (4) 5.5s | **FAIL** (4) 5.7s |
| nac130_mcml_nor2_1 | pass 1.4s | pass 3.8s | pass 0.5s | **FAIL** (2) 4.7s | **FAIL** (3) 5.9s |
| nac130_mcml_xor3_1 | pass 1.4s | pass 3.8s | pass 0.4s | **FAIL** (1) 6.1s | **FAIL** (1) 6.2s |
| nac130_mcml_mux4_1 | pass 1.4s | pass 3.8s | pass 0.5s | pass 14.0s | pass 14.0s |
| nac130__array | pass 1.4s | pass 4.5s | - | - | - |

## MCML figures (extracted, every single-input arc)

tp: input pair crossing to each output's own 50 % level; skew: |tp(OUT) - tp(OUTB)| / mean on the same input arc, worst over arcs and edges.

| cell | corner | swing (V) | tp min / max (ps) | worst skew | at |
|---|---|---|---|---|---|
| nac130_mcml_nand2_1 | tt | 0.386 | 151 / 321 | 29.4% | b_z_fall |
| nac130_mcml_nand2_1 | ss | 0.316 | 167 / 347 | 39.9% | b_z_fall |
| nac130_mcml_nor2_1 | tt | 0.386 | 137 / 302 | 32.7% | b_z_fall |
| nac130_mcml_nor2_1 | ss | 0.316 | 152 / 327 | 42.2% | b_z_fall |
| nac130_mcml_xor3_1 | tt | 0.377 | 164 / 470 | 11.8% | c_z_rise |
| nac130_mcml_xor3_1 | ss | 0.310 | 179 / 525 | 12.8% | c_z_rise |
| nac130_mcml_mux4_1 | tt | 0.375 | 317 / 635 | 6.4% | s0_z_rise |
| nac130_mcml_mux4_1 | ss | 0.308 | 342 / 679 | 7.2% | s0_z_rise |

## Failures

- nac130_mcml_nand2_1 sim_tt: tp_a_z_rise 176.4 ps vs tp_a_z_n_rise 151.2 ps: skew 15.4% > 10%; tp_a_z_fall 247.2 ps vs tp_a_z_n_fall 209.6 ps: skew 16.5% > 10%; tp_b_z_rise 176.3 ps vs tp_b_z_n_rise 207.1 ps: skew 16.1% > 10%; tp_b_z_fall 238.8 ps vs tp_b_z_n_fall 321.1 ps: skew 29.4% > 10%
- nac130_mcml_nand2_1 sim_ss: tp_a_z_rise 194.2 ps vs tp_a_z_n_rise 167.0 ps: skew 15.1% > 10%; tp_a_z_fall 247.1 ps vs tp_a_z_n_fall 210.3 ps: skew 16.1% > 10%; tp_b_z_rise 193.2 ps vs tp_b_z_n_rise 234.6 ps: skew 19.4% > 10%; tp_b_z_fall 231.7 ps vs tp_b_z_n_fall 347.1 ps: skew 39.9% > 10%
- nac130_mcml_nor2_1 sim_tt: tp_a_z_rise 137.0 ps vs tp_a_z_n_rise 164.5 ps: skew 18.2% > 10%; tp_b_z_fall 302.3 ps vs tp_b_z_n_fall 217.4 ps: skew 32.7% > 10%
- nac130_mcml_nor2_1 sim_ss: tp_a_z_rise 151.9 ps vs tp_a_z_n_rise 181.4 ps: skew 17.7% > 10%; tp_b_z_rise 214.2 ps vs tp_b_z_n_rise 190.8 ps: skew 11.6% > 10%; tp_b_z_fall 327.0 ps vs tp_b_z_n_fall 213.0 ps: skew 42.2% > 10%
- nac130_mcml_xor3_1 sim_tt: tp_c_z_rise 164.0 ps vs tp_c_z_n_rise 184.5 ps: skew 11.8% > 10%
- nac130_mcml_xor3_1 sim_ss: tp_c_z_rise 179.3 ps vs tp_c_z_n_rise 203.8 ps: skew 12.8% > 10%
