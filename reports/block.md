# nac130 block (issue 7)

Regenerate: `make block` (runs `python -m block.flow --report reports/block.md`).

A 4-bit ALU (`nac130_block`, `src/block/netlist.py`): carry-select adder, XOR/AND/OR, result select by `op`, parity; placed and routed by plain OpenROAD (`block/flow.tcl`) on the library's own site, taps and fill; RFN/RFP met2 tracks joined by abutment in each row and strapped on met3 at the row ends.

Result: **pass**; wall time **45.3 s** with Python imports (OpenROAD 2 threads, at most 2 jobs, 2 CPUs available (x86_64)); steps: netlist 0.0 s, library_gds 0.0 s, openroad 18.5 s, merge_gds 0.6 s, signoff 16.0 s.

- Die 81.18 x 81.18 um = 6590 um^2; core 68.54 x 65.28 um; cell area 2170.0 um^2, utilisation 48% (OpenROAD `report_design_area`).
- Detailed routing violations: 0.
- Magic drc(full): clean; KLayout sky130A_mr.drc (feol, beol, offgrid): clean.
- LVS (Magic extraction vs write_verilog -include_pwr_gnd over cells/schematics, netgen): Circuits match uniquely.

| corner | worst setup slack (ns) | worst hold slack (ns) | critical path |
|---|---|---|---|
| tt | 0.537 | 0.528 | b[0] -> par, 4.463 ns through 9 cells |
| ss | 0.564 | 0.574 | b[0] -> par, 4.436 ns through 9 cells |

OpenSTA with `lib/nac130_<corner>.lib` and the SPEF of OpenRCX (kit rules `rules.openrcx.sky130A.nom.calibre`); inputs and outputs against a 5 ns clock (virtual when the block has no registers), 0.1 ns input slew, 5 fF output load.

| row cell | instances |
|---|---|
| nac130_tap_1 | 68 |
| nac130_fill_1 | 42 |
| nac130_fill_2 | 593 |
| nac130_inv_1 | 12 |
| nac130_buf_1 | 5 |
| nac130_tiehi_1 | 1 |
| nac130_tielo_1 | 1 |
| nac130_mcml_buf_1 | 2 |
| nac130_mcml_mux2_1 | 29 |
| nac130_mcml_xor2_1 | 13 |

Functions built from other cells because the library has no cell for them yet: CMOS-to-MCML converter: the pin and a CMOS inverter; MCML-to-CMOS converter: the true (or complement) rail straight into buf_1 (inv_1); full adder: XOR2/XOR3 sum and a MUX2 carry (p ? c : a); XOR3: two XOR2; MUX4: three MUX2; AND2 (NAND2 cell): MUX2 with a constant 0; OR2 (NOR2 cell): MUX2 with a constant 1; latch: op not latched; flip-flop: outputs not registered; RFN/RFP bias cells: RFN and RFP are block pins.
