"""Calling the kit's run_drc.py / run_lvs.py through $PYTHON_EXE and $PDK_ROOT.

Each run has a folder of its own, held for the run (``own_run_dir``): two workers asking for the
same folder take turns.  The kit's scripts run with PYTHONHASHSEED fixed and under a last-resort
guard (taperloop.guards), whose firing is an error naming the run folder and its log.

A run is cached by its inputs (``run_key``: the script and its arguments, each input file by name
and content, the run folder left out) under ``build/kit/<key>/``: a second request for the same
check -- the same cell signed off by two tests -- gets the first run's output copied into its own
run folder instead of running the kit again.  Only real runs hold a slot and enter the ledger
(taperloop.slots), keyed by the same key."""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from .. import guards
from ..build import BUILD
from ..slots import heavy_run
from ..tech import kit_root


CACHE = BUILD / "kit"
CACHE_VERSION = "1"       # bump when what a run writes, or how it is read, changes

# (script, run folder) of every kit run this process was asked for (run from scratch or served from
# the cache), in order: the tests count requests with it (counts, not times)
_STARTED: list[tuple[str, Path]] = []
_STARTED_LOCK = threading.Lock()


def runs_started() -> list[tuple[str, Path]]:
    """(script name, run folder) of every kit run this process was asked for, in order."""
    with _STARTED_LOCK:
        return list(_STARTED)


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise RuntimeError("PYTHON_EXE must name the kit tools' Python (with klayout)")
    return exe


def deck_dir() -> Path:
    return kit_root() / "libs.tech/klayout/tech"


def run_key(args: list[str]) -> str:
    """The key of a kit run: the script and its arguments, every argument naming a file by the
    file's name and content (not its folder), the run folder left out."""
    h = hashlib.sha256(CACHE_VERSION.encode())
    for a in args:
        if a.startswith("--run_dir="):
            continue
        opt, eq, val = a.partition("=") if a.startswith("--") else ("", "", a)
        f = Path(val)
        if val and f.is_file() and f.suffix != ".py" and f.name != Path(args[0]).name:
            h.update(f"\0{opt}{eq}{f.name}\0".encode())
            h.update(f.read_bytes())
        else:
            h.update(f"\0{a}\0".encode())
    return h.hexdigest()[:20]


def _copy_into(src: Path, dst: Path) -> None:
    for p in src.iterdir():
        if p.name in (".lock", "meta.json"):
            continue
        (shutil.copytree if p.is_dir() else shutil.copy2)(p, dst / p.name)


def run(args: list[str], log: Path, guard: float = guards.KIT) -> tuple[int, float]:
    """Run a kit script, its output into ``log`` (in the run folder, which the caller holds and has
    emptied); (exit code, seconds of the run: for the reports only).  Served from the cache when
    the same inputs ran before (the run's folder copied in).  ``guard`` is a last-resort guard, not
    a limit (taperloop.guards)."""
    log.parent.mkdir(parents=True, exist_ok=True)
    what = next((Path(a).name for a in args[1:] if a.endswith(".py")), None)     # run_drc.py, run_lvs.py
    with _STARTED_LOCK:
        _STARTED.append((what or Path(args[0]).name, log.parent))
    key = run_key(args)
    with guards.own_folder(CACHE / key) as cached:
        meta = cached / "meta.json"
        if meta.exists():
            _copy_into(cached, log.parent)
            m = json.loads(meta.read_text())
            return m["exit"], m["seconds"]
        with heavy_run("kit", f"{what} {key}", str(log.parent)), open(log, "w") as fh:
            t0 = time.time()              # the run's own time, from when it holds its slot
            p = guards.run(args, guard=guard, run_dir=log.parent, log=log, what=what,
                           stdout=fh, stderr=subprocess.STDOUT)
            secs = time.time() - t0
        guards.clear_folder(cached)
        _copy_into(log.parent, cached)
        meta.write_text(json.dumps(dict(exit=p.returncode, seconds=secs, args=args)) + "\n")
        return p.returncode, secs


@contextmanager
def own_run_dir(d: Path):
    """Hold the run folder ``d`` (guards.own_folder) and empty it: the run is its only user."""
    with guards.own_folder(Path(d)) as d:
        yield guards.clear_folder(d)
