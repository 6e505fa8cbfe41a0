# nac130 MCML cells: measured figures

Regenerate: `make mcml-report` (runs `python -m signoff.mcml_report --jobs 2 --out reports/mcml_cells.md`).

Run: 7 cells x 2 corners, 2 parallel jobs on 8 CPUs, wall time **70 s**.  Every MCML cell of the registry (`cells.ALL` and `cells.DRAFTS`; drafts are marked).

Each figure is measured on the Magic parasitic extraction (`ext2spice cthresh 0`) with the kit's combined models, in the sign-off bench (`signoff.flow.sim_stage`): one ngspice run per cell and corner, fan-out of one copy of the cell (or 2 fF per output).  Bias: **ideal sources** RFN = 0.9 V, RFP = 0.18 V, held at every corner (no re-bias at ss); VDD 1.8 V, 25.0 C.  Inputs swing 0.4 V below VDD with 50 ps edges.  Since the bias is held, the tail current and so the output swing fall at ss (see Idd); tracking them per corner is the job of the bias cells (issue 4), not of these limits.

## Limits (tech/nac130_template.toml [mcml]; none loosened)

| figure | definition | limit |
|---|---|---|
| swing | settled \|OUT - OUTB\|, worst over every input state | >= 0.3 V (target 0.4 V) |
| gain (thesis 3.3.1) | DC \|d(OUT-OUTB)/d(IN-INB)\| at the switching point (OUT-OUTB = 0); each input pair swept -swing..+swing about its mid level, the other inputs at every state in which it moves an output; worst over inputs, states, outputs | >= 1.4 |
| VSR (3.3.3) | swing / applied input swing (0.4 V) | >= 0.98 |
| tp | input pair crossing to the output's own 50 % level, per single-ended output, on the first rise and fall of each input switched alone | - |
| trf | 10-90 % time of the same output edge, between its settled levels | - |
| SSR (3.3.4) | trf / tp, same output and arc, worst | <= 5.0 |
| skew | \|tp(OUT) - tp(OUTB)\| / mean, same arc and edge, worst | <= 10% |
| Idd | DUT current from VDD, DC operating point of every input state (min-max) | none; tail design 10 uA per tree |

## Summary

tp / trf columns: worst (largest) over arcs, ps, for the true outputs (OUT) and the complements (OUTB), rising / falling.

