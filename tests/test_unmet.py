"""The one list of unmet figures (UNMET.md) held to measurements.

Every row has a probe: a function that measures the row's figure (cheaply, under a minute) or,
where measuring it takes a long run, reads the committed report that run wrote, or, for a row of
the specification not built yet, looks for the thing itself.  ``check_row`` then fails when an unmet
figure is missing from the list *and* when a met figure is still in it.  Probes that need a run
another test module already makes (the routed block, the closed loops) live in that module
(``ELSEWHERE``).  The list's mechanics are shown to catch a removed row, a stale row and a
malformed list on damaged copies (tests/damage/unmet.py); ``make release`` is shown to refuse.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from damage import readers
from damage import unmet as damaged

from taperloop import unmet
from taperloop.unmet import RowMismatch, UnmetListError, check_row

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib"
REPORTS = ROOT / "reports"
BLOCK_CFG = ROOT / "tests" / "cases" / "block" / "config.mk"


# ---- probes: (met, what was measured) -------------------------------------------------------
def _kit_lib_cell(cell: str, lib: str = "sg13g2_stdcell_typ_1p20V_25C.lib"):
    """One cell of the kit's stdcell Liberty, parsed with our reader (the header and that cell)."""
    from taperloop.tech import kit_root
    from taperloop.views import liberty
    text = (kit_root() / "libs.ref/sg13g2_stdcell/lib" / lib).read_text()
    m = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)", text, re.M)
    assert m, f"{cell} not in the kit's {lib}"
    depth, k = 0, text.index("{", m.start())
    for k in range(k, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
    first = re.search(r"^\s*cell\s*\(", text, re.M).start()
    return liberty.parse(text[:first] + text[m.start():k + 1] + "\n}\n")


def _mean_delay_ps(lib, cell: str, slew_ns: float = 0.05, load_pf: float = 0.1) -> float:
    from taperloop.views import liberty
    t = liberty.arc_tables(lib, cell)
    return 1e3 * sum(liberty.interpolate(*t[k], slew_ns, load_pf) for k in ("cell_rise", "cell_fall")) / 2


def _our_lib(name: str = "tl_tt_27C.lib"):
    from taperloop.views import liberty
    return liberty.parse((LIB / name).read_text())


def _against_kit(ours: str, kit: str) -> tuple[bool, str]:
    """Our lv cell's Liberty delay (tt 27 C) against the kit cell's (typ 1.20 V 25 C), both from
    extracted characterisations, at a 50 ps input and 100 fF."""
    a, b = _mean_delay_ps(_our_lib(), ours), _mean_delay_ps(_kit_lib_cell(kit), kit)
    return a <= b, f"{ours} {a:.0f} ps, {kit} {b:.0f} ps (Liberty, 50 ps, 100 fF, mean of rise and fall)"


def probe_inv4_delay():
    return _against_kit("tl_lv_inv_4", "sg13g2_inv_4")


def probe_buf2_delay():
    met2, m2 = _against_kit("tl_lv_buf_2", "sg13g2_buf_2")
    met4, m4 = _against_kit("tl_lv_buf_2", "sg13g2_buf_4")
    return met2 and met4, f"{m2}; against sg13g2_buf_4: {m4.split(', ', 1)[1]}"


def probe_lv_drives_built():
    from taperloop.cells import CELL_NAMES
    want = ["tl_lv_inv_8", "tl_lv_buf_4"]
    missing = [n for n in want if n not in CELL_NAMES]
    return not missing, f"not in the library: {', '.join(missing) or 'none'}"


def probe_ls_cc_area():
    import klayout.db as kdb
    from taperloop.tech import kit_root
    from taperloop.views.lef import read_lef
    w, h = read_lef((LIB / "tl.lef").read_text())["tl_ls_up_cc"]["size"]
    ly = kdb.Layout()
    ly.read(str(kit_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"))
    box = ly.cell("sg13g2_LevelUp").dbbox()
    ratio = w * h / (box.width() * box.height())
    # the library's specification: tl_ls_up_cc at most 1/3 of sg13g2_LevelUp's bounding box
    return ratio <= 1 / 3, f"{w * h:.1f} um2 = {ratio:.2f} x sg13g2_LevelUp's bounding box ({box.width() * box.height():.1f} um2)"


def _shifters_row(cell: str, point: str) -> list[str]:
    for line in (REPORTS / "shifters.md").read_text().splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) > 3 and c[0] == f"{cell} (kpex)" and c[1] == point:
            return c
    raise AssertionError(f"no row {cell} {point} in reports/shifters.md")


def probe_ls_cc_speed():
    def mean(cell):
        r, f = (float(x) for x in _shifters_row(cell, "tt 27")[3].split("/"))
        return (r + f) / 2
    a, b = mean("tl_ls_up_cc"), mean("sg13g2_LevelUp")
    return a <= b, f"mean delay {a:.0f} ps against sg13g2_LevelUp {b:.0f} ps (tt 27 C, 50 fF; reports/shifters.md)"


def probe_200f_10n_cross_domain():
    from taperloop.size import Models, SpecError, Spec, size_cv
    try:
        d = size_cv(Spec(1e8, 200e-15, 10e-9, 0.3), Models())
    except SpecError as e:
        return False, f"the sizer refuses: {str(e)[:90]}"
    return True, f"sized: {len(d.front)} lv + shifter + {len(d.back)} hv stages"


def _drivers_row(rs: str, cl: str, tau: str) -> list[str]:
    """The row of reports/drivers.md for one case (columns: case, R_s, C_L, spec ...)."""
    for line in (REPORTS / "drivers.md").read_text().splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) > 12 and c[1] == rs and c[2] == cl and c[3].startswith(f"{tau} ("):
            return c
    raise AssertionError(f"no case R_s {rs}, C_L {cl}, {tau} ns in reports/drivers.md")


def probe_200f_10n_single_loop():
    single = _drivers_row("1e+08", "0.2 pF", "10")[12]
    return single.startswith("converged"), f"single-3.3 V loop: {single} (reports/drivers.md)"


def probe_10meg_5p_1n_single_loop():
    single = _drivers_row("1e+07", "5 pF", "1")[12]
    return single.startswith("converged"), f"single-3.3 V loop: {single} (reports/drivers.md)"


def _cli_has(*argv: str) -> bool:
    from taperloop import cli
    try:
        cli.main(list(argv))
    except SystemExit as e:
        return e.code == 0
    return True


def probe_io_pad_drivers():
    built = _cli_has("pad", "--help")
    return built, "`taperloop pad` " + ("exists" if built else "does not exist: no driver sized for an sg13g2_io pad")


def probe_monte_carlo():
    built = _cli_has("mc", "--help")
    return built, "`taperloop mc` " + ("exists" if built else "does not exist: no Monte Carlo run")


def probe_pvt_liberty():
    want = ["tl_typ_1p20V_3p30V_25C.lib", "tl_slow_1p08V_3p00V_125C.lib", "tl_fast_1p32V_3p60V_m40C.lib"]
    missing = [n for n in want if not (LIB / n).exists()]
    return not missing, f"lib/ has {len(list(LIB.glob('*.lib')))} Liberty files; missing: {', '.join(missing) or 'none'}"


def _config_value(name: str) -> str:
    m = re.search(rf"^export\s+{name}\s*\+?=\s*(.*)$", BLOCK_CFG.read_text(), re.M)
    return m.group(1).strip() if m else ""


def probe_block_fast_corner():
    fast = _config_value("ADDITIONAL_FAST_LIBS")
    met = bool(fast) and "_tt_" not in fast and "fast" in fast
    return met, f"ADDITIONAL_FAST_LIBS = {' '.join(Path(x).name for x in fast.split())}"


def probe_block_repair():
    off = [k for k in ("SKIP_INCREMENTAL_REPAIR", "SKIP_CTS_REPAIR_TIMING", "SKIP_LAST_GASP")
           if _config_value(k) == "1"]
    dont_use = "tl_*" in _config_value("DONT_USE_CELLS")
    return not off and not dont_use, f"off in config.mk: {', '.join(off) or 'none'}; our cells dont_use: {dont_use}"


def _liberty_values(text: str, group: str) -> list[float]:
    out = []
    for m in re.finditer(rf"\b{group}\s*\([^)]*\)\s*\{{(.*?)\}}", text, re.S):
        v = re.search(r"values\s*\((.*?)\)\s*;", m.group(1), re.S)
        if v:
            out += [float(x) for x in re.findall(r"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?", v.group(1))]
    return out


def probe_internal_power_sign():
    text = (LIB / "tl_tt_27C.lib").read_text()
    neg = [x for g in ("rise_power", "fall_power") for x in _liberty_values(text, g) if x < 0]
    return not neg, f"{len(neg)} negative internal-power entries in tl_tt_27C.lib (the kit's are all >= 0)"


def probe_liberty_crosscheck():
    f = ROOT / "tests" / "test_liberty_xcheck.py"
    return f.exists(), ("an independent check of every Liberty entry type " +
                        ("exists" if f.exists() else "is not built (only one off-grid arc per cell is re-simulated)"))


def probe_gates_registry():
    f = ROOT / "taperloop" / "gates.py"
    return f.exists(), "taperloop/gates.py " + ("exists" if f.exists() else "does not exist: limits are spread over the checks")


def probe_block_spec():
    found = sorted(p.name for p in (ROOT / "tests/cases/block").glob("spec.*"))
    return bool(found), f"block spec file: {', '.join(found) or 'none'}"


def probe_lef_antenna():
    text = (LIB / "tl.lef").read_text()
    n = len(re.findall(r"\bANTENNA(GATE|DIFF)AREA\b", text))
    return n > 0, f"{n} ANTENNAGATEAREA / ANTENNADIFFAREA statements in lib/tl.lef"


def probe_licence_version():
    lic = (ROOT / "LICENSE").exists()
    ver = _cli_has("--version")
    return lic and ver, f"LICENSE {'present' if lic else 'missing'}; taperloop --version {'works' if ver else 'missing'}"


def _cli_help() -> str:
    import contextlib
    import io
    from taperloop import cli
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf), contextlib.suppress(SystemExit):
        cli.main(["--help"])
    return buf.getvalue()


