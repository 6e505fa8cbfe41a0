# nac130 MCML cells: measured figures

Regenerate: `make mcml-report` (runs `python -m signoff.mcml_report --jobs 2 --out reports/mcml_cells.md`).

Run: 7 cells x 2 corners, 4 parallel jobs on 8 CPUs, wall time **74 s**.  Every MCML cell of the registry (`cells.ALL` and `cells.DRAFTS`; drafts are marked).

Each figure is measured on the Magic parasitic extraction (`ext2spice cthresh 0`) with the kit's combined models, in the sign-off bench (`signoff.flow.sim_stage`): one ngspice run per cell and corner, fan-out of one copy of the cell (or 2 fF per output).  Bias: RFN / RFP at each corner from the DC point of the bias cells' extracted layouts (RFN mirror with IREF = tail current, RFP replica with VREF = VDD - swing target): tt RFN 0.8989 V / RFP 0.1921 V, ss RFN 0.9333 V / RFP 0.1549 V; VDD 1.8 V, 25.0 C.  Inputs swing 0.4 V below VDD with 50 ps edges.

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
| nac130_mcml_buf_1 | 18.77 | tt | 0.406 PASS | 1.015 PASS | 2.01 PASS | 97 / 149 | 97 / 149 | 326 / 558 | 326 / 558 | 3.75 PASS | 0.0% PASS | 9.90-9.90 | PASS | PASS |
| nac130_mcml_buf_1 | 18.77 | ss | 0.407 PASS | 1.017 PASS | 1.95 PASS | 103 / 153 | 103 / 153 | 342 / 571 | 342 / 571 | 3.72 PASS | 0.0% PASS | 9.77-9.77 | PASS | PASS |
| nac130_mcml_mux2_1 | 41.29 | tt | 0.402 PASS | 1.004 PASS | 2.17 PASS | 240 / 371 | 237 / 364 | 625 / 1039 | 608 / 1023 | 3.83 PASS | 3.7% PASS | 9.88-9.88 | PASS | PASS |
| nac130_mcml_mux2_1 | 41.29 | ss | 0.404 PASS | 1.011 PASS | 2.15 PASS | 253 / 386 | 250 / 380 | 657 / 1062 | 639 / 1046 | 3.79 PASS | 3.6% PASS | 9.78-9.78 | PASS | PASS |
| nac130_mcml_xor2_1 | 41.29 | tt | 0.402 PASS | 1.004 PASS | 2.13 PASS | 252 / 372 | 246 / 361 | 634 / 1048 | 631 / 1045 | 3.82 PASS | 4.2% PASS | 9.88-9.88 | PASS | PASS |
| nac130_mcml_xor2_1 | 41.29 | ss | 0.404 PASS | 1.011 PASS | 2.09 PASS | 266 / 388 | 260 / 376 | 666 / 1071 | 663 / 1068 | 3.77 PASS | 4.1% PASS | 9.78-9.78 | PASS | PASS |
| nac130_mcml_nand2_1 | 48.80 | tt | 0.401 PASS | 1.003 PASS | 2.18 PASS | 266 / 389 | 272 / 386 | 673 / 1117 | 666 / 1130 | 4.00 PASS | 6.8% PASS | 9.88-9.88 | PASS | PASS |
| nac130_mcml_nand2_1 | 48.80 | ss | 0.404 PASS | 1.010 PASS | 2.16 PASS | 281 / 406 | 288 / 404 | 709 / 1147 | 703 / 1159 | 3.93 PASS | 6.5% PASS | 9.78-9.78 | PASS | PASS |
| nac130_mcml_nor2_1 | 48.80 | tt | 0.401 PASS | 1.003 PASS | 2.18 PASS | 272 / 385 | 267 / 394 | 665 / 1127 | 674 / 1119 | 3.98 PASS | 6.1% PASS | 9.88-9.88 | PASS | PASS |
| nac130_mcml_nor2_1 | 48.80 | ss | 0.404 PASS | 1.010 PASS | 2.16 PASS | 288 / 403 | 282 / 411 | 702 / 1156 | 711 / 1149 | 3.92 PASS | 5.9% PASS | 9.78-9.78 | PASS | PASS |
| nac130_mcml_mux4_1 | 91.96 | tt | 0.393 PASS | 0.981 PASS | 2.13 PASS | 522 / 783 | 520 / 764 | 1268 / 1958 | 1240 / 1901 | 3.92 PASS | 9.6% PASS | 9.87-9.87 | PASS | PASS |
| nac130_mcml_mux4_1 | 91.96 | ss | 0.394 PASS | 0.985 PASS | 2.10 PASS | 550 / 815 | 549 / 798 | 1331 / 1991 | 1303 / 1934 | 3.86 PASS | 9.3% PASS | 9.78-9.78 | PASS | PASS |
| nac130_mcml_xor3_1 (draft) | 58.18 | tt | 0.390 PASS | 0.974 **FAIL** | 1.97 PASS | 313 / 453 | 337 / 467 | 702 / 1050 | 736 / 1039 | 4.13 PASS | 7.5% PASS | 9.82-9.82 | PASS | **FAIL** |
| nac130_mcml_xor3_1 (draft) | 58.18 | ss | 0.389 PASS | 0.973 **FAIL** | 1.89 PASS | 331 / 472 | 355 / 487 | 739 / 1071 | 774 / 1059 | 4.05 PASS | 7.1% PASS | 9.71-9.71 | PASS | **FAIL** |

