# CI: wall time and core use

Measured by `make bench-ci`: a clean clone, `bash .ci/run` in an empty HOME (installs, the suite on one worker per core, the structure checks, the unmet list), with no other work on the cores it ran on. Core use: CPU seconds over wall seconds x cores.

| cores | wall (min) | CPU (min) | core use | exit | checks | commit | date |
|---|---|---|---|---|---|---|---|
| 8 | 21.7 | 157.2 | 0.90 | 0 | 896 checks, 896 passed, 0 failed | `34532fd` | 2026-12-17 |
| 2 (taskset) | 52.6 | 102.1 | 0.97 | 2 | 911 checks, 908 passed, 3 failed | `6ae3c48` | 2026-12-17 |

### 2 cores (taskset): where the CPU went (`6ae3c48`)

| test module | CPU (min) |
|---|---|
| `tests/test_drivers.py` | 40.3 |
| `tests/test_char.py` | 22.0 |
| `tests/test_signoff.py` | 10.5 |
| `tests/test_lvs_damage.py` | 4.3 |
| `tests/test_polarity.py` | 3.6 |
| `tests/test_ls_fit.py` | 3.2 |
| `tests/test_damage.py` | 3.1 |
| `tests/test_driver_layout.py` | 3.0 |
| `tests/test_block.py` | 2.8 |
| `tests/test_shifters.py` | 2.2 |
| `tests/test_size.py` | 1.5 |
| `tests/test_abut.py` | 1.4 |
| the other modules | 2.7 |

Heavy runs, seconds in a slot (wall time while holding one of the machine's slots): extraction 125 runs 24.3 min, kit 154 runs 30.1 min, ngspice 1841 runs 44.7 min.
