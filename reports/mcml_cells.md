# nac130 MCML cells: measured figures

Regenerate: `make mcml-report` (runs `python -m nac130.signoff.mcml_report --jobs 2 --out reports/mcml_cells.md`).

Run: 8 cells x 2 corners, 2 parallel jobs on 2 CPUs, wall time **84 s**.  Every MCML cell of the registry (`cells.ALL` and `cells.DRAFTS`; drafts are marked).

Each figure is measured on the Magic parasitic extraction (`ext2spice cthresh 0`) with the kit's combined models, in the sign-off bench (`nac130.signoff.flow.sim_stage`): one ngspice run per cell and corner, fan-out of one copy of the cell (or 2 fF per output).  Bias: RFN / RFP at each corner from the DC point of the bias cells' extracted layouts (RFN mirror with IREF = tail current, RFP replica with VREF = VDD - swing target): tt RFN 0.8989 V / RFP 0.205 V, ss RFN 0.9333 V / RFP 0.1702 V; VDD 1.8 V, 25.0 C.  Inputs swing 0.4 V below VDD with 50 ps edges.

## Limits (src/nac130/data/nac130_template.toml [mcml]; none loosened)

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
| nac130_mcml_buf_1 | 18.77 | tt | 0.429 PASS | 1.073 PASS | 2.07 PASS | 98 / 161 | 98 / 161 | 331 / 604 | 331 / 604 | 3.76 PASS | 0.0% PASS | 9.90-9.90 | PASS | PASS |
| nac130_mcml_buf_1 | 18.77 | ss | 0.432 PASS | 1.080 PASS | 2.02 PASS | 104 / 167 | 104 / 167 | 348 / 622 | 348 / 622 | 3.73 PASS | 0.0% PASS | 9.77-9.77 | PASS | PASS |
| nac130_mcml_mux2_1 | 41.29 | tt | 0.424 PASS | 1.061 PASS | 2.24 PASS | 244 / 392 | 241 / 385 | 635 / 1136 | 618 / 1119 | 3.89 PASS | 3.8% PASS | 9.87-9.87 | PASS | PASS |
| nac130_mcml_mux2_1 | 41.29 | ss | 0.430 PASS | 1.074 PASS | 2.22 PASS | 258 / 410 | 255 / 403 | 669 / 1170 | 652 / 1152 | 3.85 PASS | 3.7% PASS | 9.78-9.78 | PASS | PASS |
| nac130_mcml_xor2_1 | 41.29 | tt | 0.424 PASS | 1.061 PASS | 2.19 PASS | 256 / 394 | 250 / 382 | 644 / 1147 | 642 / 1144 | 3.89 PASS | 4.1% PASS | 9.87-9.87 | PASS | PASS |
| nac130_mcml_xor2_1 | 41.29 | ss | 0.430 PASS | 1.074 PASS | 2.16 PASS | 270 / 412 | 265 / 400 | 678 / 1180 | 676 / 1177 | 3.84 PASS | 3.9% PASS | 9.78-9.78 | PASS | PASS |
| nac130_mcml_nand2_1 | 48.80 | tt | 0.424 PASS | 1.060 PASS | 2.24 PASS | 271 / 411 | 277 / 408 | 685 / 1224 | 679 / 1238 | 4.08 PASS | 6.6% PASS | 9.87-9.87 | PASS | PASS |
| nac130_mcml_nand2_1 | 48.80 | ss | 0.429 PASS | 1.073 PASS | 2.23 PASS | 287 / 432 | 294 / 428 | 723 / 1266 | 717 / 1279 | 4.02 PASS | 6.4% PASS | 9.78-9.78 | PASS | PASS |
| nac130_mcml_nor2_1 | 48.80 | tt | 0.424 PASS | 1.060 PASS | 2.24 PASS | 277 / 407 | 272 / 416 | 678 / 1235 | 686 / 1227 | 4.06 PASS | 6.1% PASS | 9.87-9.87 | PASS | PASS |
| nac130_mcml_nor2_1 | 48.80 | ss | 0.429 PASS | 1.073 PASS | 2.23 PASS | 294 / 428 | 288 / 436 | 716 / 1276 | 725 / 1268 | 4.00 PASS | 5.8% PASS | 9.78-9.78 | PASS | PASS |
| nac130_mcml_mux4_1 | 91.96 | tt | 0.412 PASS | 1.031 PASS | 2.20 PASS | 533 / 822 | 530 / 801 | 1286 / 2114 | 1256 / 2053 | 3.93 PASS | 9.4% PASS | 9.87-9.87 | PASS | PASS |
| nac130_mcml_mux4_1 | 91.96 | ss | 0.416 PASS | 1.040 PASS | 2.17 PASS | 562 / 858 | 560 / 839 | 1352 / 2161 | 1321 / 2099 | 3.87 PASS | 9.1% PASS | 9.77-9.78 | PASS | PASS |
| nac130_mcml_xor3_1 | 58.18 | tt | 0.411 PASS | 1.026 PASS | 2.03 PASS | 316 / 472 | 341 / 486 | 710 / 1137 | 743 / 1125 | 4.19 PASS | 7.4% PASS | 9.82-9.82 | PASS | PASS |
| nac130_mcml_xor3_1 | 58.18 | ss | 0.412 PASS | 1.031 PASS | 1.95 PASS | 335 / 493 | 359 / 508 | 748 / 1165 | 782 / 1153 | 4.11 PASS | 6.9% PASS | 9.71-9.71 | PASS | PASS |
| nac130_mcml_fa_1 | 108.85 | tt | 0.410 PASS | 1.026 PASS | 2.03 PASS | 330 / 485 | 350 / 517 | 723 / 1131 | 760 / 1127 | 4.21 PASS | 6.7% PASS | 19.64-19.64 | PASS | PASS |
| nac130_mcml_fa_1 | 108.85 | ss | 0.412 PASS | 1.030 PASS | 1.95 PASS | 349 / 507 | 370 / 540 | 762 / 1160 | 800 / 1156 | 4.11 PASS | 6.3% PASS | 19.42-19.42 | PASS | PASS |

