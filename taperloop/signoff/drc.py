"""Kit DRC (full default deck, --no_density, nothing disabled); markers counted from the lyrdb.

The kit's run_drc.py gives KLayout one thread per core unless told (``--density_thr``, which sets
the thread count of every deck it runs, not of density alone); runs go one per slot
(taperloop.slots), so each gets one thread, as each ngspice does: a check's verdict does not
depend on its thread count, and eight runs of eight threads each on eight cores spent more
system time for no sooner result (measured: a driver's bench, 8 runs at once, 35.2 s against
33.7 s with one thread each)."""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from .kit import deck_dir, kit_python, own_run_dir, run


@dataclass
class DrcResult:
    top: str
    markers: int
    by_rule: dict = field(default_factory=dict)
    seconds: float = 0.0
    exit_code: int = 0
    reports: int = 0

    full: bool = False           # the merged report of both decks (main + maximal) exists

    @property
    def clean(self) -> bool:
        # a run that did not finish both decks proves nothing
        return self.markers == 0 and self.full


def reports(run_dir: Path) -> list[Path]:
    """The run's merged report of both decks, else whatever reports it wrote."""
    return sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))


def each_marker(run_dir: Path):
    """Every marker of the run's reports: (rule, the cell it is reported in, its values)."""
    for f in reports(run_dir):
        db = rdb.ReportDatabase("")
        db.load(str(f))
        for item in db.each_item():
            yield (db.category_by_id(item.category_id()).name(), db.cell_by_id(item.cell_id()).name(),
                   list(item.each_value()))


def count_markers(run_dir: Path) -> tuple[int, Counter, int]:
    by_rule = Counter(rule for rule, _, _ in each_marker(run_dir))
    return sum(by_rule.values()), by_rule, len(reports(run_dir))


def drc_args(gds: Path, top: str, run_dir: Path, *extra: str) -> list[str]:
    """The kit's run_drc.py as every DRC of ours calls it (``extra``: more of its options)."""
    return [kit_python(), str(deck_dir() / "drc/run_drc.py"), f"--path={gds}", f"--topcell={top}",
            "--no_density", "--density_thr=1", f"--run_dir={run_dir}", *extra]


def result(top: str, run_dir: Path, code: int, secs: float) -> DrcResult:
    """The verdict of a finished run in ``run_dir``: its markers by rule, and whether the merged
    report of both decks exists."""
    n, by_rule, nrep = count_markers(run_dir)
    full = any(f.name.endswith("_full.lyrdb") for f in run_dir.glob("*.lyrdb"))
    return DrcResult(top, n, dict(sorted(by_rule.items())), secs, code, nrep, full)


def run_drc(gds: Path, top: str, run_dir: Path) -> DrcResult:
    with own_run_dir(run_dir) as run_dir:
        code, secs = run(drc_args(gds, top, run_dir), run_dir / "drc.log")
        return result(top, run_dir, code, secs)
