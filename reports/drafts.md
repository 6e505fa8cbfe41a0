# nac130 sign-off

Regenerate: `make drafts` (runs `python -m nac130.signoff.flow --drafts --report reports/drafts.md`).

Run: 3 layouts, 2 parallel jobs on 2 CPUs (x86_64), wall time **24.7 s**.

Each cell is checked placed between two `nac130_tap_1` cells; `nac130__array` is three rows of every row cell (normal, mirrored sharing VPWR, normal sharing VGND; forward, reversed and rotated order) with tap cells in aligned columns <= 28.0 um apart. Magic: `drc(full)`; KLayout: `sky130A_mr.drc` with feol, beol and offgrid. LVS: Magic extraction vs hand-written `cells/schematics/` in netgen (device-less cells: no devices and the same ports). Simulation: Magic parasitic extraction (`ext2spice cthresh 0`), the kit's combined models, every input combination in Gray-code order plus each input switched alone both ways, fan-out of one copy of the cell (or 2 fF), compared with the Verilog model run through iverilog.

Bias: RFN / RFP at each corner from the DC point of the bias cells' extracted layouts (RFN mirror with IREF = tail current, RFP replica with VREF = VDD - swing target) (the bias cells' own tests: reports/mcml_bias.md). VDD 1.8 V, 25.0 C at tt and ss. MCML input swing 0.4 V; limits: swing >= 0.3 V, |tp(OUT) - tp(OUTB)| / mean <= 10% on each single-input arc.

| layout | drc_magic | drc_klayout | lvs | sim_tt | sim_ss |
|---|---|---|---|---|---|
| nac130_mcml_rfn_1 | pass 1.8s | pass 3.1s | pass 0.4s | **FAIL** (1) 4.5s | **FAIL** (1) 4.0s |
| nac130_mcml_rfp_1 | pass 1.5s | pass 3.4s | pass 0.4s | **FAIL** (4) 4.3s | **FAIL** (4) 4.3s |
| nac130__array | pass 1.7s | pass 3.8s | - | - | - |

## Failures

- nac130_mcml_rfn_1 sim_tt: VDD 1.62 V, IREF 20 uA: tail 0.866 x IREF (limit 10%)
- nac130_mcml_rfn_1 sim_ss: VDD 1.62 V, IREF 20 uA: tail 0.768 x IREF (limit 10%)
- nac130_mcml_rfp_1 sim_tt: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.958 V, target 0.4 V +/- 10%; nac130_mcml_mux2_1 VDD 1.8 V, IREF 20 uA: swing 0.973 V, target 0.4 V +/- 10%; nac130_mcml_xor2_1 VDD 1.8 V, IREF 20 uA: swing 0.881 V, target 0.4 V +/- 10%; nac130_mcml_xor3_1 VDD 1.8 V, IREF 20 uA: swing 0.676 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 sim_ss: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 1.104 V, target 0.4 V +/- 10%; nac130_mcml_mux2_1 VDD 1.8 V, IREF 20 uA: swing 1.089 V, target 0.4 V +/- 10%; nac130_mcml_xor2_1 VDD 1.8 V, IREF 20 uA: swing 1.023 V, target 0.4 V +/- 10%; nac130_mcml_xor3_1 VDD 1.8 V, IREF 20 uA: swing 0.846 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 dc_ff: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.689 V, target 0.4 V +/- 10%; nac130_mcml_mux2_1 VDD 1.8 V, IREF 20 uA: swing 0.686 V, target 0.4 V +/- 10%; nac130_mcml_xor2_1 VDD 1.8 V, IREF 20 uA: swing 0.661 V, target 0.4 V +/- 10%; nac130_mcml_xor3_1 VDD 1.8 V, IREF 20 uA: swing 0.586 V, target 0.4 V +/- 10%