## Failures (every problem the bench reported)

none

## Per arc

### nac130_mcml_buf_1 at tt

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 161 | 604 | 3.76 | 0.0% |
| a_z_n_fall | 161 | 604 | 3.76 | 0.0% |
| a_z_n_rise | 98 | 331 | 3.39 | 0.0% |
| a_z_rise | 98 | 331 | 3.39 | 0.0% |

### nac130_mcml_buf_1 at ss

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 167 | 622 | 3.73 | 0.0% |
| a_z_n_fall | 167 | 622 | 3.73 | 0.0% |
| a_z_n_rise | 104 | 348 | 3.36 | 0.0% |
| a_z_rise | 104 | 348 | 3.36 | 0.0% |

### nac130_mcml_mux2_1 at tt

gain worst at input_output a0_z; SSR worst at a0_z_fall; skew worst at a1_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 285 | 1108 | 3.89 | 2.9% |
| a0_z_n_fall | 276 | 1075 | 3.89 | 2.9% |
| a0_z_n_rise | 184 | 562 | 3.06 | 0.1% |
| a0_z_rise | 184 | 562 | 3.06 | 0.1% |
| a1_z_fall | 287 | 1105 | 3.85 | 3.8% |
| a1_z_n_fall | 276 | 1068 | 3.86 | 3.8% |
| a1_z_n_rise | 184 | 564 | 3.06 | 0.1% |
| a1_z_rise | 185 | 567 | 3.07 | 0.1% |
| s_z_fall | 392 | 1136 | 2.90 | 1.7% |
| s_z_n_fall | 385 | 1119 | 2.90 | 1.7% |
| s_z_n_rise | 241 | 618 | 2.57 | 1.3% |
| s_z_rise | 244 | 635 | 2.60 | 1.3% |

### nac130_mcml_mux2_1 at ss

gain worst at input_output a0_z; SSR worst at a0_z_fall; skew worst at a1_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 296 | 1141 | 3.85 | 2.8% |
| a0_z_n_fall | 288 | 1107 | 3.84 | 2.8% |
| a0_z_n_rise | 193 | 591 | 3.06 | 0.1% |
| a0_z_rise | 194 | 591 | 3.05 | 0.1% |
| a1_z_fall | 299 | 1137 | 3.80 | 3.7% |
| a1_z_n_fall | 288 | 1099 | 3.82 | 3.7% |
| a1_z_n_rise | 194 | 594 | 3.06 | 0.1% |
| a1_z_rise | 194 | 597 | 3.07 | 0.1% |
| s_z_fall | 410 | 1170 | 2.85 | 1.7% |
| s_z_n_fall | 403 | 1152 | 2.86 | 1.7% |
| s_z_n_rise | 255 | 652 | 2.55 | 1.2% |
| s_z_rise | 258 | 669 | 2.59 | 1.2% |

