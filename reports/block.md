# nac130 block (issue 7)

Regenerate: `make block` (runs `python -m block.flow --report reports/block.md`).

A 4-bit ALU (`nac130_block`, `src/block/netlist.py`): carry-select adder, XOR/AND/OR, result select by `op`, parity; placed and routed by plain OpenROAD (`block/flow.tcl`) on the library's own site, taps and fill; RFN/RFP met2 tracks joined by abutment in each row and strapped on met3 at the row ends.

**FAILED:** OpenROAD failed: [ERROR DPL-0036] Detailed placement failed. (log /work/main/build/block/openroad.log)