| cell | area um^2 | corner | swing V | VSR | gain | tp OUT r/f | tp OUTB r/f | trf OUT r/f | trf OUTB r/f | SSR | skew | Idd uA | function | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nac130_mcml_buf_1 | 18.77 | tt | 0.392 PASS | 0.981 PASS | 1.97 PASS | 97 / 141 | 97 / 141 | 321 / 528 | 321 / 528 | 3.75 PASS | 0.0% PASS | 9.97-9.97 | PASS | PASS |
| nac130_mcml_buf_1 | 18.77 | ss | 0.319 PASS | 0.796 **FAIL** | 1.72 PASS | 109 / 140 | 109 / 140 | 353 / 520 | 353 / 520 | 3.71 PASS | 0.0% PASS | 8.03-8.03 | PASS | **FAIL** |
| nac130_mcml_mux2_1 | 41.29 | tt | 0.388 PASS | 0.971 **FAIL** | 2.13 PASS | 236 / 356 | 233 / 350 | 615 / 978 | 598 / 963 | 3.80 PASS | 3.6% PASS | 9.94-9.94 | PASS | **FAIL** |
| nac130_mcml_mux2_1 | 41.29 | ss | 0.317 PASS | 0.793 **FAIL** | 1.88 PASS | 266 / 381 | 263 / 376 | 687 / 953 | 669 / 938 | 3.66 PASS | 3.2% PASS | 8.04-8.04 | PASS | **FAIL** |
| nac130_mcml_xor2_1 | 41.29 | tt | 0.388 PASS | 0.971 **FAIL** | 2.09 PASS | 248 / 358 | 242 / 346 | 624 / 987 | 621 / 983 | 3.78 PASS | 4.3% PASS | 9.94-9.94 | PASS | **FAIL** |
| nac130_mcml_xor2_1 | 41.29 | ss | 0.317 PASS | 0.793 **FAIL** | 1.84 PASS | 280 / 382 | 273 / 371 | 698 / 961 | 694 / 956 | 3.63 PASS | 5.0% PASS | 8.04-8.04 | PASS | **FAIL** |
| nac130_mcml_nand2_1 (draft) | 48.80 | tt | 0.389 PASS | 0.972 **FAIL** | 2.14 PASS | 251 / 358 | 246 / 340 | 648 / 1088 | 642 / 1009 | 4.00 PASS | 17.4% **FAIL** | 9.94-9.94 | PASS | **FAIL** |
| nac130_mcml_nand2_1 (draft) | 48.80 | ss | 0.318 PASS | 0.794 **FAIL** | 1.88 PASS | 282 / 380 | 276 / 362 | 720 / 1057 | 717 / 981 | 3.86 PASS | 18.7% **FAIL** | 8.04-8.04 | PASS | **FAIL** |
| nac130_mcml_nor2_1 (draft) | 48.80 | tt | 0.388 PASS | 0.971 **FAIL** | 2.14 PASS | 283 / 391 | 251 / 355 | 720 / 1184 | 638 / 1023 | 3.97 PASS | 20.2% **FAIL** | 9.94-9.94 | PASS | **FAIL** |
| nac130_mcml_nor2_1 (draft) | 48.80 | ss | 0.317 PASS | 0.793 **FAIL** | 1.88 PASS | 316 / 413 | 283 / 384 | 799 / 1146 | 714 / 996 | 3.82 PASS | 21.4% **FAIL** | 8.04-8.04 | PASS | **FAIL** |
| nac130_mcml_xor3_1 (draft) | 58.18 | tt | 0.377 PASS | 0.944 **FAIL** | 1.93 PASS | 320 / 441 | 334 / 470 | 737 / 1026 | 744 / 1040 | 4.13 PASS | 11.8% **FAIL** | 9.88-9.88 | PASS | **FAIL** |
| nac130_mcml_xor3_1 (draft) | 58.18 | ss | 0.310 PASS | 0.774 **FAIL** | 1.71 PASS | 367 / 494 | 383 / 525 | 848 / 1014 | 855 / 1030 | 4.00 PASS | 12.8% **FAIL** | 7.99-7.99 | PASS | **FAIL** |
| nac130_mcml_mux4_1 (draft) | 75.07 | tt | 0.375 PASS | 0.938 **FAIL** | 1.99 PASS | 438 / 616 | 466 / 635 | 1112 / 1712 | 1129 / 1712 | 3.75 PASS | 6.4% PASS | 9.88-9.88 | PASS | **FAIL** |
| nac130_mcml_mux4_1 (draft) | 75.07 | ss | 0.308 PASS | 0.770 **FAIL** | 1.77 PASS | 489 / 658 | 523 / 679 | 1242 / 1649 | 1266 / 1672 | 3.65 PASS | 7.2% PASS | 7.99-7.99 | PASS | **FAIL** |

## Failures (every problem the bench reported)

- nac130_mcml_buf_1 ss: swing ratio 0.796 < 0.98
- nac130_mcml_mux2_1 tt: swing ratio 0.971 < 0.98
- nac130_mcml_mux2_1 ss: swing ratio 0.793 < 0.98
- nac130_mcml_xor2_1 tt: swing ratio 0.971 < 0.98
- nac130_mcml_xor2_1 ss: swing ratio 0.793 < 0.98
- nac130_mcml_nand2_1 (draft) tt: tp_a_z_fall 290.5 ps vs tp_a_z_n_fall 244.0 ps: skew 17.4% > 10%; swing ratio 0.972 < 0.98
- nac130_mcml_nand2_1 (draft) ss: tp_a_z_fall 293.6 ps vs tp_a_z_n_fall 243.5 ps: skew 18.7% > 10%; swing ratio 0.794 < 0.98
- nac130_mcml_nor2_1 (draft) tt: tp_a_z_rise 228.9 ps vs tp_a_z_n_rise 187.3 ps: skew 20.0% > 10%; tp_a_z_fall 310.7 ps vs tp_a_z_n_fall 253.8 ps: skew 20.2% > 10%; tp_b_z_rise 283.1 ps vs tp_b_z_n_rise 251.4 ps: skew 11.9% > 10%; swing ratio 0.971 < 0.98
- nac130_mcml_nor2_1 (draft) ss: tp_a_z_rise 250.2 ps vs tp_a_z_n_rise 205.5 ps: skew 19.6% > 10%; tp_a_z_fall 314.7 ps vs tp_a_z_n_fall 253.7 ps: skew 21.4% > 10%; tp_b_z_rise 316.2 ps vs tp_b_z_n_rise 283.0 ps: skew 11.1% > 10%; swing ratio 0.793 < 0.98
- nac130_mcml_xor3_1 (draft) tt: tp_c_z_rise 164.0 ps vs tp_c_z_n_rise 184.5 ps: skew 11.8% > 10%; swing ratio 0.944 < 0.98
- nac130_mcml_xor3_1 (draft) ss: tp_c_z_rise 179.3 ps vs tp_c_z_n_rise 203.8 ps: skew 12.8% > 10%; swing ratio 0.774 < 0.98
- nac130_mcml_mux4_1 (draft) tt: swing ratio 0.938 < 0.98
- nac130_mcml_mux4_1 (draft) ss: swing ratio 0.770 < 0.98

