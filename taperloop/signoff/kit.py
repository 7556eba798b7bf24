"""Calling the kit's run_drc.py / run_lvs.py through $PYTHON_EXE and $PDK_ROOT.

Each run has a folder of its own, held for the run (``own_run_dir``): two workers asking for the
same folder take turns.  The kit's scripts run with PYTHONHASHSEED fixed and under a last-resort
guard (taperloop.guards), whose firing is an error naming the run folder and its log."""
from __future__ import annotations

import os
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from .. import guards
from ..tech import kit_root


# (script, run folder) of every kit script run this process started, in order: the tests count
# runs with it (counts, not times)
_STARTED: list[tuple[str, Path]] = []
_STARTED_LOCK = threading.Lock()


def runs_started() -> list[tuple[str, Path]]:
    """(script name, run folder) of every kit run this process has started, in order."""
    with _STARTED_LOCK:
        return list(_STARTED)


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise RuntimeError("PYTHON_EXE must name the kit tools' Python (with klayout)")
    return exe


def deck_dir() -> Path:
    return kit_root() / "libs.tech/klayout/tech"


def run(args: list[str], log: Path, guard: float = guards.KIT) -> tuple[int, float]:
    """Run a kit script, its output into ``log`` (in the run folder); (exit code, seconds: for
    the reports only).  ``guard`` is a last-resort guard, not a limit (taperloop.guards)."""
    log.parent.mkdir(parents=True, exist_ok=True)
    what = next((Path(a).name for a in args[1:] if a.endswith(".py")), None)     # run_drc.py, run_lvs.py
    with _STARTED_LOCK:
        _STARTED.append((what or Path(args[0]).name, log.parent))
    t0 = time.time()
    with open(log, "w") as fh:
        p = guards.run(args, guard=guard, run_dir=log.parent, log=log, what=what,
                       stdout=fh, stderr=subprocess.STDOUT)
    return p.returncode, time.time() - t0


@contextmanager
def own_run_dir(d: Path):
    """Hold the run folder ``d`` (guards.own_folder) and empty it: the run is its only user."""
    with guards.own_folder(Path(d)) as d:
        yield guards.clear_folder(d)
