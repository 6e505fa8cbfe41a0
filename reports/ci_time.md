# CI time

`python -m signoff.ci_time --cpus 6,7`: clean clone of ed6ead5, `.ci/run` pinned with `taskset -c 6,7` (2 CPUs).

- wall time: **900 s** (budget 3600 s) — within budget
- `.ci/run` exit code: 0
- venv set-up and collection (wall minus test time): 33 s

| stage (test module) | tests | failed | seconds |
|---|---:|---:|---:|
| test_views | 27 | 0 | 296 |
| test_library_signoff | 3 | 0 | 286 |
| test_block | 6 | 0 | 152 |
| test_damage | 7 | 0 | 61 |
| test_naclint_checks | 17 | 0 | 19 |
| test_mcml_figures | 3 | 0 | 11 |
| test_planted_faults | 3 | 0 | 11 |
| test_signoff_runners | 23 | 0 | 10 |
| test_naclint_hd | 6 | 0 | 8 |
| test_bias_cells | 6 | 0 | 7 |
| test_naclint_cli | 12 | 0 | 2 |
| test_naclint_readers | 14 | 0 | 2 |
| test_kit_xor | 2 | 0 | 0 |
| test_views_cellinfo | 8 | 0 | 0 |
| test_generator | 21 | 0 | 0 |
| test_seq_bench | 4 | 0 | 0 |
| test_template | 5 | 0 | 0 |