## Per arc

### nac130_mcml_buf_1 at tt

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 141 | 528 | 3.75 | 0.0% |
| a_z_n_fall | 141 | 528 | 3.75 | 0.0% |
| a_z_n_rise | 97 | 321 | 3.32 | 0.0% |
| a_z_rise | 97 | 321 | 3.32 | 0.0% |

### nac130_mcml_buf_1 at ss

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 140 | 520 | 3.71 | 0.0% |
| a_z_n_fall | 140 | 520 | 3.71 | 0.0% |
| a_z_n_rise | 109 | 353 | 3.23 | 0.0% |
| a_z_rise | 109 | 353 | 3.23 | 0.0% |

### nac130_mcml_mux2_1 at tt

gain worst at input_output a0_z; SSR worst at a0_z_fall; skew worst at a1_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 249 | 946 | 3.80 | 2.8% |
| a0_z_n_fall | 242 | 917 | 3.79 | 2.8% |
| a0_z_n_rise | 176 | 540 | 3.07 | 0.1% |
| a0_z_rise | 176 | 540 | 3.06 | 0.1% |
| a1_z_fall | 252 | 945 | 3.75 | 3.6% |
| a1_z_n_fall | 243 | 913 | 3.76 | 3.6% |
| a1_z_n_rise | 177 | 542 | 3.07 | 0.1% |
| a1_z_rise | 177 | 545 | 3.08 | 0.1% |
| s_z_fall | 356 | 978 | 2.75 | 1.6% |
| s_z_n_fall | 350 | 963 | 2.75 | 1.6% |
| s_z_n_rise | 233 | 598 | 2.56 | 1.2% |
| s_z_rise | 236 | 615 | 2.60 | 1.2% |

### nac130_mcml_mux2_1 at ss

gain worst at input_output a0_z; SSR worst at a0_z_fall; skew worst at a1_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 249 | 909 | 3.66 | 2.5% |
| a0_z_n_fall | 243 | 882 | 3.63 | 2.5% |
| a0_z_n_rise | 194 | 591 | 3.05 | 0.1% |
| a0_z_rise | 194 | 591 | 3.04 | 0.1% |
| a1_z_fall | 251 | 912 | 3.63 | 3.2% |
| a1_z_n_fall | 244 | 880 | 3.61 | 3.2% |
| a1_z_n_rise | 195 | 594 | 3.05 | 0.1% |
| a1_z_rise | 195 | 595 | 3.06 | 0.1% |
| s_z_fall | 381 | 953 | 2.50 | 1.2% |
| s_z_n_fall | 376 | 938 | 2.50 | 1.2% |
| s_z_n_rise | 263 | 669 | 2.54 | 1.0% |
| s_z_rise | 266 | 687 | 2.58 | 1.0% |

### nac130_mcml_xor2_1 at tt

gain worst at input_output a_z; SSR worst at a_z_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 246 | 931 | 3.78 | 3.4% |
| a_z_n_fall | 255 | 945 | 3.71 | 3.4% |
| a_z_n_rise | 159 | 544 | 3.42 | 4.3% |
| a_z_rise | 166 | 547 | 3.29 | 4.3% |
| b_z_fall | 358 | 987 | 2.76 | 3.3% |
| b_z_n_fall | 346 | 983 | 2.84 | 3.3% |
| b_z_n_rise | 242 | 621 | 2.56 | 2.4% |
| b_z_rise | 248 | 624 | 2.51 | 2.4% |

### nac130_mcml_xor2_1 at ss

gain worst at input_output a_z; SSR worst at a_z_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 247 | 897 | 3.63 | 4.0% |
| a_z_n_fall | 257 | 910 | 3.55 | 4.0% |
| a_z_n_rise | 172 | 596 | 3.45 | 5.0% |
| a_z_rise | 181 | 599 | 3.30 | 5.0% |
| b_z_fall | 382 | 961 | 2.52 | 2.8% |
| b_z_n_fall | 371 | 956 | 2.58 | 2.8% |
| b_z_n_rise | 273 | 694 | 2.54 | 2.6% |
| b_z_rise | 280 | 698 | 2.49 | 2.6% |