## Failures (every problem the bench reported)

- nac130_mcml_xor3_1 (draft) tt: swing ratio 0.974 < 0.98
- nac130_mcml_xor3_1 (draft) ss: swing ratio 0.973 < 0.98

## Per arc

### nac130_mcml_buf_1 at tt

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 149 | 558 | 3.75 | 0.0% |
| a_z_n_fall | 149 | 558 | 3.75 | 0.0% |
| a_z_n_rise | 97 | 326 | 3.34 | 0.0% |
| a_z_rise | 97 | 326 | 3.34 | 0.0% |

### nac130_mcml_buf_1 at ss

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 153 | 571 | 3.72 | 0.0% |
| a_z_n_fall | 153 | 571 | 3.72 | 0.0% |
| a_z_n_rise | 103 | 342 | 3.31 | 0.0% |
| a_z_rise | 103 | 342 | 3.31 | 0.0% |

### nac130_mcml_mux2_1 at tt

gain worst at input_output a0_z; SSR worst at a0_z_fall; skew worst at a1_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 263 | 1008 | 3.83 | 2.9% |
| a0_z_n_fall | 256 | 977 | 3.82 | 2.9% |
| a0_z_n_rise | 180 | 550 | 3.06 | 0.1% |
| a0_z_rise | 180 | 550 | 3.06 | 0.1% |
| a1_z_fall | 266 | 1006 | 3.78 | 3.7% |
| a1_z_n_fall | 256 | 972 | 3.80 | 3.7% |
| a1_z_n_rise | 180 | 552 | 3.06 | 0.1% |
| a1_z_rise | 181 | 555 | 3.07 | 0.1% |
| s_z_fall | 371 | 1039 | 2.80 | 1.7% |
| s_z_n_fall | 364 | 1023 | 2.81 | 1.7% |
| s_z_n_rise | 237 | 608 | 2.57 | 1.2% |
| s_z_rise | 240 | 625 | 2.60 | 1.2% |

### nac130_mcml_mux2_1 at ss