def probe_progress_quiet():
    q = bool(re.search(r"^\s+-q\b", _cli_help(), re.M))
    return q, "a -q (quiet) option beside progress lines " + ("exists" if q else "does not exist: long runs print nothing until done")


# a run time written into a report, any case: "Run time 11 s.", "took 3 s", "in 18.5 s", "82.5 s wall",
# "about 8 min", a column of seconds ("| LVS s |", "| seconds |", "wall (s)")
RUN_TIME = re.compile(r"\brun[- ]?times?\b|\btook\s+\d"
                      r"|\b\d+(?:\.\d+)?\s?(?:ms|s|secs?|seconds|min|mins|minutes)\b(?![-/])"
                      r"|\|[^|\n]*?\b(?:s|seconds|min)\s*(?=\|)|\((?:s|seconds|min)\)", re.I)
TIMING_REPORTS = ("bench.md", "bench_ci.md")        # the reports whose subject is time (make bench, bench-ci)


def run_times(folder: Path) -> dict[str, list[str]]:
    """``reports/<name>``: the run times it holds, for every report in ``folder`` (but the timing
    reports) that holds one.  No report to read is an error, never an empty result."""
    reports = [p for p in sorted(Path(folder).glob("*.md")) if p.name not in TIMING_REPORTS]
    if not reports:
        raise FileNotFoundError(f"no report (*.md, other than {', '.join(TIMING_REPORTS)}) in {folder}")
    found = {f"reports/{p.name}": [m.group(0).strip("| ") for m in RUN_TIME.finditer(p.read_text())]
             for p in reports}
    return {name: hits for name, hits in found.items() if hits}


