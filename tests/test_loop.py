"""The closed loop (issue 6): generate, extract, simulate in place, refit, resize until the sizes
stop changing; never done while an extracted stage is out of its window; an iteration limit ends
it as a failure; a 27 C fit reused at 125 C is flagged."""
import csv
import json
import shutil

import pytest

from taperloop import cli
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


def test_unmet_rows_of_the_loop(run):
    """UNMET.md's rows on what a loop delivers: the converged cell and its views in its folder,
    and a verdict under a second extractor."""
    out, rec = run
    name = out.name
    want = [f"{name}{s}" for s in (".gds", ".cdl", ".lef", ".lib", ".v")] + ["report.md"]
    missing = [f for f in want if not (out / f).exists()]
    check_row("loop-delivers-cell", not missing, f"missing in the loop's folder: {', '.join(missing) or 'none'}")
    second = rec.get("extractors", {}).get("magic")
    check_row("loop-extractor-margin", second is not None,
              f"judged under {', '.join(rec.get('extractors', {'kpex': 1})) } only" if second is None else "both")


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
