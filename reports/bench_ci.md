# CI: wall time and core use

Measured by `make bench-ci`: a clean clone, `bash .ci/run` in an empty HOME (installs, the suite on one worker per core, the structure checks, the unmet list), with no other work on the cores it ran on. Core use: CPU seconds over wall seconds x cores. Reference: the machine's own speed when the run was taken, a fixed ngspice deck (`bench_ci.REFERENCE_DECK`) on the run's first core before and after it (seconds, the least of three; lower is faster).

| cores | wall (min) | CPU (min) | core use | reference (s) | exit | checks | commit | date |
|---|---|---|---|---|---|---|---|---|
| 8 | 11.0 | 76.2 | 0.86 | 1.08 / 1.02 | 0 | 1374 checks, 1374 passed, 0 failed | `639aeb7` | 2026-12-18 |
| 2 (taskset) | 33.0 | 65.0 | 0.98 | 1.01 / 0.97 | 0 | 1374 checks, 1374 passed, 0 failed | `639aeb7` | 2026-12-18 |

### 8 cores: where the CPU went (`639aeb7`)

| test module | CPU (min) |
|---|---|
| `tests/test_driver_views.py` | 31.9 |
| `tests/test_char.py` | 15.7 |
| `tests/test_block.py` | 7.4 |
| `tests/test_lvs_damage.py` | 3.3 |
| `tests/test_ls_fit.py` | 2.6 |
| `tests/test_polarity.py` | 2.2 |
| `tests/test_shifters.py` | 2.1 |
| `tests/test_signoff.py` | 2.0 |
| `tests/test_driver_layout.py` | 1.5 |
| `tests/test_size.py` | 1.3 |
| `tests/test_abut.py` | 1.3 |
| `tests/test_models.py` | 0.5 |
| the other modules | 3.1 |

Heavy runs, seconds in a slot (wall time while holding one of the machine's slots): extraction 131 runs 20.1 min, kit 111 runs 14.1 min, ngspice 2188 runs 36.6 min.

### 2 cores (taskset): where the CPU went (`639aeb7`)

| test module | CPU (min) |
|---|---|
| `tests/test_driver_views.py` | 29.6 |
| `tests/test_char.py` | 15.4 |
| `tests/test_lvs_damage.py` | 3.0 |
| `tests/test_ls_fit.py` | 2.2 |
| `tests/test_block.py` | 2.1 |
| `tests/test_polarity.py` | 1.9 |
| `tests/test_shifters.py` | 1.6 |
| `tests/test_signoff.py` | 1.5 |
| `tests/test_driver_layout.py` | 1.4 |
| `tests/test_size.py` | 1.1 |
| `tests/test_abut.py` | 1.1 |
| `tests/test_models.py` | 0.4 |
| the other modules | 2.7 |

Heavy runs, seconds in a slot (wall time while holding one of the machine's slots): extraction 131 runs 17.4 min, kit 111 runs 10.5 min, ngspice 2188 runs 34.4 min.