### nac130_mcml_nand2_1 (draft) at tt

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 290 | 1079 | 3.71 | 17.4% |
| a_z_n_fall | 244 | 976 | 4.00 | 17.4% |
| a_z_n_rise | 190 | 577 | 3.04 | 5.9% |
| a_z_rise | 201 | 609 | 3.03 | 5.9% |
| b_z_fall | 358 | 1088 | 3.04 | 5.1% |
| b_z_n_fall | 340 | 1009 | 2.97 | 5.1% |
| b_z_n_rise | 246 | 642 | 2.61 | 2.2% |
| b_z_rise | 251 | 648 | 2.58 | 2.2% |

### nac130_mcml_nand2_1 (draft) at ss

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 294 | 1041 | 3.54 | 18.7% |
| a_z_n_fall | 244 | 939 | 3.86 | 18.7% |
| a_z_n_rise | 208 | 632 | 3.03 | 5.3% |
| a_z_rise | 220 | 667 | 3.03 | 5.3% |
| b_z_fall | 380 | 1057 | 2.78 | 4.8% |
| b_z_n_fall | 362 | 981 | 2.71 | 4.8% |
| b_z_n_rise | 276 | 717 | 2.60 | 2.0% |
| b_z_rise | 282 | 720 | 2.56 | 2.0% |

### nac130_mcml_nor2_1 (draft) at tt

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 311 | 1152 | 3.71 | 20.2% |
| a_z_n_fall | 254 | 1007 | 3.97 | 20.2% |
| a_z_n_rise | 187 | 577 | 3.08 | 20.0% |
| a_z_rise | 229 | 663 | 2.90 | 20.0% |
| b_z_fall | 391 | 1184 | 3.03 | 9.5% |
| b_z_n_fall | 355 | 1023 | 2.88 | 9.5% |
| b_z_n_rise | 251 | 638 | 2.54 | 11.9% |
| b_z_rise | 283 | 720 | 2.54 | 11.9% |

### nac130_mcml_nor2_1 (draft) at ss

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 315 | 1106 | 3.52 | 21.4% |
| a_z_n_fall | 254 | 968 | 3.82 | 21.4% |
| a_z_n_rise | 206 | 633 | 3.08 | 19.6% |
| a_z_rise | 250 | 724 | 2.89 | 19.6% |
| b_z_fall | 413 | 1146 | 2.78 | 7.3% |
| b_z_n_fall | 384 | 996 | 2.60 | 7.3% |
| b_z_n_rise | 283 | 714 | 2.52 | 11.1% |
| b_z_rise | 316 | 799 | 2.53 | 11.1% |

### nac130_mcml_xor3_1 (draft) at tt

gain worst at input_output c_z; SSR worst at c_z_fall; skew worst at c_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 441 | 1026 | 2.32 | 6.3% |
| a_z_n_fall | 470 | 1040 | 2.21 | 6.3% |
| a_z_n_rise | 334 | 744 | 2.23 | 4.2% |
| a_z_rise | 320 | 737 | 2.31 | 4.2% |
| b_z_fall | 364 | 996 | 2.73 | 0.2% |
| b_z_n_fall | 365 | 1001 | 2.74 | 0.2% |
| b_z_n_rise | 232 | 634 | 2.74 | 0.2% |
| b_z_rise | 231 | 644 | 2.79 | 0.2% |
| c_z_fall | 227 | 937 | 4.13 | 7.4% |
| c_z_n_fall | 244 | 919 | 3.76 | 7.4% |
| c_z_n_rise | 185 | 551 | 2.99 | 11.8% |
| c_z_rise | 164 | 543 | 3.31 | 11.8% |

### nac130_mcml_xor3_1 (draft) at ss

gain worst at input_output c_z; SSR worst at c_z_fall; skew worst at c_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 494 | 1014 | 2.05 | 6.1% |
| a_z_n_fall | 525 | 1030 | 1.96 | 6.1% |
| a_z_n_rise | 383 | 855 | 2.23 | 4.5% |
| a_z_rise | 367 | 848 | 2.31 | 4.5% |
| b_z_fall | 398 | 979 | 2.46 | 0.0% |
| b_z_n_fall | 398 | 983 | 2.47 | 0.0% |
| b_z_n_rise | 259 | 709 | 2.73 | 0.3% |
| b_z_rise | 258 | 719 | 2.78 | 0.3% |
| c_z_fall | 227 | 908 | 4.00 | 9.6% |
| c_z_n_fall | 250 | 890 | 3.57 | 9.6% |
| c_z_n_rise | 204 | 603 | 2.96 | 12.8% |
| c_z_rise | 179 | 595 | 3.32 | 12.8% |

