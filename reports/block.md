# nac130 block (issue 7)

Regenerate: `make block` (runs `python -m block.flow --report reports/block.md`).

A 4-bit ALU (`nac130_block`, `src/block/netlist.py`): carry-select adder, XOR/AND/OR, result select by `op`, parity; placed and routed by plain OpenROAD (`block/flow.tcl`) on the library's own site, taps and fill; RFN/RFP met2 tracks joined by abutment in each row and strapped on met3 at the row ends.

Result: **FAIL**; wall time **50.5 s** with Python imports (OpenROAD 2 threads, at most 2 jobs, 8 CPUs available (x86_64)); steps: netlist 0.0 s, library_gds 0.0 s, openroad 28.6 s, merge_gds 0.6 s, signoff 17.0 s.

- Die 87.62 x 87.62 um = 7678 um^2; core 74.98 x 73.44 um; cell area 2611.0 um^2, utilisation 47% (OpenROAD `report_design_area`).
- Detailed routing violations: 0.
- Magic drc(full): clean; KLayout sky130A_mr.drc (feol, beol, offgrid): clean.
- LVS (Magic extraction vs write_verilog -include_pwr_gnd over cells/schematics, netgen): Final result: Top level cell failed pin matching..

| corner | worst setup slack (ns) | worst hold slack (ns) | critical path |
|---|---|---|---|
| tt | -0.357 | 1.547 | a[0] -> par, 5.357 ns through 10 cells |
| ss | -0.428 | 1.768 | a[0] -> par, 5.428 ns through 10 cells |

OpenSTA with `lib/nac130_<corner>.lib` and the SPEF of OpenRCX (kit rules `rules.openrcx.sky130A.nom.calibre`); inputs and outputs against a 5 ns clock (virtual when the block has no registers), 0.1 ns input slew, 5 fF output load.

| row cell | instances |
|---|---|
| nac130_tap_1 | 86 |
| nac130_fill_1 | 61 |
| nac130_fill_2 | 741 |
| nac130_inv_1 | 1 |
| nac130_buf_1 | 5 |
| nac130_tiehi_1 | 1 |
| nac130_tielo_1 | 1 |
| nac130_mcml_buf_1 | 2 |
| nac130_mcml_mux2_1 | 9 |
| nac130_mcml_xor2_1 | 13 |
| nac130_mcml_nand2_1 | 4 |
| nac130_mcml_nor2_1 | 4 |
| nac130_mcml_mux4_1 | 4 |
| nac130_mcml_c2m_1 | 11 |
| nac130_mcml_m2c_1 | 6 |

Functions built from other cells because the library has no cell for them yet: full adder: XOR2/XOR3 sum and a MUX2 carry (p ? c : a); XOR3: two XOR2; latch: op not latched; flip-flop: outputs not registered; RFN/RFP bias cells: RFN and RFP are block pins.
