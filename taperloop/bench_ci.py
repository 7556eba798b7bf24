"""`make bench-ci` (``python -m taperloop.bench_ci``): CI's own wall time and core use, measured as CI
runs: a clean clone of HEAD with ``../shared`` beside it, ``bash .ci/run`` in an empty HOME, once on
every core this process may use and once pinned to two (``taskset``).  Written to
reports/bench_ci.md.

Core use = CPU seconds of the run and all it started (``wait4``'s rusage of the child, which counts
every waited-for descendant) over wall seconds x cores: 1.0 would keep every core busy all the
time.  Timings live here; the tests hold the suite's structure by count
(tests/after/test_suite_structure.py).
"""
from __future__ import annotations

import argparse
import datetime as dt
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from .cores import nproc

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "reports" / "bench_ci.md"
RECORD = ROOT / "reports" / "bench_ci.json"      # every plan's last run; --only replaces one


def clean_clone(dest: Path) -> Path:
    """HEAD cloned into ``dest/main`` with the shared folder beside it, as CI lays it out."""
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    subprocess.run(["git", "clone", "-q", str(ROOT), str(dest / "main")], check=True)
    shared = ROOT.parent / "shared"
    if shared.is_dir():
        shutil.copytree(shared, dest / "shared")
    return dest / "main"


def run_ci(clone: Path, cores: list[int] | None) -> dict:
    """``bash .ci/run`` in ``clone`` (pinned to ``cores`` if given) with an empty HOME; wall and
    CPU seconds, the exit code and the closing lines."""
    home = tempfile.mkdtemp(prefix="ci-home-")
    env = dict(os.environ, HOME=home, CI="true")
    cmd = ["bash", ".ci/run"]
    if cores is not None:
        cmd = ["taskset", "-c", ",".join(map(str, cores))] + cmd
    log = clone.parent / "ci.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        p = subprocess.Popen(cmd, cwd=clone, env=env, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, ru = os.wait4(p.pid, 0)
    wall = time.monotonic() - t0
    shutil.rmtree(home, ignore_errors=True)
    text = log.read_text(errors="replace")
    m = re.search(r"^(\d+) checks, (\d+) passed, (\d+) failed", text, re.M)
    n = len(cores) if cores is not None else nproc()
    cpu = ru.ru_utime + ru.ru_stime
    return dict(cores=n, pinned=cores is not None, wall_s=wall, cpu_s=cpu, use=cpu / (wall * n),
                exit=os.waitstatus_to_exitcode(status), checks=m.group(0) if m else "(no table)", log=str(log))


# The machine's own speed beside each measurement: the same fixed deck (eight lv inverters, 100 ns
# with the characterisation settings) on the first core the run used, before the run and after it,
# the least of REF_RUNS each.  This machine's CPUs are shared with work outside it: one
# characterisation deck (tl_ls_up_iso, one load) took 0.54 s at 19:00 and 1.0 s at 21:40 the same
# day, the machine otherwise idle both times; a wall time is read beside the reference taken with it.
REF_RUNS = 3
REFERENCE_DECK = """* bench_ci reference: eight lv inverters in a chain
.lib cornerMOSlv.lib mos_tt
.temp 27
.option reltol=1e-4 trtol=1 chgtol=1e-16 method=gear
.subckt tl_ref_inv a y vdd
Xn y a 0 0 sg13_lv_nmos w=1u l=0.13u
Xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
Vdd vdd 0 1.2
Vin n0 0 pulse(0 1.2 1n 100p 100p 10n 20n)
""" + "".join(f"X{i} n{i} n{i + 1} vdd tl_ref_inv\n" for i in range(8)) + """C1 n8 0 20f
.tran 1n 100n 0 1n
.meas tran chain_delay TRIG v(n0) VAL=0.6 RISE=1 TARG v(n8) VAL=0.6 RISE=1
.end
"""


def reference_seconds(cores: list[int] | None) -> float:
    """The least wall seconds of REF_RUNS runs of REFERENCE_DECK (pinned to ``cores`` if given),
    with the kit's start-up file and one thread, as every deck of ours runs."""
    from .guards import tool_env
    from .spice.ngspice import spiceinit
    with tempfile.TemporaryDirectory(prefix="ci-ref-") as d:
        (Path(d) / ".spiceinit").write_text(spiceinit())
        (Path(d) / "ref.sp").write_text(REFERENCE_DECK)
        cmd = ["ngspice", "-b", "ref.sp"]
        if cores is not None:
            cmd = ["taskset", "-c", str(cores[0])] + cmd
        best = None
        for _ in range(REF_RUNS):
            t0 = time.monotonic()
            p = subprocess.run(cmd, cwd=d, env=tool_env(), capture_output=True, text=True)
            if p.returncode != 0:
                raise RuntimeError(f"the reference deck failed: {p.stderr[-400:]}")
            t = time.monotonic() - t0
            best = t if best is None else min(best, t)
    return round(best, 3)