### nac130_mcml_mux4_1 (draft) at tt

gain worst at input_output s0_z; SSR worst at a3_z_fall; skew worst at s0_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 451 | 1675 | 3.71 | 1.7% |
| a0_z_n_fall | 444 | 1638 | 3.69 | 1.7% |
| a0_z_n_rise | 318 | 981 | 3.09 | 0.2% |
| a0_z_rise | 317 | 987 | 3.11 | 0.2% |
| a1_z_fall | 456 | 1682 | 3.69 | 2.8% |
| a1_z_n_fall | 443 | 1628 | 3.67 | 2.8% |
| a1_z_n_rise | 318 | 981 | 3.08 | 0.4% |
| a1_z_rise | 317 | 984 | 3.11 | 0.4% |
| a2_z_fall | 484 | 1702 | 3.52 | 0.0% |
| a2_z_n_fall | 484 | 1681 | 3.47 | 0.0% |
| a2_z_n_rise | 340 | 972 | 2.86 | 0.0% |
| a2_z_rise | 340 | 991 | 2.91 | 0.0% |
| a3_z_fall | 447 | 1676 | 3.75 | 0.6% |
| a3_z_n_fall | 445 | 1647 | 3.70 | 0.6% |
| a3_z_n_rise | 318 | 982 | 3.09 | 0.2% |
| a3_z_rise | 317 | 996 | 3.14 | 0.2% |
| s0_z_fall | 545 | 1712 | 3.14 | 4.1% |
| s0_z_n_fall | 523 | 1712 | 3.27 | 4.1% |
| s0_z_n_rise | 434 | 1029 | 2.37 | 6.4% |
| s0_z_rise | 407 | 1052 | 2.59 | 6.4% |
| s1_z_fall | 616 | 1695 | 2.75 | 2.9% |
| s1_z_n_fall | 635 | 1665 | 2.62 | 2.9% |
| s1_z_n_rise | 466 | 1129 | 2.42 | 6.2% |
| s1_z_rise | 438 | 1112 | 2.54 | 6.2% |

### nac130_mcml_mux4_1 (draft) at ss

gain worst at input_output s1_z; SSR worst at a3_z_fall; skew worst at s0_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 442 | 1604 | 3.63 | 0.9% |
| a0_z_n_fall | 438 | 1583 | 3.61 | 0.9% |
| a0_z_n_rise | 345 | 1070 | 3.10 | 0.3% |
| a0_z_rise | 344 | 1076 | 3.13 | 0.3% |
| a1_z_fall | 447 | 1615 | 3.61 | 2.0% |
| a1_z_n_fall | 438 | 1577 | 3.60 | 2.0% |
| a1_z_n_rise | 345 | 1070 | 3.10 | 0.6% |
| a1_z_rise | 343 | 1067 | 3.11 | 0.6% |
| a2_z_fall | 480 | 1632 | 3.40 | 0.5% |
| a2_z_n_fall | 482 | 1632 | 3.38 | 0.5% |
| a2_z_n_rise | 368 | 1061 | 2.88 | 0.2% |
| a2_z_rise | 368 | 1077 | 2.93 | 0.2% |
| a3_z_fall | 439 | 1601 | 3.65 | 0.2% |
| a3_z_n_fall | 439 | 1591 | 3.62 | 0.2% |
| a3_z_n_rise | 345 | 1070 | 3.10 | 0.7% |
| a3_z_rise | 342 | 1073 | 3.13 | 0.7% |
| s0_z_fall | 562 | 1649 | 2.93 | 4.6% |
| s0_z_n_fall | 537 | 1672 | 3.12 | 4.6% |
| s0_z_n_rise | 483 | 1134 | 2.35 | 7.2% |
| s0_z_rise | 450 | 1166 | 2.59 | 7.2% |
| s1_z_fall | 658 | 1645 | 2.50 | 3.2% |
| s1_z_n_fall | 679 | 1618 | 2.38 | 3.2% |
| s1_z_n_rise | 523 | 1266 | 2.42 | 6.6% |
| s1_z_rise | 489 | 1242 | 2.54 | 6.6% |
