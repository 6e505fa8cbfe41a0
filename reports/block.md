# nac130 block (issue 7)

Regenerate: `make block` (runs `python -m nac130.block.flow --report reports/block.md`).

A 4-bit ALU (`nac130_block`, `src/nac130/block/netlist.py`): carry-select adder, XOR/AND/OR, result select by `op`, parity; placed and routed by plain OpenROAD (`src/nac130/block/flow.tcl`) on the library's own site, taps and fill; RFN/RFP met2 tracks joined by abutment in each row and strapped on met3 at the row ends.

Result: **pass**; wall time **253.4 s** with Python imports (OpenROAD 2 threads, at most 2 jobs, 2 CPUs available (x86_64)); steps: netlist 0.0 s, library_gds 0.1 s, openroad 225.0 s, merge_gds 0.7 s, signoff 21.4 s.

- Die 99.56 x 99.56 um = 9912 um^2; core 86.94 x 81.60 um; cell area 3465.0 um^2, utilisation 49% (OpenROAD `report_design_area`; floorplan target 40%, the first of [40, 39, 41, 38, 42] whose core keeps the met4 supply straps off the end-cap bias columns).
- Detailed routing violations: 0.
- Magic drc(full): clean; KLayout sky130A_mr.drc (feol, beol, offgrid): clean.
- LVS (Magic extraction vs write_verilog -include_pwr_gnd over cells/schematics, netgen): Circuits match uniquely.

| corner | worst setup slack (ns) | worst hold slack (ns) | critical path | longest path into a flip-flop |
|---|---|---|---|---|
| tt | 0.989 | 0.322 | op[1] -> u15_mcml_latch, 0.178 ns through 2 cells | u12_mcml_latch -> u61_mcml_dff, 4.864 ns through 6 cells |
| ss | 0.889 | 0.351 | u12_mcml_latch -> u61_mcml_dff, 5.042 ns through 6 cells | u12_mcml_latch -> u61_mcml_dff, 5.042 ns through 6 cells |

OpenSTA with `lib/nac130_<corner>.lib` and the SPEF of OpenRCX (kit rules `rules.openrcx.sky130A.nom.calibre`); inputs and outputs against a 5 ns clock (virtual when the block has no registers), 0.1 ns input slew, 5 fF output load.

| row cell | instances |
|---|---|
| nac130_tap_1 | 106 |
| nac130_fill_1 | 52 |
| nac130_fill_2 | 941 |
| nac130_inv_1 | 1 |
| nac130_buf_1 | 5 |
| nac130_tiehi_1 | 1 |
| nac130_tielo_1 | 1 |
| nac130_mcml_buf_1 | 3 |
| nac130_mcml_mux2_1 | 3 |
| nac130_mcml_xor2_1 | 5 |
| nac130_mcml_nand2_1 | 4 |
| nac130_mcml_nor2_1 | 4 |
| nac130_mcml_mux4_1 | 4 |
| nac130_mcml_xor3_1 | 1 |
| nac130_mcml_fa_1 | 6 |
| nac130_mcml_latch_1 | 2 |
| nac130_mcml_dff_1 | 6 |
| nac130_mcml_c2m_1 | 12 |
| nac130_mcml_m2c_1 | 6 |

Functions built from other cells because the library has no cell for them yet: RFN/RFP bias cells: RFN and RFP are block pins.