### nac130_mcml_xor2_1 at tt

gain worst at input_output a_z; SSR worst at a_z_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 280 | 1090 | 3.89 | 3.2% |
| a_z_n_fall | 290 | 1106 | 3.82 | 3.2% |
| a_z_n_rise | 167 | 567 | 3.40 | 4.1% |
| a_z_rise | 174 | 569 | 3.27 | 4.1% |
| b_z_fall | 394 | 1147 | 2.91 | 2.9% |
| b_z_n_fall | 382 | 1144 | 2.99 | 2.9% |
| b_z_n_rise | 250 | 642 | 2.56 | 2.3% |
| b_z_rise | 256 | 644 | 2.51 | 2.3% |

### nac130_mcml_xor2_1 at ss

gain worst at input_output a_z; SSR worst at a_z_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 292 | 1121 | 3.84 | 3.1% |
| a_z_n_fall | 301 | 1137 | 3.77 | 3.1% |
| a_z_n_rise | 177 | 597 | 3.38 | 3.9% |
| a_z_rise | 184 | 599 | 3.26 | 3.9% |
| b_z_fall | 412 | 1180 | 2.87 | 2.9% |
| b_z_n_fall | 400 | 1177 | 2.95 | 2.9% |
| b_z_n_rise | 265 | 676 | 2.55 | 2.2% |
| b_z_rise | 270 | 678 | 2.51 | 2.2% |

### nac130_mcml_nand2_1 at tt

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 310 | 1211 | 3.91 | 6.6% |
| a_z_n_fall | 290 | 1184 | 4.08 | 6.6% |
| a_z_n_rise | 200 | 616 | 3.07 | 3.3% |
| a_z_rise | 207 | 613 | 2.96 | 3.3% |
| b_z_fall | 411 | 1224 | 2.98 | 0.7% |
| b_z_n_fall | 408 | 1238 | 3.03 | 0.7% |
| b_z_n_rise | 277 | 679 | 2.45 | 2.3% |
| b_z_rise | 271 | 685 | 2.53 | 2.3% |

### nac130_mcml_nand2_1 at ss

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 324 | 1253 | 3.86 | 6.4% |
| a_z_n_fall | 304 | 1223 | 4.02 | 6.4% |
| a_z_n_rise | 212 | 650 | 3.06 | 3.1% |
| a_z_rise | 219 | 648 | 2.96 | 3.1% |
| b_z_fall | 432 | 1266 | 2.93 | 0.7% |
| b_z_n_fall | 428 | 1279 | 2.99 | 0.7% |
| b_z_n_rise | 294 | 717 | 2.44 | 2.3% |
| b_z_rise | 287 | 723 | 2.52 | 2.3% |

### nac130_mcml_nor2_1 at tt

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 301 | 1178 | 3.91 | 1.0% |
| a_z_n_fall | 298 | 1210 | 4.06 | 1.0% |
| a_z_n_rise | 197 | 606 | 3.08 | 6.1% |
| a_z_rise | 209 | 614 | 2.93 | 6.1% |
| b_z_fall | 407 | 1235 | 3.03 | 2.1% |
| b_z_n_fall | 416 | 1227 | 2.95 | 2.1% |
| b_z_n_rise | 272 | 686 | 2.53 | 2.1% |
| b_z_rise | 277 | 678 | 2.44 | 2.1% |

### nac130_mcml_nor2_1 at ss

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 315 | 1217 | 3.86 | 0.9% |
| a_z_n_fall | 312 | 1251 | 4.00 | 0.9% |
| a_z_n_rise | 209 | 640 | 3.07 | 5.8% |
| a_z_rise | 221 | 648 | 2.93 | 5.8% |
| b_z_fall | 428 | 1276 | 2.98 | 1.9% |
| b_z_n_fall | 436 | 1268 | 2.91 | 1.9% |
| b_z_n_rise | 288 | 725 | 2.52 | 2.0% |
| b_z_rise | 294 | 716 | 2.44 | 2.0% |

### nac130_mcml_mux4_1 at tt

