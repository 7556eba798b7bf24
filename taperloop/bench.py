"""`make bench` (``python -m taperloop.bench``): wall-clock figures, written to reports/bench.md.

Timings live here, not in the tests (which bound work by counts: model evaluations, decks,
iterations).  Measured, in order:

- sizing: every case of tests/cases/drivers.csv, cross-domain and single-3.3 V, on the committed
  fits (one process): seconds and model evaluations (taperloop.size.Evaluations);
- Liberty: the set ``taperloop lib`` writes (characterise.write_libs), from scratch (empty
  simulation and extraction caches) and again from the cache it left;
- one closed loop (taperloop.loop.loop, as ``taperloop loop`` runs it), 100 MOhm, 1 pF, 2 ns
  +-30 %, cross-domain, from empty caches; and the evaluations a sizing takes on each of its
  iterations' refitted models;
- the library sign-off (signoff.cellcheck.check_all, as ``taperloop cells`` and the tests run
  it): the kit DRC and LVS of every cell in its bench, against the library's specification
  (SIGNOFF_FIGURE_S).  tests/test_signoff.py counts its runs (one DRC of the sheet, one LVS per cell).

The Liberty, loop and sign-off runs are child processes with ``TAPERLOOP_BUILD`` set to a fresh folder
under build/bench/ (and the simulation cache moved into it): the shared build/ caches are neither
read nor touched, and the folder is removed at the end (``--keep`` keeps it).  The Liberty
files go into that folder too, never into lib/.
"""
from __future__ import annotations

import argparse
import datetime as dt
import hashlib
import json
import os
import platform
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "reports" / "bench.md"
LOOP_CASE = ("100meg", "1p", "2n", "30%")
# the library's specification: the whole library signed off (kit DRC + LVS of every cell) within
# 5 minutes on 8 cores.  A figure this report compares with, not a limit any test asserts.
SIGNOFF_FIGURE_S = 300.0
SIGNOFF_FIGURE_CORES = 8


