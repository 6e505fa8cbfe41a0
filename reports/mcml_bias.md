# nac130 MCML converters and bias cells (issue 4)

Regenerate: `make mcml-bias` (`python -m nac130.signoff.bias_report`). Sign-off of these four cells took 49.2 s.

Each cell: Magic `drc(full)` and the KLayout deck between tap cells and in the full abutment array (`nac130__array`, every row cell incl. these), Magic extraction vs the hand-written `cells/schematics/` in netgen. Converters: extracted transient chain at tt and ss against their Verilog models; bias cells: extracted DC benches at tt, ss and ff (columns sim_tt / sim_ss / dc_ff).

| cell | drc_magic | drc_klayout | lvs | sim_tt | sim_ss | dc_ff |
|---|---|---|---|---|---|---|
| nac130_mcml_c2m_1 | pass | pass | pass | pass | pass | - |
| nac130_mcml_m2c_1 | pass | pass | pass | pass | pass | - |
| nac130_mcml_rfn_1 | pass | pass | pass | **FAIL** (1) | **FAIL** (1) | pass |
| nac130_mcml_rfp_1 | pass | pass | pass | **FAIL** (4) | **FAIL** (4) | **FAIL** (4) |
| nac130__array | pass | pass | - | - | - | - |

Registry: nac130_mcml_c2m_1 in ALL (shipped), nac130_mcml_m2c_1 in ALL (shipped), nac130_mcml_rfn_1 in DRAFTS, nac130_mcml_rfp_1 in DRAFTS.

## Converter delays (extracted)

Chain `nac130_inv_1 -> c2m -> nac130_mcml_buf_1 -> m2c -> nac130_inv_1 -> 2 fF`, every cell parasitic-extracted, bias from the bias cells' DC point, VDD 1.8 V. c2m: input 50 % to output-pair crossing; m2c: input-pair crossing to output 50 %. Rise/fall name the output edge.

| cell | corner | tp rise (ps) | tp fall (ps) | min c2m swing (V) |
|---|---|---|---|---|
| nac130_mcml_c2m_1 | tt | 170 | 145 | 0.430 |
| nac130_mcml_c2m_1 | ss | 180 | 149 | 0.433 |
| nac130_mcml_m2c_1 | tt | 896 | 415 | - |
| nac130_mcml_m2c_1 | ss | 799 | 551 | - |

## RFN mirror: tail current of nac130_mcml_buf_1 / IREF

IREF into `nac130_mcml_rfn_1`, RFP from `nac130_mcml_rfp_1` (VREF = VDD - 0.4 V) as in a row; buffer in both input states (worst shown). Limit: within 10% (thesis current matching ratio) at tt, ss, ff, VDD 1.62-1.98 V (stated: nominal +/- 10 %), IREF 5, 10, 20 uA.

| corner | VDD (V) | 5 uA | 10 uA | 20 uA |
|---|---|---|---|---|
| tt | 1.62 | 0.987 | 0.972 | 0.866 **x** |
| tt | 1.8 | 1.004 | 0.990 | 0.962 |
| tt | 1.98 | 1.019 | 1.005 | 0.986 |
| ss | 1.62 | 0.974 | 0.956 | 0.768 **x** |
| ss | 1.8 | 0.993 | 0.977 | 0.930 |
| ss | 1.98 | 1.010 | 0.994 | 0.972 |
| ff | 1.62 | 0.997 | 0.984 | 0.920 |
| ff | 1.8 | 1.013 | 1.000 | 0.980 |
| ff | 1.98 | 1.027 | 1.013 | 0.996 |

## RFP replica bias: output swing (V) of gates biased by it

Target 0.4 V, band +/- 10% (0.36-0.44 V), judged on every gate shown, both input states (worst shown); the replica models the three-level XOR3 path, so shallower gates swing a little more (thesis 5.3e); VDD 1.8 V, VREF pin = VDD - 0.4 V, RFN from the RFN cell.

| corner | IREF (uA) | RFP (V) | buf_1 | mux2_1 | xor2_1 | xor3_1 |
|---|---|---|---|---|---|---|
| tt | 5 | 0.427 | 0.426 | 0.421 | 0.419 | 0.405 |
| tt | 10 | 0.205 | 0.429 | 0.427 | 0.425 | 0.412 |
| tt | 20 | 0.000 | 0.958 **x** | 0.973 **x** | 0.881 **x** | 0.676 **x** |
| ss | 5 | 0.400 | 0.420 | 0.423 | 0.421 | 0.406 |
| ss | 10 | 0.170 | 0.432 | 0.433 | 0.430 | 0.414 |
| ss | 20 | 0.000 | 1.104 **x** | 1.089 **x** | 1.023 **x** | 0.846 **x** |
| ff | 5 | 0.454 | 0.430 | 0.420 | 0.419 | 0.405 |
| ff | 10 | 0.239 | 0.426 | 0.423 | 0.421 | 0.410 |
| ff | 20 | 0.000 | 0.689 **x** | 0.686 **x** | 0.661 **x** | 0.586 **x** |