gain worst at input_output a0_z; SSR worst at a0_z_fall; skew worst at a1_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 272 | 1030 | 3.79 | 2.7% |
| a0_z_n_fall | 265 | 998 | 3.77 | 2.7% |
| a0_z_n_rise | 189 | 577 | 3.06 | 0.1% |
| a0_z_rise | 189 | 577 | 3.06 | 0.1% |
| a1_z_fall | 275 | 1028 | 3.74 | 3.6% |
| a1_z_n_fall | 265 | 993 | 3.75 | 3.6% |
| a1_z_n_rise | 189 | 579 | 3.06 | 0.1% |
| a1_z_rise | 190 | 582 | 3.07 | 0.1% |
| s_z_fall | 386 | 1062 | 2.75 | 1.6% |
| s_z_n_fall | 380 | 1046 | 2.75 | 1.6% |
| s_z_n_rise | 250 | 639 | 2.55 | 1.2% |
| s_z_rise | 253 | 657 | 2.59 | 1.2% |

### nac130_mcml_xor2_1 at tt

gain worst at input_output a_z; SSR worst at a_z_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 260 | 991 | 3.82 | 3.3% |
| a_z_n_fall | 269 | 1006 | 3.75 | 3.3% |
| a_z_n_rise | 163 | 555 | 3.41 | 4.2% |
| a_z_rise | 170 | 557 | 3.28 | 4.2% |
| b_z_fall | 372 | 1048 | 2.81 | 3.1% |
| b_z_n_fall | 361 | 1045 | 2.90 | 3.1% |
| b_z_n_rise | 246 | 631 | 2.56 | 2.4% |
| b_z_rise | 252 | 634 | 2.51 | 2.4% |

### nac130_mcml_xor2_1 at ss

gain worst at input_output a_z; SSR worst at a_z_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 269 | 1013 | 3.77 | 3.3% |
| a_z_n_fall | 278 | 1027 | 3.70 | 3.3% |
| a_z_n_rise | 172 | 582 | 3.39 | 4.1% |
| a_z_rise | 179 | 584 | 3.27 | 4.1% |
| b_z_fall | 388 | 1071 | 2.76 | 3.2% |
| b_z_n_fall | 376 | 1068 | 2.84 | 3.2% |
| b_z_n_rise | 260 | 663 | 2.55 | 2.2% |
| b_z_rise | 266 | 666 | 2.51 | 2.2% |

### nac130_mcml_nand2_1 at tt

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 288 | 1099 | 3.82 | 6.8% |
| a_z_n_fall | 269 | 1074 | 4.00 | 6.8% |
| a_z_n_rise | 195 | 602 | 3.08 | 3.4% |
| a_z_rise | 202 | 600 | 2.97 | 3.4% |
| b_z_fall | 389 | 1117 | 2.87 | 0.7% |
| b_z_n_fall | 386 | 1130 | 2.93 | 0.7% |
| b_z_n_rise | 272 | 666 | 2.45 | 2.3% |
| b_z_rise | 266 | 673 | 2.53 | 2.3% |

### nac130_mcml_nand2_1 at ss

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 299 | 1129 | 3.78 | 6.5% |
| a_z_n_fall | 280 | 1102 | 3.93 | 6.5% |
| a_z_n_rise | 206 | 633 | 3.08 | 3.2% |
| a_z_rise | 213 | 632 | 2.97 | 3.2% |
| b_z_fall | 406 | 1147 | 2.82 | 0.7% |
| b_z_n_fall | 404 | 1159 | 2.87 | 0.7% |
| b_z_n_rise | 288 | 703 | 2.44 | 2.2% |
| b_z_rise | 281 | 709 | 2.52 | 2.2% |

### nac130_mcml_nor2_1 at tt

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 280 | 1070 | 3.82 | 1.6% |
| a_z_n_fall | 276 | 1097 | 3.98 | 1.6% |
| a_z_n_rise | 192 | 592 | 3.09 | 6.1% |
| a_z_rise | 204 | 600 | 2.94 | 6.1% |
| b_z_fall | 385 | 1127 | 2.92 | 2.1% |
| b_z_n_fall | 394 | 1119 | 2.84 | 2.1% |
| b_z_n_rise | 267 | 674 | 2.53 | 2.1% |
| b_z_rise | 272 | 665 | 2.44 | 2.1% |

