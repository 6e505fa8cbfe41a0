# nac130 MCML converters and bias cells (issue 4)

Regenerate: `make mcml-bias` (`python -m signoff.bias_report`). Sign-off of these four cells took 56.0 s.

Each cell: Magic `drc(full)` and the KLayout deck between tap cells and in the full abutment array (`nac130__array`, every row cell incl. these), Magic extraction vs the hand-written `cells/schematics/` in netgen. Converters: extracted transient chain at tt and ss against their Verilog models; bias cells: extracted DC benches at tt, ss and ff (columns sim_tt / sim_ss / dc_ff).

| cell | drc_magic | drc_klayout | lvs | sim_tt | sim_ss | dc_ff |
|---|---|---|---|---|---|---|
| nac130_mcml_c2m_1 | pass | pass | pass | pass | pass | - |
| nac130_mcml_m2c_1 | pass | pass | pass | pass | pass | - |
| nac130_mcml_rfn_1 | pass | pass | pass | **FAIL** (1) | **FAIL** (1) | pass |
| nac130_mcml_rfp_1 | pass | pass | pass | **FAIL** (1) | **FAIL** (1) | **FAIL** (1) |
| nac130__array | pass | pass | - | - | - | - |

Registry: nac130_mcml_c2m_1 in ALL (shipped), nac130_mcml_m2c_1 in ALL (shipped), nac130_mcml_rfn_1 in DRAFTS, nac130_mcml_rfp_1 in DRAFTS.

## Converter delays (extracted)

Chain `nac130_inv_1 -> c2m -> nac130_mcml_buf_1 -> m2c -> nac130_inv_1 -> 2 fF`, every cell parasitic-extracted, bias from the bias cells' DC point, VDD 1.8 V. c2m: input 50 % to output-pair crossing; m2c: input-pair crossing to output 50 %. Rise/fall name the output edge.

| cell | corner | tp rise (ps) | tp fall (ps) | min c2m swing (V) |
|---|---|---|---|---|
| nac130_mcml_c2m_1 | tt | 165 | 140 | 0.407 |
| nac130_mcml_c2m_1 | ss | 175 | 144 | 0.407 |
| nac130_mcml_m2c_1 | tt | 939 | 407 | - |
| nac130_mcml_m2c_1 | ss | 821 | 545 | - |

## RFN mirror: tail current of nac130_mcml_buf_1 / IREF

IREF into `nac130_mcml_rfn_1`, RFP from `nac130_mcml_rfp_1` (VREF = VDD - 0.4 V) as in a row; buffer in both input states (worst shown). Limit: within 10% (thesis current matching ratio) at tt, ss, ff, VDD 1.62-1.98 V (stated: nominal +/- 10 %), IREF 5, 10, 20 uA.

| corner | VDD (V) | 5 uA | 10 uA | 20 uA |
|---|---|---|---|---|
| tt | 1.62 | 0.987 | 0.972 | 0.866 **x** |
| tt | 1.8 | 1.004 | 0.990 | 0.962 |
| tt | 1.98 | 1.020 | 1.005 | 0.986 |
| ss | 1.62 | 0.974 | 0.956 | 0.768 **x** |
| ss | 1.8 | 0.993 | 0.977 | 0.930 |
| ss | 1.98 | 1.010 | 0.994 | 0.972 |
| ff | 1.62 | 0.998 | 0.984 | 0.920 |
| ff | 1.8 | 1.013 | 1.000 | 0.980 |
| ff | 1.98 | 1.027 | 1.013 | 0.997 |

## RFP replica bias: output swing (V) of gates biased by it

