"""Command line: ``taperloop cells`` builds and signs off the row library."""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path
from .cores import nproc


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
    jobs = a.jobs or nproc()
    t0 = time.time()
    results = check_all(names, jobs)
    abut = None
    if not a.cells:
        gds, top, rows = build_array(BUILD / "abut" / "tl_abut.gds")
        r = run_drc(gds, top, BUILD / "abut" / "drc")
        abut = dict(cells=sum(len(x) for x in rows), kinds=len(CELL_NAMES), markers=r.markers, clean=r.clean,
                    missing=r.missing, seconds=r.seconds)
        print(f"abutment array: {abut['cells']} placements, DRC {r.summary()} ({r.seconds:.1f} s)")
    wall = time.time() - t0
    ok = all(r["drc"].clean and r["lvs"].match for r in results) and (abut is None or abut["clean"])
    if not a.cells:
        (ROOT / "reports").mkdir(exist_ok=True)
        (ROOT / "reports" / "cells.md").write_text(cells_md(defs, results, abut, wall, jobs))
        print(f"wrote {ROOT / 'reports' / 'cells.md'}")
    summary = [dict(cell=r["cell"], drc_markers=r["drc"].markers, drc_full=r["drc"].full,
                    drc_missing=r["drc"].missing, drc_sheet_s=round(r["drc"].seconds, 1), lvs=r["lvs"].match,
                    lvs_s=round(r["lvs"].seconds, 1),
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


def read_spec(a):
    """The spec of ``size`` / ``loop``; SpecError on a bad value (named by its option, with how it
    was read: size.parse_value, parse_window) or one no cell name can hold."""
    from .size import Spec, parse_value, parse_window
    spec = Spec(parse_value(a.rs, "ohm", "--rs"), parse_value(a.cl, "F", "--cl"), parse_value(a.tau, "s", "--tau"),
                parse_window(a.window, "--window"), a.polarity)
    spec.cell_name()
    return spec


class OutError(ValueError):
    """An --out folder that cannot be written: the message is one line naming the path."""


def check_out(out: Path) -> Path:
    """Refuse, before any work, an output folder that is a file or cannot be written or created
    (nothing is created here: the first existing ancestor must be a writable folder)."""
    import os
    if out.exists() or out.is_symlink():
        if not out.is_dir():
            raise OutError(f"--out {out} is a file, not a folder" if out.is_file() else
                           f"--out {out} is not a folder")
        if not os.access(out, os.W_OK | os.X_OK):
            raise OutError(f"--out {out} is a folder that cannot be written")
        return out
    up = out.absolute()
    while not (up.exists() or up.is_symlink()):
        up = up.parent
    if not up.is_dir():
        raise OutError(f"--out {out} cannot be created: {up} is not a folder")
    if not os.access(up, os.W_OK | os.X_OK):
        raise OutError(f"--out {out} cannot be created: {up} cannot be written")
    return out


def read_models(a):
    from .size import Models
    from .models.fitfile import FITS
    fits = Path(a.fits) if a.fits else FITS
    if not fits.is_dir():
        raise FileNotFoundError(f"--fits {fits} is not a folder of fit files")
    return fits, Models(fits)


def size_single(spec, models):
    """The single-3.3 V driver the report compares with, and None; or None and why there is none
    (of the spec's polarity, say): the comparison only, the cross-domain driver stands without it."""
    from .size import SpecError, size_hv
    try:
        return size_hv(spec, models), None
    except SpecError as e:
        return None, str(e)


def cmd_size(a) -> int:
    """Size a cross-domain driver (and the single-3.3 V one for comparison), generate its cell,
    sign it off, write the views and the report: the model's estimate (the closed loop, ``loop``,
    verifies after extraction).  Bad input: an error, exit 2, nothing written."""
    from .build import BUILD
    from .size import check_spec, size_cv
    from . import drvcell, drvreport
    from .handover import signed_off, signoff_record, signoff_text
    spec = read_spec(a)
    name = spec.cell_name()
    out = check_out(Path(a.out) if a.out else BUILD / "runs" / name)
    _, models = read_models(a)
    check_spec(spec, models)
    t0 = time.time()
    d = size_cv(spec, models)
    single, no_single = size_single(spec, models)
    t_size = time.time() - t0
    print(f"{drvreport.ESTIMATE}: sized {name} in {t_size:.2f} s: {len(d.front)} lv + shifter + {len(d.back)} hv "
          f"stages, {d.polarity}, {d.energy * 1e3:.1f} fJ per transition (model, tt 27 C)")
    drvcell.generate(d, name)
    files = drvcell.views(d, name, out, lib=not a.no_lib)
    from .cells import build
    c = build(name)
    extra = dict(sizing_seconds=t_size, cell_area_um2=c.area, cell_width_um=c.width,
                 files={k: str(v.name) for k, v in files.items()})
    if no_single:
        extra["single_hv_missing"] = no_single
    so = None
    if not a.no_signoff:
        from .signoff.cellcheck import check_cell
        r = check_cell(name, out / "signoff")
        so = signoff_record(r["drc"], r["lvs"])
    extra["signoff"] = so
    extra["signoff_status"] = SIGNOFF_NOT_RUN if so is None else signoff_text(so)
    rec = drvreport.as_json(d, name, single, extra)
    j, m = drvreport.write(out, rec)
    print(f"wrote {', '.join(str(v) for v in files.values())}, {j}, {m}")
    print(f"sign-off: {extra['signoff_status']}")       # the last line: the verdict, or that none was run
    return 0 if a.no_signoff or signed_off(so) else 1


SIGNOFF_NOT_RUN = "NOT RUN (--no-signoff): the cell was not checked by the kit DRC or LVS"


def cmd_loop(a) -> int:
    """The closed loop for one spec: generate, extract, simulate, refit, resize."""
    from .build import BUILD
    from .characterise import _pool
    from .loop import loop
    from .size import SpecError, check_spec
    spec = read_spec(a)
    name = spec.cell_name(single=a.single)
    if a.max_iter < 1:
        raise SpecError(f"--max-iter must be at least 1, got {a.max_iter}")
    out = check_out(Path(a.out) if a.out else BUILD / "runs" / name)
    fits, models = read_models(a)
    check_spec(spec, models)               # refused here, before the loop writes its folder
    rec = loop(spec, out, _pool, max_iter=a.max_iter, fits=fits, kind="hv" if a.single else "cv")
    print(f"{name}: {rec['status']} after {rec['iterations']} iteration(s), {rec['seconds']:.0f} s; "
          f"log {out / 'loop.csv'}, plot {out / 'loop.png'}")
    for p in rec["problems"][:10]:
        print(f"  out of window: {p}")
    return handed_over(out, rec["handover"])


def handed_over(out: Path, h: dict) -> int:
    """Print what the loop handed over; 0 only for a converged driver whose cell passed the kit
    DRC and LVS."""
    print(f"handed over into {out}: {', '.join(h['files'])}")
    if h["liberty_decks"]:
        print(f"  Liberty: 6 files, {h['liberty_decks']} decks, {h['liberty_seconds']:.0f} s (a deck simulated once, "
              "then read from its cache under build/)")
    if h["signed_off"] is False:
        print("  the cell FAILED the kit DRC / LVS: see report.md")
    print(f"  status: {h['status']}")
    return 0 if h["signed_off"] else 1


def cmd_build_driver(a) -> int:
    """Rebuild exactly the cell of a loop's report.json from its recorded design; refused (exit 2,
    nothing written) when a field is missing or the design draws another cell than was recorded."""
    from .build import BUILD
    from .characterise import _pool
    from .handover import checked_spec, rebuild
    rep, spec = checked_spec(Path(a.report))             # every check before --out is made
    out = check_out(Path(a.out) if a.out else BUILD / "drivers" / spec.name)
    files = rebuild(Path(a.report), out, _pool, lib=not a.no_lib, checked=(rep, spec))
    print(f"rebuilt {spec.name} ({rep['status']}) into {out}: {', '.join(sorted(p.name for p in files.values()))}")
    return 0


def cmd_drivers(a) -> int:
    """All cases of tests/cases/drivers.csv through the loop (cross-domain and single-3.3 V);
    reports/drivers.md."""
    from .drivers_report import run_all
    md, ok = run_all(jobs=a.jobs or None, max_iter=a.max_iter)
    print(f"wrote {md}")
    return 0 if ok else 1


def size_args(p) -> None:
    from .size import CL_MAX, POLARITIES, TAU_MAX, si_text
    p.add_argument("--rs", required=True, help="source resistance, SPICE style (100meg, 1k; M is milli in SPICE "
                                               "and is refused: mega is meg)")
    p.add_argument("--cl", required=True, help=f"load capacitance (1p, 200f; a bare number is farads; at most "
                                               f"{si_text(CL_MAX, 'F')})")
    p.add_argument("--tau", required=True, help=f"10-90 %% output transition (2n; a bare number is seconds; at most "
                                                f"{si_text(TAU_MAX, 's')})")
    p.add_argument("--window", required=True, help="allowed deviation of the transition (30%% or 0.3; a bare "
                                                   "number must be a fraction)")
    p.add_argument("--polarity", choices=list(POLARITIES), default="either",
                   help="inverting (Y = !A), non-inverting (Y = A) or either: the least energy of the two "
                        "(default: either)")
    p.add_argument("--out", help="output folder (default build/runs/<cell>)")
    p.add_argument("--fits", help="folder of fit files (default: the committed fits)")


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


def cmd_fit(a) -> int:
    """Inverter models (and, unless --inverters-only, the shifter's) from extracted cells."""
    from .characterise import _pool
    from .models import inverter, model_report
    for f in inverter.fit_all(_pool):
        print(f"wrote {f}")
    if not a.inverters_only:
        cmd_fit_ls(a)
    print(f"wrote {model_report.write()}")
    return 0


def cmd_compare(a) -> int:
    from .compare import report
    print(f"wrote {report()}")
    return 0


def main(argv=None) -> int:
    from .tech import KIT, check_kit
    kit_help = f"the kit under $PDK_ROOT (default {KIT}, the only one supported)"
    p = argparse.ArgumentParser(prog="taperloop", description=__doc__)
    p.add_argument("--kit", default=KIT, help=kit_help)
    # --kit also after the command; given there, it wins
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--kit", default=argparse.SUPPRESS, help=kit_help)
    sub = p.add_subparsers(dest="cmd", required=True)

    def command(name, **k):
        return sub.add_parser(name, parents=[common], **k)

    c = command("cells", help="build every row cell and sign it off with the kit's DRC and LVS")
    c.add_argument("cells", nargs="*", help="only these cells (default: all, plus the abutment array)")
    c.add_argument("--no-signoff", action="store_true", help="build GDS and views only")
    c.add_argument("--jobs", type=int, default=0, help="parallel checks (default: nproc)")
    c.set_defaults(fn=cmd_cells)
    lb = command("lib", help="extract, characterise and write lib/tl.lef and lib/tl_<corner>_<T>.lib")
    lb.add_argument("--jobs", type=int, default=0, help="parallel simulations (default: nproc)")
    lb.set_defaults(fn=cmd_lib)
    cp = command("compare", help="reports/kit_compare.md: our lv cells against the kit's")
    cp.set_defaults(fn=cmd_compare)
    sh = command("shifters", help="reports/shifters.md: level shifters at 15 corner/temperature points")
    sh.set_defaults(fn=cmd_shifters)
    fl = command("fit-ls", help="refit the level shifter's beta and E_sc models from extracted variants")
    fl.set_defaults(fn=cmd_fit_ls)
    ft = command("fit", help="refit the inverter (and shifter) models from extracted cells; reports/models.md")
    ft.add_argument("--inverters-only", action="store_true")
    ft.set_defaults(fn=cmd_fit)
    sz = command("size", help="size a cross-domain driver, generate and sign off its cell, write views + report")
    size_args(sz)
    sz.add_argument("--no-lib", action="store_true", help="skip the Liberty characterisation")
    sz.add_argument("--no-signoff", action="store_true", help="skip kit DRC/LVS of the generated cell")
    sz.set_defaults(fn=cmd_size)
    lp = command("loop", help="closed loop: size, generate, extract, simulate, refit until sizes settle")
    size_args(lp)
    from .loop import MAX_ITER
    lp.add_argument("--max-iter", type=int, default=MAX_ITER, help=f"iteration limit (default {MAX_ITER})")
    lp.add_argument("--single", action="store_true", help="the single-3.3 V driver instead")
    lp.set_defaults(fn=cmd_loop)
    bd = command("build-driver", help="rebuild exactly the driver of a loop's report.json (its recorded design)")
    bd.add_argument("report", help="the report.json a loop wrote")
    bd.add_argument("--out", help="output folder (default build/drivers/<cell>)")
    bd.add_argument("--no-lib", action="store_true", help="skip the Liberty (characterised on the recorded grid)")
    bd.set_defaults(fn=cmd_build_driver)
    dv = command("drivers", help="every case of tests/cases/drivers.csv through the loop; reports/drivers.md")
    dv.add_argument("--max-iter", type=int, default=MAX_ITER)
    dv.add_argument("--jobs", type=int, default=0)
    dv.set_defaults(fn=cmd_drivers)
    t = command("template", help="write docs/template.md from tech.py")
    t.set_defaults(fn=cmd_template)
    a = p.parse_args(argv)
    try:
        check_kit(a.kit)                    # before any work
        return a.fn(a)
    except (RuntimeError, ValueError, KeyError, FileNotFoundError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