gain worst at input_output a0_z; SSR worst at a3_z_n_fall; skew worst at a3_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 544 | 2060 | 3.79 | 7.4% |
| a0_z_n_fall | 505 | 1980 | 3.92 | 7.4% |
| a0_z_n_rise | 343 | 1046 | 3.05 | 5.8% |
| a0_z_rise | 363 | 1105 | 3.04 | 5.8% |
| a1_z_fall | 543 | 2049 | 3.77 | 6.3% |
| a1_z_n_fall | 510 | 1981 | 3.88 | 6.3% |
| a1_z_n_rise | 343 | 1047 | 3.05 | 5.2% |
| a1_z_rise | 361 | 1095 | 3.03 | 5.2% |
| a2_z_fall | 597 | 2114 | 3.54 | 7.6% |
| a2_z_n_fall | 553 | 2017 | 3.65 | 7.6% |
| a2_z_n_rise | 366 | 1037 | 2.83 | 5.9% |
| a2_z_rise | 388 | 1103 | 2.84 | 5.9% |
| a3_z_fall | 548 | 2066 | 3.77 | 9.4% |
| a3_z_n_fall | 499 | 1962 | 3.93 | 9.4% |
| a3_z_n_rise | 342 | 1046 | 3.06 | 5.7% |
| a3_z_rise | 362 | 1096 | 3.03 | 5.7% |
| s0_z_fall | 688 | 2111 | 3.07 | 5.4% |
| s0_z_n_fall | 651 | 2053 | 3.15 | 5.4% |
| s0_z_n_rise | 464 | 1112 | 2.40 | 4.7% |
| s0_z_rise | 486 | 1186 | 2.44 | 4.7% |
| s1_z_fall | 822 | 2073 | 2.52 | 2.6% |
| s1_z_n_fall | 801 | 1994 | 2.49 | 2.6% |
| s1_z_n_rise | 530 | 1256 | 2.37 | 0.4% |
| s1_z_rise | 533 | 1286 | 2.41 | 0.4% |

### nac130_mcml_mux4_1 at ss

gain worst at input_output a0_z; SSR worst at a3_z_n_fall; skew worst at a3_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 562 | 2104 | 3.74 | 7.1% |
| a0_z_n_fall | 524 | 2023 | 3.86 | 7.1% |
| a0_z_n_rise | 360 | 1097 | 3.05 | 5.7% |
| a0_z_rise | 381 | 1157 | 3.04 | 5.7% |
| a1_z_fall | 561 | 2095 | 3.73 | 6.1% |
| a1_z_n_fall | 528 | 2023 | 3.83 | 6.1% |
| a1_z_n_rise | 360 | 1097 | 3.05 | 5.0% |
| a1_z_rise | 379 | 1145 | 3.02 | 5.0% |
| a2_z_fall | 615 | 2161 | 3.51 | 7.4% |
| a2_z_n_fall | 571 | 2061 | 3.61 | 7.4% |
| a2_z_n_rise | 383 | 1088 | 2.84 | 5.9% |
| a2_z_rise | 406 | 1156 | 2.85 | 5.9% |
| a3_z_fall | 567 | 2112 | 3.72 | 9.1% |
| a3_z_n_fall | 517 | 2004 | 3.87 | 9.1% |
| a3_z_n_rise | 359 | 1097 | 3.05 | 5.5% |
| a3_z_rise | 380 | 1147 | 3.02 | 5.5% |
| s0_z_fall | 714 | 2158 | 3.02 | 5.2% |
| s0_z_n_fall | 678 | 2099 | 3.10 | 5.2% |
| s0_z_n_rise | 487 | 1168 | 2.40 | 4.5% |
| s0_z_rise | 509 | 1241 | 2.44 | 4.5% |
| s1_z_fall | 858 | 2119 | 2.47 | 2.3% |
| s1_z_n_fall | 839 | 2040 | 2.43 | 2.3% |
| s1_z_n_rise | 560 | 1321 | 2.36 | 0.4% |
| s1_z_rise | 562 | 1352 | 2.40 | 0.4% |

### nac130_mcml_xor3_1 at tt

gain worst at input_output c_z; SSR worst at c_z_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 472 | 1137 | 2.41 | 3.0% |
| a_z_n_fall | 486 | 1125 | 2.31 | 3.0% |
| a_z_n_rise | 341 | 743 | 2.18 | 7.4% |
| a_z_rise | 316 | 710 | 2.24 | 7.4% |
| b_z_fall | 378 | 1064 | 2.81 | 4.3% |
| b_z_n_fall | 395 | 1111 | 2.81 | 4.3% |
| b_z_n_rise | 223 | 610 | 2.74 | 4.9% |
| b_z_rise | 234 | 637 | 2.73 | 4.9% |
| c_z_fall | 240 | 1005 | 4.19 | 2.2% |
| c_z_n_fall | 235 | 956 | 4.08 | 2.2% |
| c_z_n_rise | 165 | 524 | 3.17 | 3.1% |
| c_z_rise | 160 | 520 | 3.25 | 3.1% |

