"""Calling the kit's run_drc.py / run_lvs.py through $PYTHON_EXE and $PDK_ROOT."""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from pathlib import Path

from ..tech import kit_root


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise RuntimeError("PYTHON_EXE must name the kit tools' Python (with klayout)")
    return exe


def deck_dir() -> Path:
    return kit_root() / "libs.tech/klayout/tech"


def run(args: list[str], log: Path, timeout: int = 1200) -> tuple[int, float]:
    log.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    with open(log, "w") as fh:
        p = subprocess.run(args, stdout=fh, stderr=subprocess.STDOUT, timeout=timeout)
    return p.returncode, time.time() - t0


def fresh_dir(d: Path) -> Path:
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d
