# CI time

`python -m signoff.ci_time --cpus 6,7`: clean clone of 3a9e8e4, `.ci/run` pinned with `taskset -c 6,7` (2 CPUs).

- wall time: **1741 s** (budget 3600 s) — within budget
- `.ci/run` exit code: 0
- venv set-up and collection (wall minus test time): 41 s

| stage (test module) | tests | failed | seconds |
|---|---:|---:|---:|
| test_views | 28 | 0 | 640 |
| test_library_signoff | 3 | 0 | 526 |
| test_block | 6 | 0 | 341 |
| test_damage | 7 | 0 | 79 |
| test_naclint_checks | 17 | 0 | 28 |
| test_mcml_figures | 3 | 0 | 23 |
| test_signoff_runners | 24 | 0 | 16 |
| test_planted_faults | 3 | 0 | 16 |
| test_bias_cells | 6 | 0 | 14 |
| test_naclint_hd | 6 | 0 | 10 |
| test_naclint_cli | 12 | 0 | 3 |
| test_naclint_readers | 14 | 0 | 2 |
| test_kit_xor | 2 | 0 | 1 |
| test_views_cellinfo | 8 | 0 | 0 |
| test_generator | 22 | 0 | 0 |
| test_seq_bench | 4 | 0 | 0 |
| test_template | 5 | 0 | 0 |