### nac130_mcml_xor3_1 at ss

gain worst at input_output c_z; SSR worst at c_z_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 493 | 1165 | 2.36 | 2.9% |
| a_z_n_fall | 508 | 1153 | 2.27 | 2.9% |
| a_z_n_rise | 359 | 782 | 2.18 | 6.9% |
| a_z_rise | 335 | 748 | 2.23 | 6.9% |
| b_z_fall | 394 | 1089 | 2.77 | 4.2% |
| b_z_n_fall | 411 | 1136 | 2.77 | 4.2% |
| b_z_n_rise | 236 | 645 | 2.73 | 4.6% |
| b_z_rise | 247 | 674 | 2.73 | 4.6% |
| c_z_fall | 251 | 1029 | 4.11 | 2.1% |
| c_z_n_fall | 246 | 979 | 3.99 | 2.1% |
| c_z_n_rise | 175 | 553 | 3.17 | 3.0% |
| c_z_rise | 169 | 547 | 3.23 | 3.0% |

### nac130_mcml_fa_1 at tt

gain worst at input_output ci_s; SSR worst at ci_s_fall; skew worst at ci_co_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_co_fall | 440 | 1057 | 2.40 | 4.3% |
| a_co_n_fall | 421 | 1029 | 2.44 | 4.3% |
| a_co_n_rise | 303 | 677 | 2.23 | 2.6% |
| a_co_rise | 295 | 670 | 2.27 | 2.6% |
| a_s_fall | 485 | 1131 | 2.33 | 6.3% |
| a_s_n_fall | 517 | 1127 | 2.18 | 6.3% |
| a_s_n_rise | 350 | 760 | 2.17 | 5.9% |
| a_s_rise | 330 | 723 | 2.19 | 5.9% |
| b_co_fall | 360 | 1030 | 2.86 | 3.1% |
| b_co_n_fall | 349 | 1048 | 3.00 | 3.1% |
| b_co_n_rise | 228 | 609 | 2.68 | 5.3% |
| b_co_rise | 240 | 606 | 2.52 | 5.3% |
| b_s_fall | 380 | 1032 | 2.71 | 4.5% |
| b_s_n_fall | 398 | 1085 | 2.73 | 4.5% |
| b_s_n_rise | 212 | 571 | 2.70 | 3.6% |
| b_s_rise | 220 | 591 | 2.69 | 3.6% |
| ci_co_fall | 241 | 984 | 4.09 | 4.0% |
| ci_co_n_fall | 231 | 970 | 4.19 | 4.0% |
| ci_co_n_rise | 173 | 517 | 3.00 | 6.7% |
| ci_co_rise | 161 | 528 | 3.27 | 6.7% |
| ci_s_fall | 234 | 984 | 4.21 | 0.2% |
| ci_s_n_fall | 233 | 966 | 4.14 | 0.2% |
| ci_s_n_rise | 162 | 523 | 3.23 | 2.3% |
| ci_s_rise | 158 | 517 | 3.27 | 2.3% |

### nac130_mcml_fa_1 at ss

gain worst at input_output ci_s; SSR worst at ci_s_fall; skew worst at a_s_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_co_fall | 461 | 1087 | 2.36 | 4.6% |
| a_co_n_fall | 440 | 1061 | 2.41 | 4.6% |
| a_co_n_rise | 322 | 717 | 2.22 | 2.6% |
| a_co_rise | 314 | 709 | 2.26 | 2.6% |
| a_s_fall | 507 | 1160 | 2.29 | 6.3% |
| a_s_n_fall | 540 | 1156 | 2.14 | 6.3% |
| a_s_n_rise | 370 | 800 | 2.16 | 5.8% |
| a_s_rise | 349 | 762 | 2.18 | 5.8% |
| b_co_fall | 378 | 1059 | 2.80 | 3.4% |
| b_co_n_fall | 366 | 1080 | 2.95 | 3.4% |
| b_co_n_rise | 242 | 649 | 2.68 | 4.9% |
| b_co_rise | 255 | 640 | 2.51 | 4.9% |
| b_s_fall | 396 | 1057 | 2.67 | 4.4% |
| b_s_n_fall | 414 | 1111 | 2.68 | 4.4% |
| b_s_n_rise | 224 | 599 | 2.68 | 3.4% |
| b_s_rise | 232 | 619 | 2.67 | 3.4% |
| ci_co_fall | 252 | 1007 | 3.99 | 3.0% |
| ci_co_n_fall | 245 | 996 | 4.07 | 3.0% |
| ci_co_n_rise | 182 | 542 | 2.98 | 6.1% |
| ci_co_rise | 171 | 557 | 3.25 | 6.1% |
| ci_s_fall | 245 | 1008 | 4.11 | 0.3% |
| ci_s_n_fall | 244 | 989 | 4.05 | 0.3% |
| ci_s_n_rise | 171 | 551 | 3.22 | 2.3% |
| ci_s_rise | 167 | 545 | 3.26 | 2.3% |

