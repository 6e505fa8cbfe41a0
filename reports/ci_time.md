# CI time

`python -m signoff.ci_time --cpus 6,7`: clean clone of c9bc76f, `.ci/run` pinned with `taskset -c 6,7` (2 CPUs).

- wall time: **1723 s** (budget 3600 s) — within budget
- `.ci/run` exit code: 0
- venv set-up and collection (wall minus test time): 53 s

| stage (test module) | tests | failed | seconds |
|---|---:|---:|---:|
| test_views | 30 | 0 | 623 |
| test_library_signoff | 3 | 0 | 442 |
| test_block | 6 | 0 | 413 |
| test_damage | 7 | 0 | 77 |
| test_naclint_checks | 17 | 0 | 35 |
| test_mcml_figures | 4 | 0 | 16 |
| test_planted_faults | 3 | 0 | 16 |
| test_signoff_runners | 24 | 0 | 15 |
| test_bias_cells | 6 | 0 | 13 |
| test_naclint_hd | 6 | 0 | 12 |
| test_naclint_cli | 12 | 0 | 4 |
| test_naclint_readers | 14 | 0 | 3 |
| test_kit_xor | 2 | 0 | 1 |
| test_generator | 58 | 0 | 0 |
| test_views_cellinfo | 9 | 0 | 0 |
| test_seq_bench | 6 | 0 | 0 |
| test_template | 5 | 0 | 0 |
