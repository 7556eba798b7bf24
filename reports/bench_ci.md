# CI: wall time and core use

Measured by `make bench-ci`: a clean clone, `bash .ci/run` in an empty HOME (installs, the suite on one worker per core, the structure checks, the unmet list), with no other work on the cores it ran on. Core use: CPU seconds over wall seconds x cores. Reference: the machine's own speed when the run was taken, a fixed ngspice deck (`bench_ci.REFERENCE_DECK`) on the run's first core before and after it (seconds, the least of three; lower is faster).

| cores | wall (min) | CPU (min) | core use | reference (s) | exit | checks | commit | date |
|---|---|---|---|---|---|---|---|---|
| 8 | 15.2 | 106.1 | 0.87 | 1.75 / 1.32 | 0 | 935 checks, 935 passed, 0 failed | `737c1d9` | 2026-12-17 |
| 2 (taskset) | 36.6 | 72.4 | 0.99 | 1.18 / 1.11 | 0 | 935 checks, 935 passed, 0 failed | `737c1d9` | 2026-12-17 |

### 8 cores: where the CPU went (`737c1d9`)

| test module | CPU (min) |
|---|---|
| `tests/test_abut.py` | 2.3 |
| `tests/test_block.py` | 8.4 |
| `tests/test_char.py` | 21.9 |
| `tests/test_damage.py` | 1.0 |
| `tests/test_driver_layout.py` | 2.4 |
| `tests/test_drivers.py` | 44.7 |
| `tests/test_ls_fit.py` | 4.0 |
| `tests/test_lvs_damage.py` | 5.3 |
| `tests/test_polarity.py` | 2.9 |
| `tests/test_shifters.py` | 3.0 |
| `tests/test_signoff.py` | 3.7 |
| `tests/test_size.py` | 1.7 |
| the other modules | 2.9 |

Heavy runs, seconds in a slot (wall time while holding one of the machine's slots): extraction 125 runs 33.2 min, kit 106 runs 22.3 min, ngspice 1841 runs 45.3 min.

### 2 cores (taskset): where the CPU went (`737c1d9`)

| test module | CPU (min) |
|---|---|
| `tests/test_drivers.py` | 30.7 |
| `tests/test_char.py` | 18.0 |
| `tests/test_lvs_damage.py` | 3.6 |
| `tests/test_ls_fit.py` | 2.9 |
| `tests/test_block.py` | 2.5 |
| `tests/test_polarity.py` | 2.2 |
| `tests/test_shifters.py` | 2.0 |
| `tests/test_driver_layout.py` | 1.9 |
| `tests/test_signoff.py` | 1.9 |
| `tests/test_size.py` | 1.4 |
| `tests/test_abut.py` | 1.3 |
| `tests/test_models.py` | 0.6 |
| the other modules | 2.2 |

Heavy runs, seconds in a slot (wall time while holding one of the machine's slots): extraction 125 runs 21.1 min, kit 106 runs 12.2 min, ngspice 1841 runs 35.6 min.
