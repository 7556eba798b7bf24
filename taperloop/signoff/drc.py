"""Kit DRC (full default deck, --no_density, nothing disabled); markers counted from the lyrdb.

The kit's run_drc.py gives KLayout one thread per core unless told (``--density_thr``, which sets
the thread count of every deck it runs, not of density alone); runs go one per slot
(taperloop.slots), so each gets one thread, as each ngspice does: a check's verdict does not
depend on its thread count, and eight runs of eight threads each on eight cores spent more
system time for no sooner result (measured: a driver's bench, 8 runs at once, 35.2 s against
33.7 s with one thread each).

The verdict is read from one report only: the merged report of both decks (main and maximal) that
run_drc.py writes after both ran (``<layout>_<top>_full.lyrdb``; it removes the decks' own reports
once merged).  A run without it, with a report that does not load or lacks a section, or whose
merge left out a deck's report, is incomplete: its ``DrcResult`` has no marker count (``markers``
None, ``full`` False) and ``missing`` says what is missing; it is never clean."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from .kit import deck_dir, kit_python, own_run_dir, run

MERGED = "*_full.lyrdb"            # run_drc.py's merged report of both decks
SECTIONS = ("categories", "cells", "items")      # what a KLayout report database holds (and the kit's merge needs)
LEFT_OUT = "Error parsing"          # run_drc.py's log line for a deck's report its merge left out
FINISHED = "Total DRC Run time"     # run_drc.py's last log line, once both decks ran and their reports merged


class DrcReportError(RuntimeError):
    """A DRC run's report of both decks is missing or cannot be read: the message names what."""


@dataclass
class DrcResult:
    top: str
    markers: int | None          # None: the run wrote no complete report (``missing`` says why)
    by_rule: dict = field(default_factory=dict)
    seconds: float = 0.0
    exit_code: int = 0
    reports: int = 0

    full: bool = False           # the merged report of both decks (main + maximal) was read
    missing: str = ""            # why the run is incomplete ("" when ``full``)

    def __post_init__(self):
        # a marker count exists exactly for a complete run: no "0 markers" from a run without a report
        if self.full != (self.markers is not None) or self.full == bool(self.missing):
            raise ValueError(f"DrcResult of {self.top}: markers {self.markers}, full {self.full}, "
                             f"missing {self.missing!r} do not agree")

    @property
    def clean(self) -> bool:
        # a run that did not finish both decks proves nothing
        return self.full and self.markers == 0

    def summary(self) -> str:
        """'N markers', or why there is no count."""
        return f"{self.markers} markers" if self.full else f"no complete report ({self.missing})"


def incomplete(top: str, why: str, seconds: float = 0.0, exit_code: int = 0) -> DrcResult:
    """The result of a run whose report of both decks is missing or unreadable (``why``)."""
    return DrcResult(top, None, {}, seconds, exit_code, 0, False, why)


def merged_report(run_dir: Path) -> Path:
    """The run's merged report of both decks; DrcReportError naming what is missing: the merged
    report (with the reports the run left instead), a run log that is missing or does not say the
    run finished, or a deck's report the kit's merge left out."""
    run_dir = Path(run_dir)
    found = sorted(run_dir.glob(MERGED))
    if len(found) != 1:
        others = sorted(p.name for p in run_dir.glob("*.lyrdb") if p not in found)
        what = (f"{len(found)} merged reports ({', '.join(p.name for p in found)})" if found else
                f"no merged report of both decks ({MERGED})")
        raise DrcReportError(f"{run_dir}: {what}; other reports: {', '.join(others) or 'none'}")
    log = run_dir / "drc.log"
    if not log.is_file():
        raise DrcReportError(f"{run_dir}: no drc.log: whether the kit's run finished and merged both decks' "
                             "reports cannot be read")
    lines = log.read_text(errors="replace").splitlines()
    left_out = [l.strip() for l in lines if LEFT_OUT in l]
    if left_out:
        raise DrcReportError(f"{found[0]}: the kit's merge left out a deck's report: {left_out[0]}")
    if not any(FINISHED in l for l in lines):
        raise DrcReportError(f"{log}: no line {FINISHED!r}: the kit's run did not say it finished")
    return found[0]


def load_report(path: Path) -> rdb.ReportDatabase:
    """A KLayout report database with its sections; DrcReportError naming the file and what it
    lacks (an empty or cut-short file, a missing section, no rule category)."""
    path = Path(path)
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise DrcReportError(f"{path}: not a complete DRC report ({e})") from None
    lacking = [s for s in SECTIONS if root.find(s) is None]
    if root.tag != "report-database" or lacking:
        raise DrcReportError(f"{path}: not a complete DRC report (root <{root.tag}>, sections missing: "
                             f"{', '.join(lacking) or 'none'})")
    if root.find("categories/category") is None:
        raise DrcReportError(f"{path}: the DRC report lists no rule category (no deck's rules in it)")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(path))
    except RuntimeError as e:
        raise DrcReportError(f"{path}: KLayout cannot read the DRC report ({e})") from None
    return db


def each_marker(run_dir: Path):
    """Every marker of the run's merged report: (rule, the cell it is reported in, its values);
    DrcReportError when the report is missing or unreadable."""
    db = load_report(merged_report(run_dir))
    for item in db.each_item():
        yield (db.category_by_id(item.category_id()).name(), db.cell_by_id(item.cell_id()).name(),
               list(item.each_value()))


def count_markers(run_dir: Path) -> tuple[int, Counter, int]:
    """(markers, markers by rule, reports read: 1) of the run's merged report; DrcReportError
    when it is missing or unreadable."""
    by_rule = Counter(rule for rule, _, _ in each_marker(run_dir))
    return sum(by_rule.values()), by_rule, 1


def drc_args(gds: Path, top: str, run_dir: Path, *extra: str) -> list[str]:
    """The kit's run_drc.py as every DRC of ours calls it (``extra``: more of its options)."""
    return [kit_python(), str(deck_dir() / "drc/run_drc.py"), f"--path={gds}", f"--topcell={top}",
            "--no_density", "--density_thr=1", f"--run_dir={run_dir}", *extra]


def result(top: str, run_dir: Path, code: int, secs: float) -> DrcResult:
    """The verdict of a finished run in ``run_dir``: its markers by rule from the merged report of
    both decks; incomplete (no count, ``missing`` naming why) without that report, or when the kit
    exited with an error yet its report holds no marker (it exits 1 on markers only)."""
    try:
        n, by_rule, nrep = count_markers(run_dir)
    except DrcReportError as e:
        return incomplete(top, str(e), secs, code)
    if code != 0 and n == 0:
        return incomplete(top, f"the kit's run_drc.py exited {code} with no marker in its report: see "
                               f"{Path(run_dir) / 'drc.log'}", secs, code)
    return DrcResult(top, n, dict(sorted(by_rule.items())), secs, code, nrep, True)


def run_drc(gds: Path, top: str, run_dir: Path) -> DrcResult:
    with own_run_dir(run_dir) as run_dir:
        code, secs = run(drc_args(gds, top, run_dir), run_dir / "drc.log")
        return result(top, run_dir, code, secs)