### nac130_mcml_nor2_1 at ss

gain worst at input_output a_z; SSR worst at a_z_n_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 291 | 1097 | 3.77 | 1.4% |
| a_z_n_fall | 287 | 1126 | 3.92 | 1.4% |
| a_z_n_rise | 203 | 624 | 3.08 | 5.9% |
| a_z_rise | 215 | 631 | 2.94 | 5.9% |
| b_z_fall | 403 | 1156 | 2.87 | 1.9% |
| b_z_n_fall | 411 | 1149 | 2.80 | 1.9% |
| b_z_n_rise | 282 | 711 | 2.52 | 2.0% |
| b_z_rise | 288 | 702 | 2.44 | 2.0% |

### nac130_mcml_mux4_1 at tt

gain worst at input_output a0_z; SSR worst at a3_z_n_fall; skew worst at a3_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 502 | 1898 | 3.78 | 7.5% |
| a0_z_n_fall | 466 | 1821 | 3.91 | 7.5% |
| a0_z_n_rise | 333 | 1025 | 3.08 | 5.7% |
| a0_z_rise | 352 | 1081 | 3.07 | 5.7% |
| a1_z_fall | 502 | 1889 | 3.77 | 6.4% |
| a1_z_n_fall | 470 | 1823 | 3.87 | 6.4% |
| a1_z_n_rise | 333 | 1026 | 3.08 | 5.2% |
| a1_z_rise | 351 | 1071 | 3.05 | 5.2% |
| a2_z_fall | 555 | 1954 | 3.52 | 7.7% |
| a2_z_n_fall | 514 | 1860 | 3.62 | 7.7% |
| a2_z_n_rise | 356 | 1015 | 2.85 | 5.8% |
| a2_z_rise | 377 | 1079 | 2.86 | 5.8% |
| a3_z_fall | 506 | 1908 | 3.77 | 9.6% |
| a3_z_n_fall | 460 | 1804 | 3.92 | 9.6% |
| a3_z_n_rise | 332 | 1025 | 3.09 | 5.6% |
| a3_z_rise | 351 | 1072 | 3.05 | 5.6% |
| s0_z_fall | 647 | 1958 | 3.03 | 5.5% |
| s0_z_n_fall | 612 | 1901 | 3.11 | 5.5% |
| s0_z_n_rise | 453 | 1093 | 2.41 | 4.6% |
| s0_z_rise | 475 | 1165 | 2.45 | 4.6% |
| s1_z_fall | 783 | 1926 | 2.46 | 2.5% |
| s1_z_n_fall | 764 | 1849 | 2.42 | 2.5% |
| s1_z_n_rise | 520 | 1240 | 2.38 | 0.3% |
| s1_z_rise | 522 | 1268 | 2.43 | 0.3% |

### nac130_mcml_mux4_1 at ss

