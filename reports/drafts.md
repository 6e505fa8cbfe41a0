# nac130 sign-off

Regenerate: `make signoff` (runs `python -m signoff.flow --report reports/signoff.md`).

Run: 2 layouts, 2 parallel jobs on 8 CPUs (x86_64), wall time **13.5 s**.

Each cell is checked placed between two `nac130_tap_1` cells; `nac130__array` is three rows of every row cell (normal, mirrored sharing VPWR, normal sharing VGND; forward, reversed and rotated order) with tap cells in aligned columns <= 28.0 um apart. Magic: `drc(full)`; KLayout: `sky130A_mr.drc` with feol, beol and offgrid. LVS: Magic extraction vs hand-written `cells/schematics/` in netgen (device-less cells: no devices and the same ports). Simulation: Magic parasitic extraction (`ext2spice cthresh 0`), the kit's combined models, every input combination in Gray-code order plus each input switched alone both ways, fan-out of one copy of the cell (or 2 fF), compared with the Verilog model run through iverilog.

Bias: **ideal sources** RFN = 0.9 V, RFP = 0.18 V at every corner (the RFN/RFP bias cells do not exist yet). VDD 1.8 V, 25.0 C at tt and ss. MCML input swing 0.4 V; limits: swing >= 0.3 V, |tp(OUT) - tp(OUTB)| / mean <= 10% on each single-input arc.

| layout | drc_magic | drc_klayout | lvs | sim_tt | sim_ss |
|---|---|---|---|---|---|
| nac130_mcml_xor3_1 | pass 1.1s | pass 2.7s | pass 0.4s | **FAIL** (1) 4.4s | **FAIL** (1) 4.5s |
| nac130__array | pass 1.2s | pass 3.2s | - | - | - |

## MCML figures (extracted, every single-input arc)

tp: input pair crossing to each output's own 50 % level; skew: |tp(OUT) - tp(OUTB)| / mean on the same input arc, worst over arcs and edges.

| cell | corner | swing (V) | tp min / max (ps) | worst skew | at |
|---|---|---|---|---|---|
| nac130_mcml_xor3_1 | tt | 0.377 | 164 / 470 | 11.8% | c_z_rise |
| nac130_mcml_xor3_1 | ss | 0.310 | 179 / 525 | 12.8% | c_z_rise |

## Failures

- nac130_mcml_xor3_1 sim_tt: tp_c_z_rise 164.0 ps vs tp_c_z_n_rise 184.5 ps: skew 11.8% > 10%
- nac130_mcml_xor3_1 sim_ss: tp_c_z_rise 179.3 ps vs tp_c_z_n_rise 203.8 ps: skew 12.8% > 10%
