"""Kit LVS (run_lvs.py --run_mode=deep); the verdict is read from the lvsdb, never the exit code."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .kit import deck_dir, kit_python, own_run_dir, run


@dataclass
class LvsResult:
    top: str
    match: bool
    seconds: float = 0.0
    problems: list = field(default_factory=list)


def read_lvsdb(path: Path) -> tuple[bool, list[str]]:
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    problems = []
    ok = True
    for cp in xref.each_circuit_pair():
        st = cp.status()
        if st not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.Skipped):
            ok = False
            a, b = cp.first(), cp.second()
            problems.append(f"circuit {a.name if a else '-'} / {b.name if b else '-'}: {st}")
            for dp in xref.each_device_pair(cp):
                if dp.status() != kdb.NetlistCrossReference.Match:
                    da, db = dp.first(), dp.second()
                    problems.append(f"  device {da.expanded_name() if da else '-'} / "
                                    f"{db.expanded_name() if db else '-'}: {dp.status()}")
            for np_ in xref.each_net_pair(cp):
                if np_.status() != kdb.NetlistCrossReference.Match:
                    na, nb = np_.first(), np_.second()
                    problems.append(f"  net {na.expanded_name() if na else '-'} / "
                                    f"{nb.expanded_name() if nb else '-'}: {np_.status()}")
        # stricter than the deck: a schematic pin must pair with the layout net of its name
        # (a top circuit's pins are otherwise not enforced, so a cut input would pass)
        for np_ in xref.each_net_pair(cp):
            na, nb = np_.first(), np_.second()
            if nb is not None and nb.pin_count() > 0 and (na is None or na.name != nb.name):
                ok = False
                problems.append(f"  pin {nb.name}: paired with layout net "
                                f"{na.expanded_name() if na else 'none'}")
    if xref.circuit_count() == 0:
        ok = False
        problems.append("no circuits compared")
    return ok, problems


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> LvsResult:
    with own_run_dir(run_dir) as run_dir:
        args = [kit_python(), str(deck_dir() / "lvs/run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
                f"--topcell={top}", "--run_mode=deep", "--top_lvl_pins", f"--run_dir={run_dir}"]
        code, secs = run(args, run_dir / "lvs.log")
        dbs = sorted(run_dir.glob("*.lvsdb"))
        if not dbs:
            return LvsResult(top, False, secs, [f"no lvsdb written (exit {code}); see {run_dir / 'lvs.log'}"])
        ok, problems = read_lvsdb(dbs[0])
        return LvsResult(top, ok, secs, problems)