gain worst at input_output a0_z; SSR worst at a3_z_n_fall; skew worst at a3_z_fall.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a0_z_fall | 516 | 1927 | 3.74 | 7.2% |
| a0_z_n_fall | 480 | 1849 | 3.86 | 7.2% |
| a0_z_n_rise | 348 | 1071 | 3.08 | 5.6% |
| a0_z_rise | 368 | 1130 | 3.07 | 5.6% |
| a1_z_fall | 515 | 1920 | 3.73 | 6.3% |
| a1_z_n_fall | 484 | 1851 | 3.83 | 6.3% |
| a1_z_n_rise | 349 | 1072 | 3.07 | 5.0% |
| a1_z_rise | 366 | 1118 | 3.05 | 5.0% |
| a2_z_fall | 568 | 1986 | 3.49 | 7.5% |
| a2_z_n_fall | 527 | 1889 | 3.58 | 7.5% |
| a2_z_n_rise | 371 | 1062 | 2.86 | 5.7% |
| a2_z_rise | 393 | 1128 | 2.87 | 5.7% |
| a3_z_fall | 520 | 1939 | 3.73 | 9.3% |
| a3_z_n_fall | 474 | 1832 | 3.86 | 9.3% |
| a3_z_n_rise | 348 | 1071 | 3.08 | 5.5% |
| a3_z_rise | 367 | 1120 | 3.05 | 5.5% |
| s0_z_fall | 668 | 1991 | 2.98 | 5.2% |
| s0_z_n_fall | 634 | 1934 | 3.05 | 5.2% |
| s0_z_n_rise | 474 | 1144 | 2.41 | 4.5% |
| s0_z_rise | 496 | 1217 | 2.45 | 4.5% |
| s1_z_fall | 815 | 1961 | 2.41 | 2.1% |
| s1_z_n_fall | 798 | 1883 | 2.36 | 2.1% |
| s1_z_n_rise | 549 | 1303 | 2.38 | 0.2% |
| s1_z_rise | 550 | 1331 | 2.42 | 0.2% |

### nac130_mcml_xor3_1 (draft) at tt

gain worst at input_output c_z; SSR worst at c_z_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 453 | 1050 | 2.32 | 3.1% |
| a_z_n_fall | 467 | 1039 | 2.22 | 3.1% |
| a_z_n_rise | 337 | 736 | 2.18 | 7.5% |
| a_z_rise | 313 | 702 | 2.24 | 7.5% |
| b_z_fall | 360 | 980 | 2.72 | 4.2% |
| b_z_n_fall | 376 | 1023 | 2.72 | 4.2% |
| b_z_n_rise | 219 | 600 | 2.74 | 4.9% |
| b_z_rise | 230 | 628 | 2.73 | 4.9% |
| c_z_fall | 222 | 920 | 4.13 | 1.8% |
| c_z_n_fall | 218 | 875 | 4.01 | 1.8% |
| c_z_n_rise | 161 | 513 | 3.17 | 3.2% |
| c_z_rise | 156 | 509 | 3.25 | 3.2% |

### nac130_mcml_xor3_1 (draft) at ss

gain worst at input_output c_z; SSR worst at c_z_fall; skew worst at a_z_rise.

| arc (input_output_edge) | tp ps | trf ps | SSR | skew |
|---|---|---|---|---|
| a_z_fall | 472 | 1071 | 2.27 | 3.1% |
| a_z_n_fall | 487 | 1059 | 2.18 | 3.1% |
| a_z_n_rise | 355 | 774 | 2.18 | 7.1% |
| a_z_rise | 331 | 739 | 2.23 | 7.1% |
| b_z_fall | 374 | 999 | 2.67 | 4.1% |
| b_z_n_fall | 390 | 1041 | 2.67 | 4.1% |
| b_z_n_rise | 232 | 634 | 2.74 | 4.7% |
| b_z_rise | 243 | 662 | 2.73 | 4.7% |
| c_z_fall | 231 | 936 | 4.05 | 1.7% |
| c_z_n_fall | 227 | 890 | 3.91 | 1.7% |
| c_z_n_rise | 170 | 539 | 3.17 | 3.1% |
| c_z_rise | 165 | 534 | 3.24 | 3.1% |

## nac130 MCML sequential cells: setup, hold, clock-to-Q

Regenerate: `make seq-report` (runs `python -m signoff.seq_bench --report reports/mcml_seq.md`).

Each cell goes through the whole sign-off (`signoff.flow`: Magic and KLayout DRC between taps and in the abutment array, netgen LVS against `cells/schematics/`, parasitic extraction) and the sequential bench (`signoff.seq_bench`) on the extracted netlist, with a fan-out of one copy of the cell, bias: RFN / RFP at each corner from the DC point of the bias cells' extracted layouts (RFN mirror with IREF = tail current, RFP replica with VREF = VDD - swing target), clock and data differential 0.4 V with 50 ps edges, 25.0 C.