def probe_report_churn():
    hits = run_times(REPORTS)
    return not hits, "committed reports holding a run time: " + (
        "; ".join(f"{name} ({', '.join(times)})" for name, times in hits.items()) or "none")


def probe_kit_compare_coverage():
    from taperloop.cells import CELL_NAMES
    text = (REPORTS / "kit_compare.md").read_text()
    pairs = dict(re.findall(r"^## (tl_\w+) against (sg13g2_\w+)", text, re.M))
    lv = [n for n in CELL_NAMES if re.match(r"tl_lv_(inv|buf)_\d+$", n)]
    wrong = [n for n in lv if pairs.get(n) != "sg13g2_" + n[len("tl_lv_"):]]
    return not wrong, f"lv cells without a comparison to the kit cell of the same name: {', '.join(wrong) or 'none'}"


# CI's time, as `make bench-ci` measured it on a clean clone (reports/bench_ci.json), against the
# specification's limit: `.ci/run` ends within 60 minutes on 8 cores and within 60 pinned to 2
CI_MINUTES = {"all": (8, 60.0), "pinned": (2, 60.0)}


def probe_ci_time():
    import json
    rec = json.loads((REPORTS / "bench_ci.json").read_text())
    parts, met = [], True
    for plan, (cores, limit) in CI_MINUTES.items():
        r = rec.get(plan)
        if r is None or r["exit"] != 0 or r["cores"] != cores:
            met = False
            parts.append(f"{cores} cores: not measured green")
            continue
        minutes = r["wall_s"] / 60
        met &= minutes <= limit
        parts.append(f"{cores} cores: {minutes:.1f} min (core use {r['use']:.2f})")
    return met, "; ".join(parts)