Target 0.4 V, band +/- 10% (0.36-0.44 V), judged on nac130_mcml_buf_1 (the replica's model), both input states (worst shown); VDD 1.8 V, VREF pin = VDD - 0.4 V, RFN from the RFN cell. MUX2 / XOR2 on the same bias are reported, not judged.

| corner | IREF (uA) | RFP (V) | buf_1 | mux2_1 | xor2_1 |
|---|---|---|---|---|---|
| tt | 5 | 0.425 | 0.400 | 0.396 | 0.395 |
| tt | 10 | 0.192 | 0.406 | 0.404 | 0.402 |
| tt | 20 | 0.000 | 0.958 **x** | 0.973 | 0.881 |
| ss | 5 | 0.398 | 0.400 | 0.402 | 0.401 |
| ss | 10 | 0.155 | 0.407 | 0.408 | 0.405 |
| ss | 20 | 0.000 | 1.104 **x** | 1.089 | 1.023 |
| ff | 5 | 0.451 | 0.400 | 0.393 | 0.392 |
| ff | 10 | 0.229 | 0.406 | 0.403 | 0.401 |
| ff | 20 | 0.000 | 0.689 **x** | 0.686 | 0.661 |

## Where the gates' loads run out (nominal VDD, buffer with A high)

RFP cannot go below 0 V (single supply, thesis 5.3). Once it reaches 0 V the library's 0.79/1.0 um load pfets cannot drop the target swing at the tail current, the swing grows and the buffer's tail loses headroom.

| IREF (uA) | tt: RFP / swing / tail ratio | ss: RFP / swing / tail ratio | ff: RFP / swing / tail ratio |
|---|---|---|---|
| 5 | 0.425 / 0.400 / 1.004 | 0.398 / 0.400 / 0.993 | 0.451 / 0.400 / 1.013 |
| 8 | 0.283 / 0.401 / 0.995 | 0.250 / 0.401 / 0.983 | 0.315 / 0.402 / 1.004 |
| 10 | 0.192 / 0.406 / 0.990 | 0.155 / 0.407 / 0.977 | 0.229 / 0.406 / 1.000 |
| 12 | 0.107 / 0.417 / 0.985 | 0.066 / 0.417 / 0.972 | 0.148 / 0.417 / 0.996 |
| 14 | 0.032 / 0.434 / 0.981 | 0.000 / 0.448 / 0.966 | 0.076 / 0.435 / 0.992 |
| 16 | 0.000 / 0.498 / 0.977 | 0.000 / 0.568 / 0.960 | 0.015 / 0.461 / 0.988 |
| 18 | 0.000 / 0.631 / 0.972 | 0.000 / 0.830 / 0.952 | 0.000 / 0.542 / 0.984 |
| 20 | 0.000 / 0.958 / 0.962 | 0.000 / 1.104 / 0.930 | 0.000 / 0.689 / 0.980 |

## RFP loop stability (transient, extracted)

Power-up, then VREF stepped +20 mV at 3 us; 10 uA, one buffer plus C on RFP. RFP peak-to-peak (mV) over 2.5-3 us / 5.5-6 us: ~0 = settled, else it oscillates. The two-stage loop has RFP as its dominant pole, so it needs the row's load on RFP: each gate's two 0.79/1.0 um load gates add ~15 fF. Not a sign-off stage; stated condition: at least 100 fF on the RFP track besides the cell.

| corner | 20 fF | 40 fF | 100 fF | 1000 fF |
|---|---|---|---|---|
| tt | 94.3 / 61.8 | 48.5 / 19.2 | 0.0 / 0.0 | 0.0 / 0.0 |
| ss | 118.3 / 94.0 | 76.4 / 54.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| ff | 50.6 / 6.8 | 11.9 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |

## Failures

- nac130_mcml_rfn_1 sim_tt: VDD 1.62 V, IREF 20 uA: tail 0.866 x IREF (limit 10%)
- nac130_mcml_rfn_1 sim_ss: VDD 1.62 V, IREF 20 uA: tail 0.768 x IREF (limit 10%)
- nac130_mcml_rfp_1 sim_tt: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.958 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 sim_ss: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 1.104 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 dc_ff: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.689 V, target 0.4 V +/- 10%
