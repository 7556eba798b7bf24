"""Every least / greatest / worst value that is judged, reported or written to Liberty, on unequal
inputs given in both orders: a min and a max swapped (or a worst taken as the best) fails here.
The Liberty limits are also shown caught with the swap planted by a monkeypatch."""
from types import SimpleNamespace

import numpy as np
import pytest

from taperloop import drivers_report, drvreport, loop, shifter_report, size
from taperloop.models import inverter, ls_fit, model_report
from taperloop.size import POINTS
from taperloop.views import liberty

BOTH = [False, True]          # the inputs as given, then reversed


def ordered(xs, rev: bool) -> list:
    return list(reversed(xs)) if rev else list(xs)


# ---- the shared helpers -----------------------------------------------------------------------

@pytest.mark.parametrize("rev", BOTH)
def test_span_is_least_then_greatest(rev):
    assert inverter.span(ordered([0.3, 2.0, 0.7], rev)) == [0.3, 2.0]


@pytest.mark.parametrize("rev", BOTH)
def test_worst_error_is_the_greatest(rev):
    e = np.array(ordered([0.01, 0.08, 0.03], rev))
    assert inverter.worst(e) == 0.08
    assert inverter.mean_worst(e) == pytest.approx([0.04, 0.08])


@pytest.mark.parametrize("rev", BOTH)
def test_report_range_text_is_least_dash_greatest(rev):
    assert drvreport.range_text(ordered([1.234, 0.5678, 0.9], rev)) == "0.568-1.23"
    assert drvreport.range_text(ordered([1.234, 0.5678], rev), ".2f") == "0.57-1.23"


# ---- Liberty: max_transition and max_capacitance -----------------------------------------------

SLEWS = [0.01, 0.2, 3.0, 0.05]     # unequal, the greatest neither first nor last
LOADS = [0.004, 0.3, 0.001]


def cell_text(slews, loads) -> str:
    """A one-cell library written by liberty.logic_cell from the grids as given."""
    from taperloop.cells import build
    c = build("tl_lv_inv_1")
    pts = [dict(leak_in_low=1e-12, leak_in_high=2e-12, cin=1e-15, cell_rise=1e-11 * (1 + i), cell_fall=1e-11,
                rise_transition=2e-11, fall_transition=2e-11, e_rise=1e-15, e_fall=1e-15)
           for i in range(len(slews) * len(loads))]
    text = liberty.header("t", "tt", 27, {"tl_t": (slews, loads)})
    return text + liberty.logic_cell(c, pts, slews, loads, "tl_t") + "}\n"


def limits_read_back(text: str) -> tuple[float, float]:
    """(max_transition of pin A, max_capacitance of pin Y), read with the library's reader."""
    (cell,) = liberty.parse(text).find("cell")
    return float(cell.find("pin", "A")[0].attrs["max_transition"]), \
        float(cell.find("pin", "Y")[0].attrs["max_capacitance"])


@pytest.mark.parametrize("rev", BOTH)
def test_liberty_limits_are_the_greatest_grid_values(rev):
    assert limits_read_back(cell_text(ordered(SLEWS, rev), ordered(LOADS, rev))) == (3.0, 0.3)


@pytest.mark.parametrize("rev", BOTH)
def test_liberty_limits_with_min_planted_for_max_are_caught(rev, monkeypatch):
    monkeypatch.setattr(liberty, "index_top", min)
    assert limits_read_back(cell_text(ordered(SLEWS, rev), ordered(LOADS, rev))) == (0.01, 0.001) != (3.0, 0.3)


# ---- the sizer ----------------------------------------------------------------------------------

