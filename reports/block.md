# nac130 block (issue 7)

Regenerate: `make block` (runs `python -m block.flow --report reports/block.md`).

A 4-bit ALU (`nac130_block`, `src/block/netlist.py`): carry-select adder, XOR/AND/OR, result select by `op`, parity; placed and routed by plain OpenROAD (`block/flow.tcl`) on the library's own site, taps and fill; RFN/RFP met2 tracks joined by abutment in each row and strapped on met3 at the row ends.

Result: **pass**; wall time **155.4 s** with Python imports (OpenROAD 2 threads, at most 2 jobs, 8 CPUs available (x86_64)); steps: netlist 0.1 s, library_gds 0.1 s, openroad 117.5 s, merge_gds 1.3 s, signoff 28.2 s.

- Die 99.86 x 99.86 um = 9971 um^2; core 87.40 x 85.68 um; cell area 3427.0 um^2, utilisation 46% (OpenROAD `report_design_area`; floorplan target 39%, the first of [40, 39, 41, 38, 42] whose core keeps the met4 supply straps off the end-cap bias columns).
- Detailed routing violations: 0.
- Magic drc(full): clean; KLayout sky130A_mr.drc (feol, beol, offgrid): clean.
- LVS (Magic extraction vs write_verilog -include_pwr_gnd over cells/schematics, netgen): Circuits match uniquely.

| corner | worst setup slack (ns) | worst hold slack (ns) | critical path |
|---|---|---|---|
| tt | 0.806 | -0.102 | a[0] -> u67_mcml_dff, 5.136 ns through 9 cells |
| ss | 0.649 | -0.082 | a[0] -> u67_mcml_dff, 5.310 ns through 9 cells |

OpenSTA with `lib/nac130_<corner>.lib` and the SPEF of OpenRCX (kit rules `rules.openrcx.sky130A.nom.calibre`); inputs and outputs against a 5 ns clock (virtual when the block has no registers), 0.1 ns input slew, 5 fF output load.

| row cell | instances |
|---|---|
| nac130_tap_1 | 111 |
| nac130_fill_1 | 30 |
| nac130_fill_2 | 1067 |
| nac130_inv_1 | 1 |
| nac130_buf_1 | 5 |
| nac130_tiehi_1 | 1 |
| nac130_tielo_1 | 1 |
| nac130_mcml_buf_1 | 3 |
| nac130_mcml_mux2_1 | 9 |
| nac130_mcml_xor2_1 | 5 |
| nac130_mcml_nand2_1 | 4 |
| nac130_mcml_nor2_1 | 4 |
| nac130_mcml_mux4_1 | 4 |
| nac130_mcml_xor3_1 | 7 |
| nac130_mcml_latch_1 | 2 |
| nac130_mcml_dff_1 | 6 |
| nac130_mcml_c2m_1 | 12 |
| nac130_mcml_m2c_1 | 6 |

Functions built from other cells because the library has no cell for them yet: full adder: XOR2/XOR3 sum and a MUX2 carry (p ? c : a); RFN/RFP bias cells: RFN and RFP are block pins.
