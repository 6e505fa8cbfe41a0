# nac130 MCML sequential cells: setup, hold, clock-to-Q

Regenerate: `make seq-report` (runs `python -m nac130.signoff.seq_bench --report reports/mcml_seq.md`).

Each cell goes through the whole sign-off (`nac130.signoff.flow`: Magic and KLayout DRC between taps and in the abutment array, netgen LVS against `cells/schematics/`, parasitic extraction) and the sequential bench (`nac130.signoff.seq_bench`) on the extracted netlist, with a fan-out of one copy of the cell, bias: RFN / RFP at each corner from the DC point of the bias cells' extracted layouts (RFN mirror with IREF = tail current, RFP replica with VREF = VDD - swing target), clock and data differential 0.4 V with 50 ps edges, 25.0 C.

- function: a clocked stimulus (including 40 ns with the clock high and 40 ns low while D keeps switching) compared sample by sample with the Verilog model run through iverilog.
- gain: peak d(Q - Q_N)/d(D - D_N) with the cell transparent; the hold pair is the sense pair's twin, so this is the cross-coupled loop gain (limit >= 1.4; > 1 makes the hold bistable). A flip-flop: the lower of its master's d(M - M_N)/d(D - D_N) with CLK low and its slave's d(Q - Q_N)/d(M - M_N) with CLK high (M, M_N driven), on a netlist copy with M, M_N as ports.
- clk-to-Q: clock pair crossing to Q - Q_N crossing (latch: opening edge, flip-flop: rising edge).
- setup / hold: around the capturing edge (latch: closing, flip-flop: rising), the smallest offset of a D change that still captures the right value (|Q - Q_N| >= 0.3 V 3.5 ns later), found by 5 rounds of a 4-point grid, worse data polarity.

| cell | corner | sign-off | clk-to-Q rise / fall (ps) | setup (ps) | hold (ps) | gain | swing (V) |
|---|---|---|---|---|---|---|---|
| nac130_mcml_latch_1 | tt | pass | 311 / 309 | 181 | -169 | 2.36 | 0.418 |
| nac130_mcml_latch_1 | ss | pass | 327 / 325 | 187 | -176 | 2.38 | 0.423 |
| nac130_mcml_dff_1 | tt | pass | 295 / 302 | 336 | -251 | 2.36 | 0.421 |
| nac130_mcml_dff_1 | ss | pass | 311 / 318 | 343 | -259 | 2.38 | 0.426 |

## Failures

none