## Where the gates' loads run out (nominal VDD, buffer with A high)

RFP cannot go below 0 V (single supply, thesis 5.3). Once it reaches 0 V the library's 0.79/1.0 um load pfets cannot drop the target swing at the tail current, the swing grows and the buffer's tail loses headroom.

| IREF (uA) | tt: RFP / swing / tail ratio | ss: RFP / swing / tail ratio | ff: RFP / swing / tail ratio |
|---|---|---|---|
| 5 | 0.427 / 0.426 / 1.004 | 0.400 / 0.420 / 0.993 | 0.454 / 0.430 / 1.013 |
| 8 | 0.290 / 0.422 / 0.995 | 0.258 / 0.422 / 0.983 | 0.322 / 0.421 / 1.004 |
| 10 | 0.205 / 0.429 / 0.990 | 0.170 / 0.432 / 0.977 | 0.239 / 0.426 / 1.000 |
| 12 | 0.128 / 0.446 / 0.985 | 0.091 / 0.450 / 0.972 | 0.164 / 0.441 / 0.996 |
| 14 | 0.060 / 0.470 / 0.981 | 0.023 / 0.476 / 0.966 | 0.098 / 0.465 / 0.992 |
| 16 | 0.007 / 0.508 / 0.977 | 0.000 / 0.568 / 0.960 | 0.043 / 0.497 / 0.988 |
| 18 | 0.000 / 0.631 / 0.972 | 0.000 / 0.830 / 0.952 | 0.003 / 0.547 / 0.984 |
| 20 | 0.000 / 0.958 / 0.962 | 0.000 / 1.104 / 0.930 | 0.000 / 0.689 / 0.980 |

## RFP loop stability (transient, extracted)

Power-up, then VREF stepped +20 mV at 3 us; 10 uA, one buffer plus C on RFP. RFP peak-to-peak (mV) over 2.5-3 us / 5.5-6 us: ~0 = settled, else it oscillates. The two-stage loop has RFP as its dominant pole, so it needs the row's load on RFP: each gate's two 0.79/1.0 um load gates add ~15 fF. Not a sign-off stage; stated condition: at least 100 fF on the RFP track besides the cell.

| corner | 20 fF | 40 fF | 100 fF | 1000 fF |
|---|---|---|---|---|
| tt | 75.6 / 50.7 | 41.5 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| ss | 110.1 / 94.0 | 72.1 / 49.3 | 0.0 / 0.0 | 0.0 / 0.0 |
| ff | 43.9 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |

## Failures

- nac130_mcml_rfn_1 sim_tt: VDD 1.62 V, IREF 20 uA: tail 0.866 x IREF (limit 10%)
- nac130_mcml_rfn_1 sim_ss: VDD 1.62 V, IREF 20 uA: tail 0.768 x IREF (limit 10%)
- nac130_mcml_rfp_1 sim_tt: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.958 V, target 0.4 V +/- 10%; nac130_mcml_mux2_1 VDD 1.8 V, IREF 20 uA: swing 0.973 V, target 0.4 V +/- 10%; nac130_mcml_xor2_1 VDD 1.8 V, IREF 20 uA: swing 0.881 V, target 0.4 V +/- 10%; nac130_mcml_xor3_1 VDD 1.8 V, IREF 20 uA: swing 0.676 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 sim_ss: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 1.104 V, target 0.4 V +/- 10%; nac130_mcml_mux2_1 VDD 1.8 V, IREF 20 uA: swing 1.089 V, target 0.4 V +/- 10%; nac130_mcml_xor2_1 VDD 1.8 V, IREF 20 uA: swing 1.023 V, target 0.4 V +/- 10%; nac130_mcml_xor3_1 VDD 1.8 V, IREF 20 uA: swing 0.846 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 dc_ff: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.689 V, target 0.4 V +/- 10%; nac130_mcml_mux2_1 VDD 1.8 V, IREF 20 uA: swing 0.686 V, target 0.4 V +/- 10%; nac130_mcml_xor2_1 VDD 1.8 V, IREF 20 uA: swing 0.661 V, target 0.4 V +/- 10%; nac130_mcml_xor3_1 VDD 1.8 V, IREF 20 uA: swing 0.586 V, target 0.4 V +/- 10%
