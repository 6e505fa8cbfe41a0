# nac130 sign-off

Regenerate: `make signoff` (runs `python -m signoff.flow --report reports/signoff.md`).

Run: 1 layouts, 2 parallel jobs on 8 CPUs (x86_64), wall time **4.5 s**.

Each cell is checked placed between two `nac130_tap_1` cells; `nac130__array` is three rows of every row cell (normal, mirrored sharing VPWR, normal sharing VGND; forward, reversed and rotated order) with tap cells in aligned columns <= 28.0 um apart. Magic: `drc(full)`; KLayout: `sky130A_mr.drc` with feol, beol and offgrid. LVS: Magic extraction vs hand-written `cells/schematics/` in netgen (device-less cells: no devices and the same ports). Simulation: Magic parasitic extraction (`ext2spice cthresh 0`), the kit's combined models, every input combination in Gray-code order plus each input switched alone both ways, fan-out of one copy of the cell (or 2 fF), compared with the Verilog model run through iverilog.

Bias: **ideal sources** RFN = 0.9 V, RFP = 0.18 V at every corner (the RFN/RFP bias cells do not exist yet). VDD 1.8 V, 25.0 C at tt and ss. MCML input swing 0.4 V; limits: swing >= 0.3 V, |tp(OUT) - tp(OUTB)| / mean <= 10% on each single-input arc.

| layout | drc_magic | drc_klayout | lvs | sim_tt | sim_ss |
|---|---|---|---|---|---|
| nac130__array | pass 1.1s | pass 3.3s | - | - | - |

## Failures

none

## Not drawn (no placement routes; hand-written note, not flow output)

- nac130_mcml_fa_1 (full adder, `FA_ARGS` in src/nac130/cells/mcml.py; schematic
  cells/schematics/nac130_mcml_fa_1.spice): `mcml_cell` raises "nets A, A_N, B, B_N,
  CI, CI_N, CO, CO_N, S, S_N do not fit the tracks" for the random search (3000
  orders; with and without `m2_trunks`, with `low_outputs`) and for designer orders
  (tree by tree with CI pairs or with tails and A pairs in the middle, inputs
  interleaved across the trees; all 512 mirrorings). Every input
  gates pairs in both trees, so all six input nets want trunks across the cell: more
  than the four upper tracks (met1 2.25, P tracks 2.64/3.04, met2 1.85). Needs more
  horizontal routing (taller cell or met2 tracks between the bias rails) or one pin
  shape per tree.