PROBES = {
    "ci-time": probe_ci_time,
    "drv-200f-10n-cv": probe_200f_10n_cross_domain,
    "drv-200f-10n-hv-loop": probe_200f_10n_single_loop,
    "drv-10meg-5p-1n-hv-loop": probe_10meg_5p_1n_single_loop,
    "io-pad-drivers": probe_io_pad_drivers,
    "ls-monte-carlo": probe_monte_carlo,
    "inv4-delay": probe_inv4_delay,
    "buf2-delay": probe_buf2_delay,
    "lv-drives": probe_lv_drives_built,
    "kit-compare-same-name": probe_kit_compare_coverage,
    "ls-cc-area": probe_ls_cc_area,
    "ls-cc-speed": probe_ls_cc_speed,
    "pvt-liberty": probe_pvt_liberty,
    "block-fast-corner": probe_block_fast_corner,
    "block-repair-off": probe_block_repair,
    "liberty-internal-power": probe_internal_power_sign,
    "liberty-xcheck": probe_liberty_crosscheck,
    "gates-registry": probe_gates_registry,
    "block-spec": probe_block_spec,
    "lef-antenna": probe_lef_antenna,
    "licence-version": probe_licence_version,
    "progress-quiet": probe_progress_quiet,
    "report-churn": probe_report_churn,
}

# rows whose probe needs a run another module makes anyway (the name of the module that holds it)
ELSEWHERE = {
    "ls-balance-cm": "tests/test_ls_balance.py",
    "ls-balance-iso": "tests/test_ls_balance.py",
    "block-fillers": "tests/test_block.py",
    "inv-esc-light-load": "tests/test_models.py",
    "lvs-unused-rail": "tests/test_lvs_damage.py",
}


@pytest.mark.parametrize("row_id", sorted(PROBES))
def test_row_agrees_with_its_probe(row_id):
    met, measured = PROBES[row_id]()
    print(f"{row_id}: {'met' if met else 'unmet'}: {measured}")
    check_row(row_id, met, measured)


def test_every_row_has_a_probe():
    listed = set(unmet.ids())
    assert not set(PROBES) & set(ELSEWHERE)
    unprobed = listed - set(PROBES) - set(ELSEWHERE)
    assert not unprobed, f"rows of UNMET.md with no probe: {sorted(unprobed)}"
    for rid, mod in ELSEWHERE.items():
        assert f'check_row("{rid}"' in (ROOT / mod).read_text(), f"{mod} does not probe {rid}"


