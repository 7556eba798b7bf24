"""The closed loop: generate, extract, simulate in place, refit, resize until the sizes
stop changing; never done while an extracted stage is out of its window; an iteration limit ends
it as a failure; a 27 C fit reused at 125 C is flagged."""
import csv
import json
import shutil

import pytest

from taperloop import cli, xcheck
from taperloop.characterise import _pool
from taperloop.loop import judge, loop
from taperloop.models import fitfile
from taperloop.models.fitfile import FITS
from taperloop.models.inverter import fit_name
from taperloop.size import POINTS, Spec
from taperloop.unmet import check_row
from test_verdict import sims_as_assumed

pytestmark = pytest.mark.kit
SPEC = Spec(1e6, 0.5e-12, 10e-9, 0.3)          # a case of tests/cases/drivers.csv


@pytest.fixture(scope="module")
def run(work, driver_loops):
    """This case's run among all 16 (tests/test_drivers.py)."""
    name = SPEC.cell_name()
    return work / "loops" / name, driver_loops[name]


def test_converges_with_every_stage_and_the_output_in_window(run):
    out, rec = run
    assert rec["status"] == "converged", rec["problems"]
    lo, hi = SPEC.band
    for p, v in rec["extracted"].items():
        assert lo <= v["rise"] <= hi and lo <= v["fall"] <= hi, (p, v)
    assert rec["iterations"] >= 2              # done means: the same sizes twice


def test_loop_delivers_cell(run):
    """UNMET.md's row on what a loop delivers (met, so not listed): the converged cell and its
    views in its folder -- GDS, CDL, LEF, Verilog with and without power pins, Liberty at every
    point the library ships, report.md / report.json saying converged."""
    from taperloop.handover import cell_files, liberty_files
    out, rec = run
    name = out.name
    want = list(cell_files(name).values()) + liberty_files(name) + ["report.md", "report.json"]
    missing = [f for f in want if not (out / f).is_file() or (out / f).stat().st_size == 0]
    check_row("loop-delivers-cell", not missing, f"missing in the loop's folder: {', '.join(missing) or 'none'}")
    assert not missing and len(liberty_files(name)) == 6
    assert json.loads((out / "report.json").read_text())["status"] == "converged"
    assert (out / "report.md").read_text().splitlines()[0] == f"# {name}: converged in {rec['iterations']} iterations"


def extractor_misses(rec: dict) -> list[str]:
    """Where a converged loop's final output lies outside the spec window, or was not simulated,
    under each extractor of its record (klayout-pex and Magic: rise and fall at six points)."""
    lo, hi = rec["spec"]["band_ns"]
    ex = rec.get("extractors", {})
    bad = [f"{rec['cell']}: no {e} figures" for e in ("kpex", "magic") if e not in ex]
    for e, figs in ex.items():
        want = {f"{c} {t}" for c, t in POINTS}
        bad += [f"{rec['cell']} {e}: no simulation at {p}" for p in sorted(want - set(figs))]
        bad += [f"{rec['cell']} {e} {p} {edge} {v[edge]:.4g} ns outside {lo:.4g}-{hi:.4g}"
                for p, v in figs.items() for edge in ("rise", "fall") if not lo <= v[edge] <= hi]
    return bad


def test_loop_extractor_margin(driver_loops):
    """UNMET.md's row on the second extractor: every converged driver of the 16 cases has its
    output in the spec window at the six points under klayout-pex and under Magic (the loop's
    final iteration, loop.json's "extractors")."""
    done = [r for r in driver_loops.values() if r["status"] == "converged"]
    assert done
    bad = [m for r in done for m in extractor_misses(r)]
    spreads = [xcheck.spread(r["extractors"]["kpex"], r["extractors"]["magic"])["tau"] for r in done
               if {"kpex", "magic"} <= set(r.get("extractors", {}))]
    worst = max(spreads, key=abs) if spreads else None
    check_row("loop-extractor-margin", not bad,
              f"{len(done) - len({m.split()[0].rstrip(':') for m in bad})} of {len(done)} converged drivers in window "
              f"under both extractors; worst Magic/klayout-pex output transition "
              f"{'n/a' if worst is None else f'{worst * 100:+.1f} %'}; {'; '.join(bad[:3]) or 'no miss'}")
    assert not bad, bad


@pytest.mark.parametrize("engine,point,edge,side", [("magic", "ss 125", "rise", "above"),
                                                    ("magic", "tt -40", "fall", "below"),
                                                    ("kpex", "ss -40", "fall", "above")])
