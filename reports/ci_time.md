# CI time

`python -m signoff.ci_time --cpus 0,1`: clean clone of 5d2fcf0, `.ci/run` pinned with `taskset -c 0,1` (2 CPUs), HOME an empty folder.

- wall time: **1185 s** (budget 3600 s) — within budget
- `.ci/run` exit code: 0
- venv set-up and collection (wall minus test time): 34 s
- printed last: `unmet: 11 row(s) of tech/unmet.toml not built or not met (no release while any stands)`

| stage (test module) | tests | failed | seconds |
|---|---:|---:|---:|
| test_views | 30 | 0 | 445 |
| test_block | 6 | 0 | 286 |
| test_library_signoff | 3 | 0 | 246 |
| test_damage | 7 | 0 | 50 |
| test_bias_cells | 7 | 0 | 33 |
| test_kit_name | 14 | 0 | 28 |
| test_naclint_checks | 20 | 0 | 20 |
| test_planted_faults | 3 | 0 | 9 |
| test_signoff_runners | 24 | 0 | 9 |
| test_mcml_figures | 4 | 0 | 9 |
| test_naclint_hd | 6 | 0 | 7 |
| test_naclint_cli | 16 | 0 | 4 |
| test_naclint_readers | 14 | 0 | 2 |
| test_unmet | 14 | 0 | 0 |
| test_kit_xor | 2 | 0 | 0 |
| test_generator | 58 | 0 | 0 |
| test_views_cellinfo | 9 | 0 | 0 |
| test_seq_bench | 6 | 0 | 0 |
| test_template | 5 | 0 | 0 |