@pytest.mark.parametrize("rev", BOTH)
def test_input_edge_range_over_the_points_is_least_and_greatest(rev):
    """size.edge_range: per stage, the least and greatest input transition over the six points
    and both edges (what the fitted range is judged against)."""
    tr = np.array([[0.2, 0.5, 0.9, 0.3, 0.4, 0.6], [1.0, 1.1, 1.2, 1.3, 1.4, 1.5]])
    tf = np.array([[0.25, 0.1, 0.8, 0.35, 1.7, 0.6], [1.05, 1.15, 1.25, 1.35, 0.95, 1.45]])
    if rev:
        tr, tf = tf[:, ::-1], tr[:, ::-1]
    lo, hi = size.edge_range(tr, tf)
    assert lo.tolist() == [0.1, 0.95] and hi.tolist() == [1.7, 1.5]


@pytest.mark.parametrize("rev", BOTH)
def test_the_pvt_spread_that_decides_a_refusal(rev):
    """check_spec refuses a window narrower than the least spread (greatest over least
    transition) of the stages that could set the output."""
    stages = [[1.0, 1.5, 2.0], [1.2, 1.8, 1.5], [3.0, 1.0, 2.0]]         # spreads 2.0, 1.5, 3.0
    stages = [ordered(t, rev) for t in ordered(stages, rev)]
    assert [size.pvt_spread(t) for t in stages] == ordered([2.0, 1.5, 3.0], rev)
    assert size.least_spread(stages) == 1.5


@pytest.mark.parametrize("rev", BOTH)
def test_the_load_limit_is_the_greatest_characterised_load(rev):
    rec = dict(tables=ordered([dict(c_l=[1.0, 300.0]), dict(c_l=[2.0, 5000.0]), dict(c_l=[1.0, 800.0])], rev))
    assert size.max_load_ff(rec) == 5000.0


def test_the_load_limit_refuses_just_above_and_passes_just_inside():
    """check_spec on the committed fits: a load 0.2 % above the greatest characterised one is
    refused, one 0.05 % above (inside the 0.1 % the check allows) is not refused for its load."""
    models = size.Models()
    cmax = size.max_load_ff(models.inv["hv"][size.NOMINAL].rec)
    with pytest.raises(size.SpecError, match="above the characterised range"):
        size.check_spec(size.Spec(1e6, cmax * 1.002e-15, 10e-9, 0.3), models)
    try:
        size.check_spec(size.Spec(1e6, cmax * 1.0005e-15, 10e-9, 0.3), models)
    except size.SpecError as e:
        assert "above the characterised range" not in str(e), e


# ---- the loop: what the model missed by ---------------------------------------------------------

def miss_case(misses_rise, misses_fall):
    """A stand-in design whose modelled output is 1 ns everywhere, and simulations that miss it
    by the given fractions."""
    d = SimpleNamespace(out_tau=(np.ones(len(POINTS)), np.ones(len(POINTS))))
    sims = [dict(tau_rise=1 + r, tau_fall=1 - f) for r, f in zip(misses_rise, misses_fall)]
    return d, sims


@pytest.mark.parametrize("rev", BOTH)
def test_output_miss_is_the_worst_point_and_edge(rev):
    rise = ordered([0.02, 0.05, 0.01, 0.0, 0.03, 0.04], rev)
    fall = ordered([0.01, 0.02, 0.07, 0.03, 0.0, 0.01], rev)
    assert loop.output_miss(*miss_case(rise, fall)) == pytest.approx(0.07)
    assert loop.output_miss(*miss_case(fall, rise)) == pytest.approx(0.07)


@pytest.mark.parametrize("worst,want", [(0.009, 0.01), (0.011, 0.011), (0.099, 0.099), (0.101, 0.10)])
def test_output_miss_is_bounded_to_1_to_10_percent(worst, want):
    rise = [0.005, worst, 0.0, 0.002, 0.001, 0.003]
    assert loop.output_miss(*miss_case(rise, [0.0] * 6)) == pytest.approx(want)


# ---- the fits' worst errors ---------------------------------------------------------------------