- function: a clocked stimulus (including 40 ns with the clock high and 40 ns low while D keeps switching) compared sample by sample with the Verilog model run through iverilog.
- gain: peak d(Q - Q_N)/d(D - D_N) with the cell transparent; the hold pair is the sense pair's twin, so this is the cross-coupled loop gain (limit >= 1.4; > 1 makes the hold bistable).
- clk-to-Q: clock pair crossing to Q - Q_N crossing (latch: opening edge, flip-flop: rising edge).
- setup / hold: around the capturing edge (latch: closing, flip-flop: rising), the smallest offset of a D change that still captures the right value (|Q - Q_N| >= 0.3 V half a period later), found by 3 rounds of a 10-point grid, worse data polarity.

| cell | corner | sign-off | clk-to-Q rise / fall (ps) | setup (ps) | hold (ps) | gain | swing (V) |
|---|---|---|---|---|---|---|---|
| nac130_mcml_latch_1 | tt | pass | 303 / 302 | 171 | -157 | 2.29 | 0.398 |
| nac130_mcml_latch_1 | ss | pass | 318 / 316 | 175 | -162 | 2.30 | 0.401 |

### Failures

none

(folded in from `reports/mcml_seq.md`)

## nac130 MCML converters and bias cells (issue 4)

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

### Converter delays (extracted)

Chain `nac130_inv_1 -> c2m -> nac130_mcml_buf_1 -> m2c -> nac130_inv_1 -> 2 fF`, every cell parasitic-extracted, bias from the bias cells' DC point, VDD 1.8 V. c2m: input 50 % to output-pair crossing; m2c: input-pair crossing to output 50 %. Rise/fall name the output edge.

| cell | corner | tp rise (ps) | tp fall (ps) | min c2m swing (V) |
|---|---|---|---|---|
| nac130_mcml_c2m_1 | tt | 165 | 140 | 0.407 |
| nac130_mcml_c2m_1 | ss | 175 | 144 | 0.407 |
| nac130_mcml_m2c_1 | tt | 939 | 407 | - |
| nac130_mcml_m2c_1 | ss | 821 | 545 | - |

### RFN mirror: tail current of nac130_mcml_buf_1 / IREF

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

### RFP replica bias: output swing (V) of gates biased by it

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

### Where the gates' loads run out (nominal VDD, buffer with A high)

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

### RFP loop stability (transient, extracted)

Power-up, then VREF stepped +20 mV at 3 us; 10 uA, one buffer plus C on RFP. RFP peak-to-peak (mV) over 2.5-3 us / 5.5-6 us: ~0 = settled, else it oscillates. The two-stage loop has RFP as its dominant pole, so it needs the row's load on RFP: each gate's two 0.79/1.0 um load gates add ~15 fF. Not a sign-off stage; stated condition: at least 100 fF on the RFP track besides the cell.

| corner | 20 fF | 40 fF | 100 fF | 1000 fF |
|---|---|---|---|---|
| tt | 94.3 / 61.8 | 48.5 / 19.2 | 0.0 / 0.0 | 0.0 / 0.0 |
| ss | 118.3 / 94.0 | 76.4 / 54.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| ff | 50.6 / 6.8 | 11.9 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |

### Failures

- nac130_mcml_rfn_1 sim_tt: VDD 1.62 V, IREF 20 uA: tail 0.866 x IREF (limit 10%)
- nac130_mcml_rfn_1 sim_ss: VDD 1.62 V, IREF 20 uA: tail 0.768 x IREF (limit 10%)
- nac130_mcml_rfp_1 sim_tt: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.958 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 sim_ss: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 1.104 V, target 0.4 V +/- 10%
- nac130_mcml_rfp_1 dc_ff: nac130_mcml_buf_1 VDD 1.8 V, IREF 20 uA: swing 0.689 V, target 0.4 V +/- 10%

(folded in from `reports/mcml_bias.md`)
