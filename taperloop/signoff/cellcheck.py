"""DRC + LVS of cells in their tap rows (benches): one cell (``check_cell``: its own DRC and LVS
runs) or many (``check_all``: every bench on one DRC sheet, signoff.sheet, and an LVS run per
cell, all at once over the machine's cores)."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack
from pathlib import Path

from ..build import BUILD, sandwich
from ..cells import CELL_NAMES
from ..cores import nproc
from ..guards import own_folder
from .drc import run_drc
from .lvs import run_lvs
from .sheet import Part, run_sheet

SHEET = "sheet"             # the DRC sheet's folder under the sign-off root


def _bench_lvs(name: str, d: Path) -> tuple[Part, object]:
    gds, cdl, top = sandwich(name, d / "tb")
    return Part(name, gds, top), run_lvs(gds, cdl, top, d / "lvs")


def bench_lvs(name: str, root: Path = BUILD / "signoff") -> tuple[Part, object]:
    """The cell's bench (``<root>/<cell>/tb``) and its kit LVS (``<root>/<cell>/lvs``): (the bench
    as a sheet's part, signoff.lvs.LvsResult).  Its DRC is left to a sheet of several benches."""
    with own_folder(root / name):
        return _bench_lvs(name, root / name)


def check_cell(name: str, root: Path = BUILD / "signoff") -> dict:
    """The cell's bench through the kit DRC and LVS, each its own run under ``<root>/<cell>``."""
    d = root / name
    with own_folder(d):             # the bench and both runs: one worker per cell folder at a time
        part, lvs = _bench_lvs(name, d)
        drc = run_drc(part.gds, part.top, d / "drc")
    return dict(cell=name, drc=drc, lvs=lvs, part=part)


def check_all(names=None, jobs: int | None = None, progress=print, root: Path = BUILD / "signoff") -> list[dict]:
    """Every cell's bench on one kit DRC sheet (``<root>/sheet/drc``) and through the kit LVS in
    its folder (``<root>/<cell>/lvs``); [{cell, drc (its part of the sheet), lvs}] in order."""
    names = list(names or CELL_NAMES)
    if len(set(names)) != len(names):
        raise ValueError(f"a cell named twice: {names}")
    jobs = jobs or nproc()
    with ExitStack() as held:
        for n in names + [SHEET]:   # every folder of the sign-off: one worker at a time
            held.enter_context(own_folder(root / n))
        benches = {n: sandwich(n, root / n / "tb") for n in names}
        with ThreadPoolExecutor(max_workers=jobs) as ex:      # each run is its own kit process
            drc = ex.submit(run_sheet, [Part(n, gds, top) for n, (gds, _, top) in benches.items()],
                            root / SHEET / "drc")
            lvs = dict(zip(names, ex.map(lambda n: run_lvs(*benches[n], root / n / "lvs"), names)))
            sheet = drc.result()
    out = []
    for n in names:
        r = dict(cell=n, drc=sheet.parts[n], lvs=lvs[n])
        progress(f"{n:16s} DRC {r['drc'].summary()} (sheet of {len(names)}: {sheet.sheet.seconds:5.1f} s)  "
                 f"LVS {'match' if r['lvs'].match else 'FAIL':5s} ({r['lvs'].seconds:4.1f} s)")
        out.append(r)
    return out
