"""DRC + LVS of every cell in its tap sandwich, in parallel over the machine's cores."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..build import BUILD, sandwich
from ..cells import CELL_NAMES
from ..guards import own_folder
from .drc import run_drc
from .lvs import run_lvs
from ..cores import nproc


def check_cell(name: str, root: Path = BUILD / "signoff") -> dict:
    d = root / name
    with own_folder(d):             # the bench and both runs: one worker per cell folder at a time
        gds, cdl, top = sandwich(name, d / "tb")
        drc = run_drc(gds, top, d / "drc")
        lvs = run_lvs(gds, cdl, top, d / "lvs")
    return dict(cell=name, drc=drc, lvs=lvs)


def check_all(names=None, jobs: int | None = None, progress=print) -> list[dict]:
    names = list(names or CELL_NAMES)
    jobs = jobs or nproc()
    out = []
    with ThreadPoolExecutor(max_workers=jobs) as ex:      # each check is its own kit process
        for r in ex.map(check_cell, names):
            progress(f"{r['cell']:16s} DRC {r['drc'].markers:3d} markers ({r['drc'].seconds:5.1f} s)  "
                     f"LVS {'match' if r['lvs'].match else 'FAIL':5s} ({r['lvs'].seconds:4.1f} s)")
            out.append(r)
    return out
