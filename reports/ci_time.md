# CI time

`python -m nac130.signoff.ci_time --cpus 0,1`: clean clone of 62b35c0, `.ci/run` pinned with `taskset -c 0,1` (2 CPUs), HOME an empty folder.

- wall time: **2292 s** (budget 3600 s) — within budget
- `.ci/run` exit code: 0
- venv set-up and collection (wall minus test time): 49 s
- printed last: `unmet: 11 row(s) of tech/unmet.toml not built or not met (no release while any stands)`

| stage (test module) | tests | failed | seconds |
|---|---:|---:|---:|
| test_views | 30 | 0 | 744 |
| test_library_signoff | 3 | 0 | 578 |
| test_block | 6 | 0 | 388 |
| test_damage | 7 | 0 | 93 |
| test_naclint_bigcell | 4 | 0 | 90 |
| test_kit_name | 14 | 0 | 55 |
| test_bias_cells | 7 | 0 | 53 |
| test_install | 4 | 0 | 47 |
| test_naclint_checks | 22 | 0 | 43 |
| test_make_clean | 1 | 0 | 27 |
| test_planted_faults | 3 | 0 | 23 |
| test_mcml_figures | 4 | 0 | 21 |
| test_signoff_runners | 24 | 0 | 18 |
| test_naclint_config | 14 | 0 | 16 |
| test_naclint_hd | 8 | 0 | 15 |
| test_naclint_guide | 3 | 0 | 9 |
| test_naclint_cli | 18 | 0 | 8 |
| test_naclint_markers | 8 | 0 | 8 |
| test_naclint_readers | 14 | 0 | 4 |
| test_progress | 6 | 0 | 2 |
| test_unmet | 14 | 0 | 1 |
| test_kit_xor | 2 | 0 | 1 |
| test_generator | 58 | 0 | 0 |
| test_naclint_lvs_diff | 7 | 0 | 0 |
| test_views_cellinfo | 9 | 0 | 0 |
| test_seq_bench | 6 | 0 | 0 |
| test_template | 5 | 0 | 0 |
| test_ci_time | 2 | 0 | 0 |