## nac130 MCML sequential cells: setup, hold, clock-to-Q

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

### Failures

none

(folded in from `reports/mcml_seq.md`)

## nac130 MCML converters and bias cells (issue 4)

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

### Converter delays (extracted)

Chain `nac130_inv_1 -> c2m -> nac130_mcml_buf_1 -> m2c -> nac130_inv_1 -> 2 fF`, every cell parasitic-extracted, bias from the bias cells' DC point, VDD 1.8 V. c2m: input 50 % to output-pair crossing; m2c: input-pair crossing to output 50 %. Rise/fall name the output edge.

| cell | corner | tp rise (ps) | tp fall (ps) | min c2m swing (V) |
|---|---|---|---|---|
| nac130_mcml_c2m_1 | tt | 170 | 145 | 0.430 |
| nac130_mcml_c2m_1 | ss | 180 | 149 | 0.433 |
| nac130_mcml_m2c_1 | tt | 896 | 415 | - |
| nac130_mcml_m2c_1 | ss | 799 | 551 | - |

### RFN mirror: tail current of nac130_mcml_buf_1 / IREF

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

### RFP replica bias: output swing (V) of gates biased by it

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

### Where the gates' loads run out (nominal VDD, buffer with A high)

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

### RFP loop stability (transient, extracted)

Power-up, then VREF stepped +20 mV at 3 us; 10 uA, one buffer plus C on RFP. RFP peak-to-peak (mV) over 2.5-3 us / 5.5-6 us: ~0 = settled, else it oscillates. The two-stage loop has RFP as its dominant pole, so it needs the row's load on RFP: each gate's two 0.79/1.0 um load gates add ~15 fF. Not a sign-off stage; stated condition: at least 100 fF on the RFP track besides the cell.

| corner | 20 fF | 40 fF | 100 fF | 1000 fF |
|---|---|---|---|---|
| tt | 75.6 / 50.7 | 41.5 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| ss | 110.1 / 94.0 | 72.1 / 49.3 | 0.0 / 0.0 | 0.0 / 0.0 |
| ff | 43.9 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |

### Failures

- nac130_mcml_rfn_1 sim_tt: VDD 1.62 V, IREF 20 uA: tail 0.866 x IREF (limit 10%)
- nac130_mcml_rfn_1 sim_ss: VDD 1.62 V, IREF 20 uA: tail 0.768 x IREF (limit 10%)
- nac130_mcml_rfp_1 sim_tt: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.958 V, target 0.4 V +/- 10%; nac130_mcml_mux2_1 VDD 1.8 V, IREF 20 uA: swing 0.973 V, target 0.4 V +/- 10%; nac130_mcml_xor2_1 VDD 1.8 V, IREF 20 uA: swing 0.881 V, target 0.4 V +/- 10%; nac130_mcml_xor3_1 VDD 1.8 V, IREF 20 uA: swing 0.676 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 sim_ss: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 1.104 V, target 0.4 V +/- 10%; nac130_mcml_mux2_1 VDD 1.8 V, IREF 20 uA: swing 1.089 V, target 0.4 V +/- 10%; nac130_mcml_xor2_1 VDD 1.8 V, IREF 20 uA: swing 1.023 V, target 0.4 V +/- 10%; nac130_mcml_xor3_1 VDD 1.8 V, IREF 20 uA: swing 0.846 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 dc_ff: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.689 V, target 0.4 V +/- 10%; nac130_mcml_mux2_1 VDD 1.8 V, IREF 20 uA: swing 0.686 V, target 0.4 V +/- 10%; nac130_mcml_xor2_1 VDD 1.8 V, IREF 20 uA: swing 0.661 V, target 0.4 V +/- 10%; nac130_mcml_xor3_1 VDD 1.8 V, IREF 20 uA: swing 0.586 V, target 0.4 V +/- 10%

(folded in from `reports/mcml_bias.md`)
