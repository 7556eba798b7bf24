# CI: wall time and core use

Measured by `make bench-ci`: a clean clone, `bash .ci/run` in an empty HOME (installs, the suite on one worker per core, the structure checks, the unmet list), with no other work on the cores it ran on. Core use: CPU seconds over wall seconds x cores.

| cores | wall (min) | CPU (min) | core use | exit | checks | commit | date |
|---|---|---|---|---|---|---|---|
| 8 | 21.7 | 157.2 | 0.90 | 0 | 896 checks, 896 passed, 0 failed | `34532fd` | 2026-12-17 |
| 2 (taskset) | 56.3 | 109.1 | 0.97 | 0 | 896 checks, 896 passed, 0 failed | `b079ec4` | 2026-12-17 |