def test_the_list_is_well_formed_and_not_empty():
    rows = unmet.read()
    assert len(rows) > 0
    for r in rows:
        # every row's evidence names a file of the repository (a test, a report, a view), or says
        # "not built"; never an issue
        paths = re.findall(r"`([\w./-]+\.(?:md|py|csv|mk|lib|lef|png|sdc))[`:]", r.evidence)
        assert paths or r.evidence.startswith("not built"), (r.id, r.evidence)
        assert not re.search(r"\bissues? ?#?\d", r.evidence, re.I), (r.id, r.evidence)
        for p in paths:
            assert (ROOT / p.split("::")[0]).exists(), (r.id, p)


def test_the_report_churn_row_names_every_report_holding_a_run_time():
    """The row's 'measured now' and evidence name exactly the reports the scan finds."""
    found = set(run_times(REPORTS))
    assert found, "no committed report holds a run time: the row report-churn is stale"
    row = {r.id: r for r in unmet.read()}["report-churn"]
    for column in (row.measured, row.evidence):
        named = set(re.findall(r"`(reports/[\w.-]+\.md)`", column)) - {f"reports/{n}" for n in TIMING_REPORTS}
        assert named == found, (column, sorted(found))


@pytest.mark.parametrize("line, held", [
    ("Run time 11 s.", True), ("run-time: 2", True), ("The kit run took 3 s.", True),
    ("0 DRC markers in 76.4 s.", True), ("82.5 s wall on 6 parallel jobs.", True), ("about 8 min on 8 cores", True),
    ("| cell | LVS s |", True), ("| run | seconds |", True), ("| wall (s) | decks |", True),
    ("delay 1.2 ns at 50 fF, 10 us input", False), ("| cell | sites | area (um2) |", False),
    ("| spec (ns) | out tau (ns) |", False), ("5 runs of 8 cells, 2 issues", False), ("min / max over 6 points", False),
])
def test_the_run_time_scan_on_a_planted_report(tmp_path, line, held):
    """Each form of a run time is found in a report written here, and its twin without one is not;
    the timing reports are not read."""
    (tmp_path / "planted.md").write_text(f"# A report\n\n{line}\n")
    (tmp_path / "bench.md").write_text("# Benchmarks\n\nRun time 9 s.\n")
    assert run_times(tmp_path) == ({"reports/planted.md": [m.group(0).strip("| ") for m in RUN_TIME.finditer(line)]}
                                   if held else {})


def test_the_run_time_scan_fails_with_no_report_to_read(tmp_path):
    (tmp_path / "bench.md").write_text("Run time 9 s.\n")
    with pytest.raises(FileNotFoundError, match="no report"):
        run_times(tmp_path)


# ---- the mechanics, shown on damaged copies (tests/damage/unmet.py) -------------------------
def _copy_without(tmp_path: Path, row_id: str) -> Path:
    p = tmp_path / "UNMET.md"
    p.write_text(damaged.without_row(unmet.UNMET.read_text(), row_id))
    return p


def test_a_row_removed_while_its_figure_is_unmet_is_caught(tmp_path):
    met, measured = probe_inv4_delay()
    assert not met                                  # the figure is unmet today ...
    check_row("inv4-delay", met, measured)          # ... and listed: passes
    damaged = _copy_without(tmp_path, "inv4-delay")
    with pytest.raises(RowMismatch, match="inv4-delay.*not in"):
        check_row("inv4-delay", met, measured, damaged)


def test_a_stale_row_is_caught():
    """A met figure whose row is still listed fails: a probe's 'met' with the row present."""
    with pytest.raises(RowMismatch, match="stale"):
        check_row("inv4-delay", True, "as fast as the kit (made up for this test)")