@pytest.mark.parametrize("rev", BOTH)
def test_shifter_fit_lsq_reports_mean_and_worst_error(rev):
    x = np.array(ordered([1.0, 2.0, 3.0, 4.0, 5.0], rev))
    y = 2 * x + np.array(ordered([0.0, 0.3, -0.1, 0.0, 0.6], rev))
    a, mean, worst = ls_fit.lsq([x], y)
    err = np.abs(a[0] * x - y) / np.abs(y)
    assert worst == pytest.approx(err.max()) and mean == pytest.approx(err.mean()) and worst > mean > err.min()


@pytest.mark.parametrize("rev", BOTH)
def test_beta_sub_model_top_is_the_greatest_balanced_tau_or_its_range(rev):
    assert ls_fit.sub_top(1.0, ordered([0.2, 0.8, 0.5], rev)) == 0.8
    assert ls_fit.sub_top(0.5, ordered([0.2, 0.8, 0.5], rev)) == 0.5


@pytest.mark.parametrize("rev", BOTH)
def test_model_report_summary_mean_and_worst(rev):
    """model_report._summary: (mean of the sub-models' means, worst of their worsts, worst mean)."""
    subs = ordered([dict(mean=0.01, worst=0.05), dict(mean=0.03, worst=0.02), dict(mean=0.02, worst=0.09)], rev)
    keys = ("tau_rise_err", "tau_fall_err", "esc_err_of_total", "paper_form_rise_err", "paper_form_fall_err")
    rec = dict(tables=[dict(submodels=[{k: [s["mean"], s["worst"]] for k in keys} for s in subs[:2]]),
                       dict(submodels=[{k: [s["mean"], s["worst"]] for k in keys} for s in subs[2:]])])
    for k, v in model_report._summary(rec).items():
        assert v == pytest.approx((0.02, 0.09, 0.03)), k


# ---- the reports --------------------------------------------------------------------------------

@pytest.mark.parametrize("rev", BOTH)
def test_driver_report_stage_ranges(rev):
    inv = dict(stage="back 1", domain="hv", nf=2, wn_um=1.0, wp_um=1.2, l_um=0.45, wn_total_um=2.0,
               tau_rise_ns=ordered([0.51, 0.93, 0.62], rev), tau_fall_ns=ordered([0.44, 0.48, 0.81], rev),
               energy_pj=0.01)
    sh = dict(stage="shifter", latch_nfn=2, latch_wn_um=0.5, latch_wp_um=0.3, latch_l_um=0.45, k=1.0, beta=2.0,
              tau_in_sized_ns=0.2, tau_rise_ns=ordered([0.3, 0.2, 0.25], rev),
              tau_fall_ns=ordered([0.15, 0.35, 0.1], rev), energy_pj=0.02)
    assert "| 0.51-0.93 / 0.44-0.81 |" in drvreport._fmt_stage(inv)
    assert "| 0.2-0.3 / 0.1-0.35 |" in drvreport._fmt_stage(sh)


@pytest.mark.parametrize("rev", BOTH)
def test_drivers_report_output_range(rev):
    ext = dict(zip(ordered([f"{c} {t}" for c, t in POINTS], rev),
                   [dict(rise=r, fall=f) for r, f in zip([1.9, 2.1, 2.4, 2.0, 2.2, 2.6], [1.8, 2.0, 2.3, 1.7, 2.1, 2.5])]))
    assert drivers_report._rng(dict(extracted=ext)) == "1.70-2.60"


@pytest.mark.parametrize("rev", BOTH)
def test_shifter_report_worst_change_is_the_greatest(rev):
    pts = ordered([("tt", 27), ("ss", 125)], rev)
    base = {k: 1.0 for k in shifter_report.FIGS}
    res = {(("tt", 27), True): base, (("tt", 27), False): dict(base, cell_rise=1.02),
           (("ss", 125), True): base, (("ss", 125), False): dict(base, e_fall=0.95, fall_transition=1.01)}
    assert shifter_report.worst_change(res, pts) == pytest.approx(0.05)
