"""Command line: ``taperloop cells`` builds and signs off the row library."""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path


def cmd_cells(a) -> int:
    from .build import BUILD, ROOT, build_library
    from .cells import CELL_NAMES
    names = a.cells or CELL_NAMES
    bad = [n for n in names if n not in CELL_NAMES]
    if bad:
        print(f"error: unknown cell(s) {', '.join(bad)}; known: {', '.join(CELL_NAMES)}", file=sys.stderr)
        return 2
    defs = build_library()
    print(f"built {len(defs)} cells into {BUILD / 'gds'}")
    write_views(defs, ROOT / "lib")
    if a.no_signoff:
        return 0
    from .signoff.cellcheck import check_all
    from .signoff.abut import build_array
    from .signoff.drc import run_drc
    from .report import cells_md
    jobs = a.jobs or os.cpu_count() or 2
    t0 = time.time()
    results = check_all(names, jobs)
    abut = None
    if not a.cells:
        gds, top, rows = build_array(BUILD / "abut" / "tl_abut.gds")
        r = run_drc(gds, top, BUILD / "abut" / "drc")
        abut = dict(cells=sum(len(x) for x in rows), kinds=len(CELL_NAMES), markers=r.markers if r.full else -1,
                    seconds=r.seconds)
        print(f"abutment array: {abut['cells']} placements, DRC {r.markers} markers ({r.seconds:.1f} s)")
    wall = time.time() - t0
    ok = all(r["drc"].clean and r["lvs"].match for r in results) and (abut is None or abut["markers"] == 0)
    if not a.cells:
        (ROOT / "reports").mkdir(exist_ok=True)
        (ROOT / "reports" / "cells.md").write_text(cells_md(defs, results, abut, wall, jobs))
        print(f"wrote {ROOT / 'reports' / 'cells.md'}")
    summary = [dict(cell=r["cell"], drc_markers=r["drc"].markers, drc_full=r["drc"].full,
                    drc_s=round(r["drc"].seconds, 1), lvs=r["lvs"].match, lvs_s=round(r["lvs"].seconds, 1),
                    problems=r["lvs"].problems[:20]) for r in results]
    (BUILD / "signoff").mkdir(parents=True, exist_ok=True)
    (BUILD / "signoff" / "summary.json").write_text(json.dumps(dict(cells=summary, abut=abut, wall=wall), indent=1))
    print(f"sign-off {'PASSED' if ok else 'FAILED'} in {wall:.1f} s")
    return 0 if ok else 1


def write_views(defs: dict, lib: Path) -> None:
    from .views import netlist, verilog
    lib.mkdir(exist_ok=True)
    cells = list(defs.values())
    (lib / "tl.cdl").write_text(netlist.library(cells, "cdl"))
    (lib / "tl.v").write_text(verilog.library(cells))
    from .views.lef import write_lef
    write_lef(lib / "tl.lef")


def cmd_template(a) -> int:
    from .docs import template_md
    from .build import ROOT
    out = ROOT / "docs" / "template.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text(template_md())
    print(f"wrote {out}")
    return 0


def cmd_lib(a) -> int:
    from .characterise import write_libs
    from .build import ROOT
    from .views.lef import write_lef
    write_lef(ROOT / "lib" / "tl.lef")
    print(f"wrote {ROOT / 'lib' / 'tl.lef'}")
    write_libs(ROOT / "lib", jobs=a.jobs or None)
    return 0


def cmd_shifters(a) -> int:
    from .shifter_report import report
    print(f"wrote {report()}")
    return 0


def cmd_fit_ls(a) -> int:
    from .build import ROOT
    from .characterise import _pool
    from .models import ls_fit
    for f in ls_fit.fit_all(_pool):
        print(f"wrote {f}")
    print(f"wrote {ls_fit.plot(ROOT / 'reports' / 'ls_fits.png')}")
    return 0


def cmd_compare(a) -> int:
    from .compare import report
    print(f"wrote {report()}")
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="taperloop", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("cells", help="build every row cell and sign it off with the kit's DRC and LVS")
    c.add_argument("cells", nargs="*", help="only these cells (default: all, plus the abutment array)")
    c.add_argument("--no-signoff", action="store_true", help="build GDS and views only")
    c.add_argument("--jobs", type=int, default=0, help="parallel checks (default: nproc)")
    c.set_defaults(fn=cmd_cells)
    lb = sub.add_parser("lib", help="extract, characterise and write lib/tl.lef and lib/tl_<corner>_<T>.lib")
    lb.add_argument("--jobs", type=int, default=0, help="parallel simulations (default: nproc)")
    lb.set_defaults(fn=cmd_lib)
    cp = sub.add_parser("compare", help="reports/kit_compare.md: our lv cells against the kit's")
    cp.set_defaults(fn=cmd_compare)
    sh = sub.add_parser("shifters", help="reports/shifters.md: level shifters at 15 corner/temperature points")
    sh.set_defaults(fn=cmd_shifters)
    fl = sub.add_parser("fit-ls", help="refit the level shifter's beta and E_sc models from extracted variants")
    fl.set_defaults(fn=cmd_fit_ls)
    t = sub.add_parser("template", help="write docs/template.md from tech.py")
    t.set_defaults(fn=cmd_template)
    a = p.parse_args(argv)
    try:
        return a.fn(a)
    except (RuntimeError, ValueError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