def test_the_margin_probe_catches_one_edge_just_out(run, engine, point, edge, side):
    """The probe above on this case's record: one edge 0.1 % past the window under one extractor
    fails alone, naming it; its twin 0.1 % inside passes."""
    import copy
    out, rec = run
    lo, hi = rec["spec"]["band_ns"]
    assert extractor_misses(rec) == []
    for frac, want in ((0.001, 1), (-0.001, 0)):
        bad = copy.deepcopy(rec)
        bad["extractors"][engine][point][edge] = hi * (1 + frac) if side == "above" else lo * (1 - frac)
        got = extractor_misses(bad)
        assert len(got) == want and all(f"{engine} {point} {edge}" in m for m in got), got


def test_log_and_plot_per_iteration(run):
    out, rec = run
    rows = list(csv.DictReader((out / "loop.csv").open()))
    assert len(rows) == rec["iterations"]
    for r in rows:
        assert float(r["area_um2"]) > 0 and float(r["energy_extracted_pj"]) > 0 and float(r["delay_ns"]) > 0
    assert rows[-1]["same_sizes"] == "True" and rows[-1]["in_window"] == "True"
    assert (out / "loop.png").stat().st_size > 10_000


def test_refit_brings_the_model_to_the_layout(run):
    """The model's output transition misses the extracted one by less after the loop than before."""
    out, rec = run
    rows = list(csv.DictReader((out / "loop.csv").open()))
    first = json.loads(rows[0]["stage_tau_model_tt27"])[-1]
    ext_first = json.loads(rows[0]["stage_tau_extracted_tt27"])[-1]
    last = json.loads(rows[-1]["stage_tau_model_tt27"])[-1]
    ext_last = json.loads(rows[-1]["stage_tau_extracted_tt27"])[-1]
    miss = lambda m, e: max(abs(m[0] / e[0] - 1), abs(m[1] / e[1] - 1))
    assert miss(last, ext_last) < miss(first, ext_first)
    assert miss(last, ext_last) < 0.02


def test_judge_flags_a_stage_out_of_its_window(run):
    """The check that decides "done", on the converged result: every stage where the sizing put
    it passes; no stage measured is refused (missing evidence is never a pass); one stage's
    measured transition moved 40 % off what the sizing assumed fails naming that stage only."""
    from taperloop.size import Models, size_cv
    out, rec = run
    d = size_cv(SPEC, Models(out / "fits" / f"it{rec['iterations'] - 1}"))
    ext = [rec["extracted"][f"{c} {t}"] for c, t in POINTS]
    sims = sims_as_assumed(d, [v["rise"] for v in ext], [v["fall"] for v in ext])
    assert judge(d, SPEC, sims, SPEC.window).ok is True
    for s in sims:
        s["stages"] = []
    empty = judge(d, SPEC, sims, SPEC.window)
    assert not empty.ok and empty.missing and all("not measured" in p for p in empty.out_of_window)
    sims = sims_as_assumed(d, [v["rise"] for v in ext], [v["fall"] for v in ext])
    for s in sims:
        s["stages"][0]["out_rise"] *= 1.4
    bad = judge(d, SPEC, sims, SPEC.window)
    assert not bad.ok and all("stage 1" in p for p in bad.out_of_window)
    assert len(bad.stages) == len(POINTS) and bad.missing == [] and bad.output == []


def test_iteration_limit_ends_in_failure(work, capsys):
    out = work / "loop_limit"
    shutil.rmtree(out, ignore_errors=True)
    rc = cli.main(["loop", "--rs", "1meg", "--cl", "0.5p", "--tau", "10n", "--window", "30%", "--max-iter", "1",
                   "--out", str(out)])
    assert rc == 1
    rec = json.loads((out / "loop.json").read_text())
    assert rec["status"] != "converged"


def test_a_27C_fit_reused_at_125C_is_flagged_by_the_loop(work, tmp_path):
    fits = tmp_path / "fits"
    fits.mkdir()
    for f in FITS.glob("*.json"):
        shutil.copy(f, fits / f.name)
    shutil.copy(FITS / fit_name("lv", "ss", 27), fits / fit_name("lv", "ss", 125))
    with pytest.raises(fitfile.TemperatureMismatch):
        loop(SPEC, tmp_path / "run", _pool, fits=fits, progress=lambda s: None)
    assert POINTS[-1] == ("ss", 125)