def test_a_stale_row_is_caught_with_a_real_met_probe(tmp_path):
    """tl_lv_inv_1 is in the library: a made-up row claiming it is missing is stale by a real
    measurement (the same probe shape as 'lv-drives')."""
    from taperloop.cells import CELL_NAMES
    p = tmp_path / "UNMET.md"
    p.write_text(damaged.with_row(unmet.UNMET.read_text(), "lv-inv1-built", "tl_lv_inv_1 not built",
                                  "in the library", "not built", "`README.md`"))
    met = "tl_lv_inv_1" in CELL_NAMES
    with pytest.raises(RowMismatch, match="stale"):
        check_row("lv-inv1-built", met, "tl_lv_inv_1 is in CELL_NAMES", p)


@pytest.mark.parametrize("damage, match", [
    (lambda t: readers.replace_once(t, "| id | what |", "| key | what |"), "header"),
    (lambda t: damaged.with_row(t, "inv4-delay", "again", "x", "y", "`README.md`"), "twice"),
    (lambda t: damaged.with_row(t, "Bad_Id", "x", "y", "z", "`README.md`"), "malformed id"),
    (lambda t: damaged.with_row(t, "empty-field", "x", "", "z", "`README.md`"), "empty field"),
    (lambda t: damaged.with_row(t, "short-row", "x", "y"), "cells where"),
])
def test_a_malformed_list_is_refused(damage, match):
    with pytest.raises(UnmetListError, match=match):
        unmet.parse(damage(unmet.UNMET.read_text()))


def test_ci_prints_the_list_with_its_count():
    p = subprocess.run(["python3", "-m", "taperloop.unmet"], cwd=ROOT, capture_output=True, text=True)
    rows = unmet.read()
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines()[0].startswith(f"UNMET: {len(rows)} row(s)")
    for r in rows:
        assert r.id in p.stdout
    # .ci/run prints it, itself or through a script of .ci/ it calls
    run = (ROOT / ".ci" / "run").read_text()
    scripts = [ROOT / ".ci" / "run"] + [ROOT / ".ci" / n for n in re.findall(r"\.ci/([\w.-]+)", run)]
    assert any("python3 -m taperloop.unmet" in f.read_text() for f in scripts if f.is_file()), scripts


# ---- make release ----------------------------------------------------------------------------
def _release(cwd: Path, version: str) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE")}
    env.update(GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@t")
    return subprocess.run(["make", "-s", "release", f"VERSION={version}"], cwd=cwd, env=env,
                          capture_output=True, text=True)


def test_make_release_refuses_while_the_list_holds_a_row():
    tags = subprocess.run(["git", "tag"], cwd=ROOT, capture_output=True, text=True).stdout
    p = _release(ROOT, "0.0.0-test")
    assert p.returncode != 0
    out = p.stdout + p.stderr
    assert "release refused" in out
    for r in unmet.read():
        assert r.id in out, r.id
    assert subprocess.run(["git", "tag"], cwd=ROOT, capture_output=True, text=True).stdout == tags


def test_make_release_tags_once_the_list_is_empty(tmp_path):
    """The refusal is the list's doing: a clone whose list is empty releases (tag + version)."""
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    shutil.copy(ROOT / "Makefile", clone / "Makefile")         # the working tree's, committed or not
    shutil.copy(ROOT / "taperloop" / "unmet.py", clone / "taperloop" / "unmet.py")
    head = "\n".join(unmet.UNMET.read_text().split("\n|")[0:1])
    (clone / "UNMET.md").write_text(head + "\n| id | what | target | measured now | evidence |\n|---|---|---|---|---|\n")
    git = ["git", "-c", "user.name=t", "-c", "user.email=t@t"]      # CI runs with an empty HOME
    subprocess.run(git + ["commit", "-qam", "empty list"], cwd=clone, check=True)
    p = _release(clone, "9.9.9")
    assert p.returncode == 0, p.stdout + p.stderr
    assert "v9.9.9" in subprocess.run(["git", "tag"], cwd=clone, capture_output=True, text=True).stdout
    assert 'version = "9.9.9"' in (clone / "pyproject.toml").read_text()