def cpu_shares(clone: Path, top: int = 12) -> dict:
    """Where a run's time went, from the clone's ledger (taperloop.slots): CPU seconds per test
    module (each worker and the tools it waited for; tests/conftest.py), the greatest ``top``
    first, and the seconds heavy runs held a slot, per kind."""
    led = clone / "build" / "ledger"
    mods: dict[str, float] = {}
    for f in sorted(led.glob("cpu-*.json")):
        for m, s in json.loads(f.read_text()).items():
            mods[m] = mods.get(m, 0.0) + s
    slots = {}
    for f in sorted(led.glob("*.times")):
        rows = [float(l.split(" ", 1)[0]) for l in f.read_text().splitlines() if l.strip()]
        slots[f.stem] = dict(runs=len(rows), seconds=round(sum(rows), 1))
    ranked = sorted(mods.items(), key=lambda kv: (-kv[1], kv[0]))
    return dict(cpu_by_module={m: round(s, 1) for m, s in ranked[:top]},
                cpu_other_modules=round(sum(s for _, s in ranked[top:]), 1), slot_seconds=slots)


def cpu_share_lines(name: str, r: dict) -> list[str]:
    b = r.get("cpu_shares")
    if not b:
        return []
    out = ["", f"### {name}: where the CPU went (`{r['commit']}`)", "",
           "| test module | CPU (min) |", "|---|---|"]
    out += [f"| `{m}` | {s / 60:.1f} |" for m, s in b["cpu_by_module"].items()]
    out.append(f"| the other modules | {b['cpu_other_modules'] / 60:.1f} |")
    out += ["", "Heavy runs, seconds in a slot (wall time while holding one of the machine's slots): " +
            ", ".join(f"{k} {v['runs']} runs {v['seconds'] / 60:.1f} min" for k, v in b["slot_seconds"].items()) + "."]
    return out


def markdown(runs: list[dict]) -> str:
    out = ["# CI: wall time and core use", "",
           "Measured by `make bench-ci`: a clean clone, `bash .ci/run` in an empty HOME (installs, the "
           "suite on one worker per core, the structure checks, the unmet list), with no other work on the "
           "cores it ran on. Core use: CPU seconds over wall seconds x cores. Reference: the machine's own "
           "speed when the run was taken, a fixed ngspice deck (`bench_ci.REFERENCE_DECK`) on the run's first "
           "core before and after it (seconds, the least of three; lower is faster).", "",
           "| cores | wall (min) | CPU (min) | core use | reference (s) | exit | checks | commit | date |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in runs:
        ref = " / ".join(f"{x:.2f}" for x in r["reference_s"]) if r.get("reference_s") else "-"
        out.append(f"| {r['cores']}{' (taskset)' if r['pinned'] else ''} | {r['wall_s'] / 60:.1f} | "
                   f"{r['cpu_s'] / 60:.1f} | {r['use']:.2f} | {ref} | {r['exit']} | {r['checks']} | "
                   f"`{r['commit']}` | {r['date']} |")
    for r in runs:
        out += cpu_share_lines(f"{r['cores']} cores{' (taskset)' if r['pinned'] else ''}", r)
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    a = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    a.add_argument("--only", choices=("all", "pinned"), help="one run: on every core, or pinned to two")
    a = a.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    plans = {"all": None, "pinned": [0, 1]}
    record = json.loads(RECORD.read_text()) if RECORD.exists() else {}
    ok = True
    for name, cores in plans.items():
        if a.only and a.only != name:
            continue
        clone = clean_clone(ROOT / "build" / "bench" / f"ci-{name}")
        print(f"ci bench: {name}: .ci/run in {clone}", file=sys.stderr)
        ref_before = reference_seconds(cores)
        r = run_ci(clone, cores)
        r["reference_s"] = [ref_before, reference_seconds(cores)]
        r.pop("log")
        r["cpu_shares"] = cpu_shares(clone)
        record[name] = dict(r, commit=commit, date=dt.date.today().isoformat())
        ok &= r["exit"] == 0
        print(f"ci bench: {r}", file=sys.stderr)
    RECORD.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    OUT.write_text(markdown([record[k] for k in plans if k in record]))
    print(f"wrote {OUT}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
