# CI: wall time and core use

Measured by `make bench-ci`: a clean clone, `bash .ci/run` in an empty HOME (installs, the suite on one worker per core, the structure checks, the unmet list), with no other work on the cores it ran on. Core use: CPU seconds over wall seconds x cores.

| cores | wall (min) | CPU (min) | core use | exit | checks | commit | date |
|---|---|---|---|---|---|---|---|
| 8 | 24.3 | 168.8 | 0.87 | 0 | 931 checks, 931 passed, 0 failed | `662d53a` | 2026-12-17 |
| 2 (taskset) | 56.8 | 112.2 | 0.99 | 0 | 935 checks, 935 passed, 0 failed | `b25fcfe` | 2026-12-17 |

### 8 cores: where the CPU went (`662d53a`)

| test module | CPU (min) |
|---|---|
| `tests/test_abut.py` | 3.0 |
| `tests/test_block.py` | 10.9 |
| `tests/test_char.py` | 36.5 |
| `tests/test_damage.py` | 1.4 |
| `tests/test_driver_layout.py` | 4.6 |
| `tests/test_drivers.py` | 70.6 |
| `tests/test_ls_fit.py` | 6.8 |
| `tests/test_lvs_damage.py` | 9.5 |
| `tests/test_polarity.py` | 4.8 |
| `tests/test_shifters.py` | 4.9 |
| `tests/test_signoff.py` | 5.7 |
| `tests/test_size.py` | 2.9 |
| the other modules | 5.5 |

Heavy runs, seconds in a slot (wall time while holding one of the machine's slots): extraction 125 runs 52.1 min, kit 119 runs 49.1 min, ngspice 1841 runs 65.9 min.

### 2 cores (taskset): where the CPU went (`b25fcfe`)

| test module | CPU (min) |
|---|---|
| `tests/test_drivers.py` | 46.4 |
| `tests/test_char.py` | 27.6 |
| `tests/test_lvs_damage.py` | 7.2 |
| `tests/test_ls_fit.py` | 4.8 |
| `tests/test_block.py` | 3.8 |
| `tests/test_signoff.py` | 3.5 |
| `tests/test_polarity.py` | 3.0 |
| `tests/test_shifters.py` | 3.0 |
| `tests/test_abut.py` | 2.5 |
| `tests/test_driver_layout.py` | 2.4 |
| `tests/test_size.py` | 1.9 |
| `tests/test_models.py` | 0.8 |
| the other modules | 3.4 |

Heavy runs, seconds in a slot (wall time while holding one of the machine's slots): extraction 125 runs 33.3 min, kit 106 runs 20.8 min, ngspice 1841 runs 52.4 min.