def say(msg: str) -> None:
    print(f"[bench {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def si(v: float) -> str:
    """SPICE style, as tests/cases/drivers.csv writes it: 100meg, 1k, 200f, 2n."""
    for e, p in ((1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"),
                 (1e-15, "f")):
        if v >= e * 0.999:
            return f"{v / e:g}{p}"
    return f"{v:g}"


def load() -> str:
    try:
        return "/".join(f"{x:.1f}" for x in os.getloadavg())
    except OSError:
        return "n/a"


# ---------------------------------------------------------------------------------------------
# child processes: one build folder each


def _child_setup(build: Path) -> None:
    """Check that this process's BUILD is ``build`` (TAPERLOOP_BUILD) and move the simulation
    cache into it: nothing of the shared build/ is read or written."""
    from .build import BUILD
    from . import extract
    from .spice import ngspice
    if BUILD.resolve() != build.resolve() or BUILD.resolve() == (ROOT / "build").resolve():
        raise RuntimeError(f"bench child: BUILD is {BUILD}, expected {build} (TAPERLOOP_BUILD)")
    if not str(Path(ngspice.SIM).resolve()).startswith(str(build.resolve())):
        raise RuntimeError(f"bench child: the simulation cache {ngspice.SIM} lies outside {build}")
    if not str(Path(extract.PEX).resolve()).startswith(str(build.resolve())):
        raise RuntimeError(f"bench child: the extraction cache {extract.PEX} lies outside {build}")


def _counts() -> tuple[int | None, int | None]:
    from . import extract
    from .spice import ngspice
    decks = getattr(ngspice, "decks_simulated", None)
    runs = getattr(extract, "extractions_run", None)
    return (decks() if decks else None), (runs() if runs else None)


def _heartbeat(t0: float, stop: threading.Event, every: float = 30.0) -> None:
    while not stop.wait(every):
        d, x = _counts()
        say(f"  ... {time.time() - t0:.0f} s: {d if d is not None else '?'} decks simulated, "
            f"{x if x is not None else '?'} extractions run, load {load()}")


def _timed(fn):
    t0 = time.time()
    stop = threading.Event()
    threading.Thread(target=_heartbeat, args=(t0, stop), daemon=True).start()
    try:
        return fn(), time.time() - t0
    finally:
        stop.set()


def child_lib(build: Path) -> dict:
    _child_setup(build)
    from .characterise import write_libs
    from .cores import nproc
    out = build / "liberty"
    files, secs = _timed(lambda: write_libs(out, progress=lambda m: say("  " + m)))
    decks, runs = _counts()
    digest = hashlib.sha256(b"".join(Path(f).read_bytes() for f in sorted(map(str, files)))).hexdigest()
    return dict(seconds=secs, files=len(files), decks=decks, extractions=runs, digest=digest, jobs=nproc())


def child_loop(build: Path) -> dict:
    _child_setup(build)
    from .characterise import _pool
    from .loop import loop
    from .size import Models, Spec, SpecError, parse_value, parse_window, size_cv
    rs, cl, tau, w = LOOP_CASE
    spec = Spec(parse_value(rs, "ohm"), parse_value(cl, "F"), parse_value(tau, "s"), parse_window(w))
    out = build / "loops" / spec.cell_name()
    rec, secs = _timed(lambda: loop(spec, out, _pool, kind="cv", progress=lambda m: say("  " + m)))
    decks, runs = _counts()
    # the evaluations a (global) sizing takes on each iteration's models, against the limit
    evals = []
    fits = sorted((out / "fits").glob("it*"), key=lambda p: int(p.name[2:]))
    for f in fits:
        try:
            n = size_cv(spec, Models(f), max_evaluations=None).evaluations
        except SpecError as e:
            n = getattr(e, "evaluations", None)
        evals.append((f.name, n))
        say(f"  sizing on {f.name} fits: {n:,} model evaluations" if n is not None else f"  sizing on {f.name}: -")
    import csv
    with (out / "loop.csv").open() as fh:
        iter_secs = [float(r["seconds"]) for r in csv.DictReader(fh)]
    return dict(seconds=secs, status=rec.get("status"), iterations=rec.get("iterations"),
                iter_seconds=iter_secs, decks=decks, extractions=runs,
                evaluations=evals, case=" ".join(LOOP_CASE), cell=spec.cell_name())


def child_signoff(build: Path) -> dict:
    _child_setup(build)
    from .cores import nproc
    from .signoff import kit
    from .signoff.cellcheck import check_all
    from .report import sheet_seconds
    n0 = len(kit.runs_started())
    res, secs = _timed(lambda: check_all(progress=lambda m: say("  " + m)))
    return dict(seconds=secs, cells=len(res), jobs=nproc(), kit_runs=len(kit.runs_started()) - n0,
                run_seconds=sheet_seconds(res) + sum(r["lvs"].seconds for r in res),
                clean=sum(r["drc"].clean and r["lvs"].match for r in res))


CHILDREN = {"lib": child_lib, "loop": child_loop, "signoff": child_signoff}


def run_child(part: str, build: Path) -> dict:
    build.mkdir(parents=True, exist_ok=True)
    res = build / f"{part}-result.json"
    if res.exists():
        res.unlink()
    env = dict(os.environ, TAPERLOOP_BUILD=str(build))
    p = subprocess.run([sys.executable, "-m", "taperloop.bench", "--part", part, "--build", str(build)],
                       cwd=ROOT, env=env)
    if p.returncode != 0 or not res.exists():
        raise RuntimeError(f"bench part {part} failed (exit {p.returncode}); build folder {build}")
    return json.loads(res.read_text())


# ---------------------------------------------------------------------------------------------
# the parent


def bench_sizing() -> list[dict]:
    from .drivers_report import read_cases
    from .size import MAX_EVALUATIONS_CV, MAX_EVALUATIONS_HV, Models, SpecError, check_spec, size_cv, size_hv
    models = Models()
    rows = []
    specs = read_cases()
    for i, s in enumerate(specs, 1):
        check_spec(s, models)
        r = dict(case=f"{si(s.rs)}, {si(s.cl)}, {si(s.tau)}, {s.window * 100:g}%")
        for kind, fn in (("cv", size_cv), ("hv", size_hv)):
            t0 = time.perf_counter()
            try:
                d = fn(s, models)
                ok, n = True, d.evaluations
            except SpecError as e:
                ok, n = False, getattr(e, "evaluations", None)
            r[kind] = dict(seconds=time.perf_counter() - t0, evaluations=n, sized=ok)
        rows.append(r)
        say(f"sizing {i}/{len(specs)} {r['case']}: cross-domain {r['cv']['seconds']:.2f} s "
            f"{r['cv']['evaluations']:,} evaluations{'' if r['cv']['sized'] else ' (no driver)'}, single "
            f"{r['hv']['seconds']:.2f} s {r['hv']['evaluations']:,}")
    rows.append(dict(limits=dict(cv=MAX_EVALUATIONS_CV, hv=MAX_EVALUATIONS_HV)))
    return rows


def git_state() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        return head + (" with local changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def markdown(info: dict, sizing: list[dict], lib: dict | None, loop: dict | None,
             signoff: dict | None = None) -> str:
    limits = sizing[-1]["limits"]
    rows = sizing[:-1]
    L = ["# Benchmarks", "",
         f"Generated by `make bench` (`python -m taperloop.bench`), {info['date']}, on {info['nproc']} cores "
         f"(`nproc`; {info['cpus']} CPUs in the machine), load average {info['load0']} at the start and "
         f"{info['load1']} at the end, commit {info['commit']}. Wall-clock seconds of one run: figures to "
         "compare, not limits (the tests bound work by counts).", "",
         "## Sizing (model, one process)", "",
         "Model evaluations as `taperloop.size.Evaluations` counts them (one candidate through a model: an "
         "inverter stage at the six corner/temperature points, its tt 27 C energy screen, or the shifter's "
         f"fit); limits {limits['cv']:,} (cross-domain) and {limits['hv']:,} (single-3.3 V).", "",
         "| case (R_s, C_L, tau, window) | cross-domain (s) | evaluations | single-3.3 V (s) | evaluations |", "|---|---:|---:|---:|---:|"]
    for r in rows:
        cv, hv = r["cv"], r["hv"]
        L.append(f"| {r['case']} | {cv['seconds']:.2f}{'' if cv['sized'] else ' (no driver)'} | "
                 f"{cv['evaluations']:,} | {hv['seconds']:.2f}{'' if hv['sized'] else ' (no driver)'} | "
                 f"{hv['evaluations']:,} |")
    cs = [r["cv"]["seconds"] for r in rows]
    hs = [r["hv"]["seconds"] for r in rows]
    ce = [r["cv"]["evaluations"] for r in rows]
    he = [r["hv"]["evaluations"] for r in rows]
    L += ["", f"Cross-domain {min(cs):.2f}-{max(cs):.2f} s, {min(ce):,}-{max(ce):,} evaluations "
              f"({max(ce) / limits['cv']:.0%} of the limit at most); single-3.3 V {min(hs):.2f}-{max(hs):.2f} s, "
              f"{min(he):,}-{max(he):,} evaluations ({max(he) / limits['hv']:.0%}); all 32 in {sum(cs) + sum(hs):.1f} s."]
    if lib:
        s, c = lib["scratch"], lib["cache"]
        L += ["", "## Liberty (`taperloop lib`: characterise.write_libs)", "",
              f"{s['files']} Liberty files, {s['jobs']} parallel jobs, written into the bench's own build folder.", "",
              "| run | seconds | decks simulated | extractions run |", "|---|---:|---:|---:|",
              f"| from scratch (empty simulation and extraction caches) | {s['seconds']:.1f} | {s['decks']} | "
              f"{s['extractions']} |",
              f"| from the cache it left | {c['seconds']:.1f} | {c['decks']} | {c['extractions']} |", "",
              f"The two runs wrote {'the same' if s['digest'] == c['digest'] else 'DIFFERENT'} bytes."]
    if loop:
        its = ", ".join(f"{x:.0f}" for x in loop["iter_seconds"] if x is not None)
        ev = ", ".join(f"{n}: {v:,}" if v is not None else f"{n}: -" for n, v in loop["evaluations"])
        L += ["", "## Closed loop (`taperloop.loop.loop`, as `taperloop loop` runs it)", "",
              f"`{loop['case']}` (R_s, C_L, tau, window), cross-domain, cell `{loop['cell']}`, from empty caches: "
              f"**{loop['status']}** after {loop['iterations']} iteration(s) in {loop['seconds']:.0f} s "
              f"(per iteration: {its} s); {loop['decks']} decks simulated, {loop['extractions']} extractions.", "",
              f"Model evaluations of a sizing on each iteration's refitted models (limit {limits['cv']:,}): {ev}."]
    if signoff:
        L += signoff_lines(signoff)
    return "\n".join(L) + "\n"


def signoff_lines(s: dict) -> list[str]:
    """The library sign-off's section of the report, against the library's specification."""
    if s["jobs"] < SIGNOFF_FIGURE_CORES:
        verdict = f"not judged here ({s['jobs']} jobs, fewer than its {SIGNOFF_FIGURE_CORES} cores)"
    else:
        verdict = "within it" if s["seconds"] <= SIGNOFF_FIGURE_S else "NOT within it"
    return ["", "## Library sign-off (`signoff.cellcheck.check_all`: kit DRC of every cell's bench on one sheet, kit LVS of each)", "",
            f"{s['cells']} cells, {s['kit_runs']} kit runs, {s['jobs']} parallel jobs, from a fresh build folder: "
            f"**{s['seconds']:.0f} s** wall-clock ({s['run_seconds']:.0f} s of kit runs summed); {s['clean']} of "
            f"{s['cells']} cells clean and matched.  The library's specification: the whole library within "
            f"{SIGNOFF_FIGURE_S / 60:g} min on {SIGNOFF_FIGURE_CORES} cores: {verdict}."]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m taperloop.bench", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, default=OUT, help=f"the report (default {OUT.relative_to(ROOT)})")
    ap.add_argument("--skip-lib", action="store_true", help="leave out the Liberty runs")
    ap.add_argument("--skip-loop", action="store_true", help="leave out the closed loop")
    ap.add_argument("--skip-signoff", action="store_true", help="leave out the library sign-off")
    ap.add_argument("--keep", action="store_true", help="keep the bench's build folder")
    ap.add_argument("--part", choices=tuple(CHILDREN), help=argparse.SUPPRESS)
    ap.add_argument("--build", type=Path, help=argparse.SUPPRESS)
    a = ap.parse_args(argv)
    if a.part:
        res = CHILDREN[a.part](a.build)
        (a.build / f"{a.part}-result.json").write_text(json.dumps(res))
        return 0

    from .cores import nproc
    # nproc: the cores this run may use (taperloop.cores.nproc: CPU affinity and a cgroup quota),
    # which every parallel part follows; cpus: os.cpu_count(), the machine's, recorded beside it
    info = dict(date=dt.datetime.now(dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"), nproc=nproc(),
                cpus=os.cpu_count(), load0=load(), commit=git_state(), python=platform.python_version())
    say(f"{info['date']}, nproc {info['nproc']}, load {info['load0']}, commit {info['commit']}")
    work = ROOT / "build" / "bench" / dt.datetime.now().strftime("%Y%m%d-%H%M%S")
    t0 = time.time()
    sizing = bench_sizing()
    lib = loop = signoff = None
    if not a.skip_lib:
        say(f"Liberty from scratch in {work / 'lib'} (several minutes)")
        scratch = run_child("lib", work / "lib")
        say(f"Liberty from scratch: {scratch['seconds']:.1f} s, {scratch['decks']} decks, "
            f"{scratch['extractions']} extractions")
        say("Liberty again, from that cache")
        cache = run_child("lib", work / "lib")
        say(f"Liberty from cache: {cache['seconds']:.1f} s, {cache['decks']} decks")
        lib = dict(scratch=scratch, cache=cache)
    if not a.skip_loop:
        say(f"closed loop {' '.join(LOOP_CASE)} in {work / 'loop'}")
        loop = run_child("loop", work / "loop")
        say(f"loop: {loop['status']} after {loop['iterations']} iteration(s), {loop['seconds']:.0f} s")
    if not a.skip_signoff:
        say(f"library sign-off in {work / 'signoff'}")
        signoff = run_child("signoff", work / "signoff")
        say(f"library sign-off: {signoff['seconds']:.0f} s, {signoff['kit_runs']} kit runs on {signoff['jobs']} jobs")
    if not a.keep and work.exists():          # kept for a look if a part failed (raised above)
        shutil.rmtree(work)
    info["load1"] = load()
    raw = ROOT / "build" / "bench" / "last.json"          # the figures as measured, beside the report
    raw.parent.mkdir(parents=True, exist_ok=True)
    raw.write_text(json.dumps(dict(info=info, sizing=sizing, lib=lib, loop=loop, signoff=signoff), indent=1))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(markdown(info, sizing, lib, loop, signoff))
    say(f"wrote {a.out} ({time.time() - t0:.0f} s in all)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
