# nac130 MCML sequential cells: setup, hold, clock-to-Q

Regenerate: `make seq-report` (runs `python -m signoff.seq_bench --report reports/mcml_seq.md`).

Each cell goes through the whole sign-off (`signoff.flow`: Magic and KLayout DRC between taps and in the abutment array, netgen LVS against `cells/schematics/`, parasitic extraction) and the sequential bench (`signoff.seq_bench`) on the extracted netlist, with a fan-out of one copy of the cell, bias: RFN / RFP at each corner from the DC point of the bias cells' extracted layouts (RFN mirror with IREF = tail current, RFP replica with VREF = VDD - swing target), clock and data differential 0.4 V with 50 ps edges, 25.0 C.

- function: a clocked stimulus (including 40 ns with the clock high and 40 ns low while D keeps switching) compared sample by sample with the Verilog model run through iverilog.
- gain: peak d(Q - Q_N)/d(D - D_N) with the cell transparent; the hold pair is the sense pair's twin, so this is the cross-coupled loop gain (limit >= 1.4; > 1 makes the hold bistable).
- clk-to-Q: clock pair crossing to Q - Q_N crossing (latch: opening edge, flip-flop: rising edge).
- setup / hold: around the capturing edge (latch: closing, flip-flop: rising), the smallest offset of a D change that still captures the right value (|Q - Q_N| >= 0.3 V half a period later), found by 3 rounds of a 10-point grid, worse data polarity.

| cell | corner | sign-off | clk-to-Q rise / fall (ps) | setup (ps) | hold (ps) | gain | swing (V) |
|---|---|---|---|---|---|---|---|
| nac130_mcml_latch_1 | tt | pass | 314 / 312 | 182 | -169 | 2.36 | 0.418 |
| nac130_mcml_latch_1 | ss | pass | 329 / 328 | 187 | -174 | 2.38 | 0.423 |

## Failures

none
