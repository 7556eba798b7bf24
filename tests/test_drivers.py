"""Issue 6's acceptance in CI: every case of tests/cases/drivers.csv through the closed loop
(generate, extract, simulate the whole driver at tt/ss x -40/27/125 C, refit, resize).  Every case
converges with its extracted output in the window at all six points, but the one no cross-domain
driver can meet (200 fF at 10 ns, see tests/test_size.py), which the loop refuses at its first
sizing; the converged cells pass the kit DRC and LVS."""
import pytest

from taperloop.drivers_report import read_cases

pytestmark = pytest.mark.kit
CASES = {s.cell_name(): s for s in read_cases()}
INFEASIBLE = {"tl_drv_r100meg_c200f_t10n_w30"}


def test_all_sixteen_cases_ran(driver_loops):
    assert set(driver_loops) == set(CASES) and len(CASES) == 16


def test_every_case_converges_but_the_one_no_driver_can_meet(driver_loops):
    failed = {n: r["status"] for n, r in driver_loops.items() if r["status"] != "converged"}
    assert set(failed) == INFEASIBLE, failed
    for n in INFEASIBLE:
        assert "no cross-domain driver meets" in failed[n]


def test_extracted_output_lands_in_the_window_at_six_points(driver_loops):
    for n, r in driver_loops.items():
        if n in INFEASIBLE:
            continue
        lo, hi = CASES[n].band
        assert len(r["extracted"]) == 6
        for p, v in r["extracted"].items():
            assert lo <= v["rise"] <= hi and lo <= v["fall"] <= hi, (n, p, v)
        assert r["problems"] == [] and 2 <= r["iterations"] <= r["max_iter"], n


def test_extracted_energy_agrees_with_the_model_and_lies_above_the_floor(driver_loops):
    for n, r in driver_loops.items():
        if n in INFEASIBLE:
            continue
        e, m, floor = r["energy_extracted_pj"], r["energy_model_pj"], r["floor_pj"]
        assert e > floor, n
        assert abs(e / m - 1) < 0.05, (n, e, m)


def test_converged_cells_pass_kit_drc_and_lvs(driver_loops, work):
    from taperloop.characterise import _pool
    from taperloop.signoff.cellcheck import check_cell
    names = [n for n, r in driver_loops.items() if r["status"] == "converged"]
    res = _pool(lambda n: check_cell(n, work / "loop_cells"), names)
    bad = {r["cell"]: (r["drc"].markers, r["lvs"].problems[:3]) for r in res
           if not (r["drc"].clean and r["lvs"].match)}
    assert not bad, bad
    assert len(res) == 15
