"""How many processes to run at once: the CPUs this process may use (affinity, as `nproc`
reports), capped by a cgroup v2 CPU quota where one is set (containers, CI runners)."""
from __future__ import annotations

import math
import os
from pathlib import Path


def _quota(path: Path = Path("/sys/fs/cgroup/cpu.max")) -> int | None:
    try:
        q, period = path.read_text().split()[:2]
    except (OSError, ValueError):
        return None
    if q == "max":
        return None
    return max(1, math.floor(int(q) / int(period)))


def nproc() -> int:
    n = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 2)
    q = _quota()
    return max(1, min(n, q) if q else n)


if __name__ == "__main__":           # `python -m taperloop.cores`: the count, for make and CI
    print(nproc())
