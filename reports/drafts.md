# nac130 sign-off

Regenerate: `make signoff` (runs `python -m signoff.flow --report reports/signoff.md`).

Run: 4 layouts, 4 parallel jobs on 8 CPUs (x86_64), wall time **23.8 s**.

Each cell is checked placed between two `nac130_tap_1` cells; `nac130__array` is three rows of every row cell (normal, mirrored sharing VPWR, normal sharing VGND; forward, reversed and rotated order) with tap cells in aligned columns <= 28.0 um apart. Magic: `drc(full)`; KLayout: `sky130A_mr.drc` with feol, beol and offgrid. LVS: Magic extraction vs hand-written `cells/schematics/` in netgen (device-less cells: no devices and the same ports). Simulation: Magic parasitic extraction (`ext2spice cthresh 0`), the kit's combined models, every input combination in Gray-code order plus each input switched alone both ways, fan-out of one copy of the cell (or 2 fF), compared with the Verilog model run through iverilog.

Bias: RFN / RFP at each corner from the DC point of the bias cells' extracted layouts (RFN mirror with IREF = tail current, RFP replica with VREF = VDD - swing target) (the bias cells' own tests: reports/mcml_bias.md). VDD 1.8 V, 25.0 C at tt and ss. MCML input swing 0.4 V; limits: swing >= 0.3 V, |tp(OUT) - tp(OUTB)| / mean <= 10% on each single-input arc.

| layout | drc_magic | drc_klayout | lvs | sim_tt | sim_ss |
|---|---|---|---|---|---|
| nac130_mcml_xor3_1 | pass 1.3s | pass 2.9s | pass 0.4s | **FAIL** (1) 5.5s | **FAIL** (1) 5.6s |
| nac130_mcml_rfn_1 | pass 1.2s | pass 2.6s | pass 0.4s | **FAIL** (1) 4.1s | **FAIL** (1) 4.0s |
| nac130_mcml_rfp_1 | pass 1.3s | pass 3.1s | pass 0.4s | **FAIL** (1) 4.0s | **FAIL** (1) 4.0s |
| nac130__array | pass 1.5s | pass 3.3s | - | - | - |

## MCML figures (extracted, every single-input arc)

tp: input pair crossing to each output's own 50 % level; skew: |tp(OUT) - tp(OUTB)| / mean on the same input arc, worst over arcs and edges.

| cell | corner | swing (V) | tp min / max (ps) | worst skew | at |
|---|---|---|---|---|---|
| nac130_mcml_xor3_1 | tt | 0.390 | 156 / 467 | 7.5% | a_z_rise |
| nac130_mcml_xor3_1 | ss | 0.389 | 165 / 487 | 7.1% | a_z_rise |

## Failures

- nac130_mcml_xor3_1 sim_tt: swing ratio 0.974 < 0.98
- nac130_mcml_xor3_1 sim_ss: swing ratio 0.973 < 0.98
- nac130_mcml_rfn_1 sim_tt: VDD 1.62 V, IREF 20 uA: tail 0.866 x IREF (limit 10%)
- nac130_mcml_rfn_1 sim_ss: VDD 1.62 V, IREF 20 uA: tail 0.768 x IREF (limit 10%)
- nac130_mcml_rfp_1 sim_tt: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.958 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 sim_ss: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 1.104 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 dc_ff: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.689 V, target 0.4 V +/- 10%
