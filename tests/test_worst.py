"""Every least / greatest / worst value that is judged, reported or written to Liberty, on unequal
inputs given in both orders: a min and a max swapped (or a worst taken as the best) fails here.
The Liberty limits are also shown caught with the swap planted by a monkeypatch
(tests/damage/minmax.py)."""
from types import SimpleNamespace

import numpy as np
import pytest
from damage import minmax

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
    pts = [dict(cin=1e-15, cell_rise=1e-11 * (1 + i), cell_fall=1e-11,
                rise_transition=2e-11, fall_transition=2e-11, e_rise=1e-15, e_fall=1e-15)
           for i in range(len(slews) * len(loads))]
    text = liberty.header("t", "tt", 27, {"tl_t": (slews, loads)})
    return text + liberty.logic_cell(c, pts, slews, loads, "tl_t", corner="tt", temp=27,
                                     leakage={(0,): dict(vdd=1e-12), (1,): dict(vdd=2e-12)}) + "}\n"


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
    minmax.least_index_top(monkeypatch)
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


# ---- the driver's input edge: what sets the Liberty slews of a handed-over driver ----------------

def sims_with_input_edges(edges) -> list[dict]:
    """Six simulations whose first stage saw the given (rise, fall) at A (None: not measured);
    every later stage's input is slower, and is not the driver's input edge."""
    return [dict(stages=[dict(inp_rise=r, inp_fall=f), dict(inp_rise=9.0, inp_fall=9.0)]) for r, f in edges]


@pytest.mark.parametrize("rev", BOTH)
def test_measured_input_edge_is_the_greatest_at_a(rev):
    """handover.measured_input_edge: the greatest 10-90 % edge at A over the points and both edges
    (the hand-over's Liberty slews reach it: a logic cell's edge, it rounded up, twice that)."""
    edges = ordered([(0.21, 0.34), (0.18, None), (0.25, 0.52), (None, 0.29), (0.44, 0.31), (0.2, 0.23)], rev)
    sims = sims_with_input_edges(edges) + [dict(stages=[])]
    from taperloop import drvcell, handover
    assert handover.measured_input_edge(sims) == 0.52
    d = SimpleNamespace(spec=SimpleNamespace(cl=1e-12))
    assert drvcell.lib_grid(d, handover.measured_input_edge(sims))[0] == [0.05, 0.52, 1.04]
    assert handover.measured_input_edge(sims_with_input_edges([(None, None)] * 6)) is None


@pytest.mark.parametrize("rev", BOTH)
def test_model_input_edge_is_the_greatest_of_rise_and_fall(rev):
    """drvcell.input_edge_ns: the model's edge at A (the transitions' first row), the greatest of
    rise and fall at the six points; the later rows (stage outputs) do not count.  The greatest
    lies in the fall row, then (reversed, rise and fall exchanged) in the rise row."""
    rise = np.array([[0.2, 0.45, 0.3, 0.25, 0.4, 0.35], [5.0] * 6])
    fall = np.array([[0.3, 0.28, 0.61, 0.33, 0.29, 0.31], [6.0] * 6])
    if rev:
        rise, fall = fall[:, ::-1], rise[:, ::-1]
    from taperloop import drvcell
    spec = SimpleNamespace(cl=1e-12)
    front = SimpleNamespace(spec=spec, tau_front=(rise, fall), tau_back=(rise * 10, fall * 10))
    back = SimpleNamespace(spec=spec, tau_front=None, tau_back=(rise, fall))        # single-3.3 V
    assert drvcell.input_edge_ns(front) == 0.61 and drvcell.input_edge_ns(back) == 0.61
    assert drvcell.lib_grid(front)[0] == [0.05, 0.61, 1.22]


# ---- the block's longest run of cells between taps ------------------------------------------------

@pytest.mark.parametrize("rev", BOTH)
def test_the_longest_tap_run_is_the_greatest(rev):
    """signoff.block.longest_tap_run (BlockResult.max_tap_run, the reported figure beside the judged
    runs_past_pitch) on three rows: runs 5.0 and 28.56 um; 34.56 um (no tap); 2.0 and 0.0 um (a
    tap at the row end)."""
    widths = {"tl_tap": 1.0, "c2": 2.0, "c5": 5.0, "c10": 10.0, "c18": 18.56, "c34": 34.56}
    comps = [("a", "c5", 0.0, 0.0, "N"), ("t1", "tl_tap", 5.0, 0.0, "N"), ("b", "c10", 6.0, 0.0, "N"),
             ("c", "c18", 16.0, 0.0, "N"), ("d", "c34", 0.0, 3.78, "FS"),
             ("e", "c2", 0.0, 7.56, "N"), ("t2", "tl_tap", 2.0, 7.56, "N")]
    from taperloop.signoff import block
    comps = ordered(comps, rev)
    assert sorted(block.tap_runs(comps, widths)) == [0.0, 2.0, 5.0, 28.56, 34.56]
    assert block.longest_tap_run(comps, widths) == 34.56


# ---- the benchmark reports ------------------------------------------------------------------------

@pytest.mark.parametrize("rev", BOTH)
def test_bench_report_ranges_are_least_and_greatest(rev):
    """bench.markdown: the sizing times and model evaluations, least-greatest, and the greatest as
    a share of its limit."""
    from taperloop import bench
    cv = [(2.5, 3000), (1.0, 1150), (4.6, 5860)]
    hv = [(0.25, 100), (0.9, 580), (0.05, 10)]
    rows = [dict(case=f"case {i}", cv=dict(seconds=c[0], sized=True, evaluations=c[1]),
                 hv=dict(seconds=h[0], sized=True, evaluations=h[1])) for i, (c, h) in enumerate(zip(cv, hv))]
    info = dict(date="d", nproc=2, cpus=2, load0=0.1, load1=0.2, commit="c")
    text = bench.markdown(info, ordered(rows, rev) + [dict(limits=dict(cv=11720, hv=1160))], None, None)
    assert ("Cross-domain 1.00-4.60 s, 1,150-5,860 evaluations (50% of the limit at most); "
            "single-3.3 V 0.05-0.90 s, 10-580 evaluations (50%);") in text


@pytest.mark.parametrize("rev", BOTH)
def test_ci_reference_is_the_least_of_its_runs(rev, monkeypatch):
    """bench_ci.reference_seconds: the least wall time of REF_RUNS runs of the reference deck (the
    tool and the clock stood in: runs of 2.0, 1.25, 3.0 and 1.75 s)."""
    from taperloop import bench_ci, guards
    from taperloop.spice import ngspice
    stamps = iter(t for i, dt in enumerate(ordered([2.0, 1.25, 3.0, 1.75], rev)) for t in (100.0 * i, 100.0 * i + dt))
    monkeypatch.setattr(bench_ci, "REF_RUNS", 4)
    monkeypatch.setattr(bench_ci, "time", SimpleNamespace(monotonic=lambda: next(stamps)))
    monkeypatch.setattr(bench_ci, "subprocess", SimpleNamespace(run=lambda *a, **k: SimpleNamespace(returncode=0)))
    monkeypatch.setattr(guards, "tool_env", lambda *a, **k: {})
    monkeypatch.setattr(ngspice, "spiceinit", lambda *a, **k: "")
    least = bench_ci.reference_seconds(None)          # from the stood-in clock: no time is measured here
    assert least == 1.25


@pytest.mark.parametrize("rev", BOTH)
def test_progress_line_of_the_second_extractor_is_least_to_greatest(rev):
    """xcheck.summary: the second extractor's output range over the points and edges."""
    from taperloop import xcheck
    sims = ordered([dict(tau_rise=1.05, tau_fall=0.98), dict(tau_rise=1.234, tau_fall=None),
                    dict(tau_rise=0.912, tau_fall=1.1)], rev)
    line = xcheck.summary(SimpleNamespace(missing=[], output=[]), sims)
    assert line == f"{xcheck.TITLE[xcheck.SECOND]}: out 0.912-1.234 ns, in window"


# ---- Liberty: leakage written, and the table look-up's tolerance ----------------------------------

def one_cell(name: str, leakage: dict, **point) -> liberty.Group:
    """The cell group of a one-cell library written by liberty.logic_cell, every table point
    ``point`` (beside made-up timing), the leakage read at each input state ``leakage``."""
    from taperloop.cells import build
    p = dict(cin=1e-15, cell_rise=1e-11, cell_fall=1e-11, rise_transition=2e-11, fall_transition=2e-11,
             e_rise=1e-15, e_fall=1e-15) | point
    text = liberty.header("t", "tt", 27, {"tl_t": (SLEWS, LOADS)})
    text += liberty.logic_cell(build(name), [p] * (len(SLEWS) * len(LOADS)), SLEWS, LOADS, "tl_t",
                               corner="tt", temp=27, leakage=leakage) + "}\n"
    (cell,) = liberty.parse(text).find("cell")
    return cell


def leakage_read_back(cell) -> dict:
    """{(when, related_pg_pin): value} of a cell's leakage_power groups, and its cell_leakage_power."""
    out = {(g.attrs["when"].strip('"'), g.attrs["related_pg_pin"]): float(g.attrs["value"])
           for g in cell.find("leakage_power")}
    return out | {"cell": float(cell.attrs["cell_leakage_power"])}


@pytest.mark.parametrize("rev", BOTH)
def test_leakage_written_is_the_reading_or_the_resolution(rev):
    """liberty.leakage_nw: the greater of the reading and the bench's resolution (1.2 pW here) --
    the reading above it, the resolution for a reading within it, either sign."""
    for reading, written in ordered([(0.05, 0.05), (0.0005, 0.0012), (-0.0005, 0.0012), (0.0013, 0.0013)], rev):
        assert liberty.leakage_nw(reading, 0.0012, "here") == written, reading


@pytest.mark.parametrize("rev", BOTH)
def test_leakage_written_is_the_measured_one(rev):
    """A leakage read above the bench's resolution is written as it is (liberty.logic_cell): an
    inverter (one supply), a level shifter (per supply), input low and high."""
    lo, hi = ordered([dict(vdd=2.5e-11), dict(vdd=7e-11 / 1.2)], rev)   # A, the bench read VDD alone
    w_lo, w_hi = ordered([0.03, 0.07], rev)                    # nW as written
    got = leakage_read_back(one_cell("tl_lv_inv_1", {(0,): lo, (1,): hi}))
    assert got == pytest.approx({("!A", "VDD"): w_lo, ("A", "VDD"): w_hi, "cell": 0.05})
    i_lo, i_hi = ordered([dict(vdd=2e-11, vddh=1e-11), dict(vdd=4e-11, vddh=5e-12)], rev)     # A per supply
    (v_lo, vh_lo), (v_hi, vh_hi) = ordered([(0.024, 0.033), (0.048, 0.0165)], rev)            # nW: 1.2 V, 3.3 V
    got = leakage_read_back(one_cell("tl_ls_up_cc", {(0,): i_lo, (1,): i_hi}))
    assert got == pytest.approx({("!A", "VDD"): v_lo, ("!A", "VDDH"): vh_lo, ("A", "VDD"): v_hi,
                                 ("A", "VDDH"): vh_hi, "cell": (0.024 + 0.033 + 0.048 + 0.0165) / 2})


@pytest.mark.parametrize("rev", BOTH)
def test_static_cell_leakage_is_the_measured_one(rev, monkeypatch):
    """characterise.static_leak_nw (a tie or tap cell's Liberty leakage): the supplies' measured
    power (24 + 33 pW, or 12 + 66 pW), above the bench's resolution, as it is."""
    from taperloop import characterise
    i_vdd, i_vddh = ordered([2e-11, 1e-11], rev)
    monkeypatch.setattr(characterise, "cell_def", lambda n: SimpleNamespace(devices=[object()], family="tap"))
    monkeypatch.setattr(characterise, "cell_leakage", lambda *a: {(): dict(vdd=i_vdd, vddh=i_vddh)})
    leak, tie = characterise.static_leak_nw("tl_tap", "tt", 27)
    assert leak == pytest.approx(0.078 if rev else 0.057) and tie is None


@pytest.mark.parametrize("rev", BOTH)
def test_table_lookup_tolerance_is_relative_to_the_greater(rev):
    """liberty._grid_key finds the grid point equal to float noise (1e-9 of the greater of the
    two), whichever of table and point is the greater; 1e-8 apart is another point."""
    near, far = (2.0 * (1 + 4e-10), 0.004), (2.0 * (1 + 1e-8), 0.004)
    for other in (near, far):
        table_key, point = ordered([(2.0, 0.004), other], rev)
        got = liberty._grid_key({(0.3, 0.001): 1.0, table_key: 2.0}, point)
        assert got == (table_key if other == near else None), (other, got)


# ---- kit comparison: the hv inverter of equal drive --------------------------------------------

@pytest.mark.parametrize("rev", BOTH)
def test_equal_drive_pairs_the_nearest_hv_inverter(rev, monkeypatch):
    """compare.hv_vs_lv pairs each lv inverter with the hv one of the nearest mean drive resistance
    (simulation stood in: each cell's delay slope gives the resistance named here, kOhm)."""
    from taperloop import compare
    r_kohm = {"tl_lv_inv_1": 9.0, "tl_lv_inv_2": 4.6, "tl_lv_inv_4": 2.4}
    hv = ["tl_hv_inv_1", "tl_hv_inv_2", "tl_hv_inv_4", "tl_hv_inv_8", "tl_hv_inv_16"]
    r_kohm |= dict(zip(hv, ordered([20.0, 10.0, 5.0, 2.5, 1.2], rev)))
    dl = 100e-15

    def settled(sub, ports, name, *a):
        slope = r_kohm[name[:-2]] * 1e3 * 0.69 * dl
        return [dict(cell_rise=0.0, cell_fall=0.0, cin=1e-15), dict(cell_rise=slope, cell_fall=slope),
                dict(e_rise=1e-15, e_fall=1e-15)]

    monkeypatch.setattr(compare, "build", lambda n: SimpleNamespace(area=1.0, domain=n.split("_")[1]))
    monkeypatch.setattr(compare, "extract_cell", lambda n: ("", []))
    monkeypatch.setattr(compare, "settled", settled)
    pairs = {l.split()[1]: l.split(" ~ ")[1].split()[0] for l in compare.hv_vs_lv() if l.startswith("- ")}
    want = ["tl_hv_inv_2", "tl_hv_inv_4", "tl_hv_inv_8"]
    assert pairs == dict(zip(["tl_lv_inv_1", "tl_lv_inv_2", "tl_lv_inv_4"], want[::-1] if rev else want))


# ---- the refusal of a spec: which stages count ---------------------------------------------------

class HvFitAtPoint:
    """A stand-in hv inverter fit at one of the six points: each stage (by its W/L ``x``) has the
    given (rise, fall) transitions there."""

    def __init__(self, taus: dict, i: int):
        self.taus, self.i = taus, i
        self.rec = dict(tables=[dict(c_l=[1.0, 1e4])], temp_c=27)
        self.lengths = [0.45]

    def check(self, *a):
        pass

    def tau(self, edge, l, tau_in, c_l, x):
        return self.taus[x][self.i][0 if edge == "rise" else 1]


@pytest.mark.parametrize("rev", BOTH)
def test_a_refusal_counts_only_stages_whose_least_transition_is_positive(rev, monkeypatch):
    """check_spec: a stage counts if its least transition over the points is above zero.  Stage 1
    spreads 1.5x; stage 2 has one transition below zero (its spread is meaningless): a +-15 %
    window (1.35x) is refused for stage 1's 1.50x, a +-25 % one (1.67x) is not."""
    i_hi = (size.NOMINAL + 1) % len(POINTS)
    taus = {1.0: [(15.0 if i == i_hi else 10.0, 11.0) for i in range(len(POINTS))],
            2.0: [(10.0, -1.0 if i == i_hi else 10.5) for i in range(len(POINTS))]}
    models = SimpleNamespace(inv=dict(hv=[HvFitAtPoint(taus, i) for i in range(len(POINTS))]))
    monkeypatch.setattr(size, "options", lambda *a, **k: ordered([SimpleNamespace(l=0.45, x=1.0),
                                                                  SimpleNamespace(l=0.45, x=2.0)], rev))
    with pytest.raises(size.SpecError, match=r"spreads at least 1\.50x"):
        size.check_spec(size.Spec(1e6, 0.5e-12, 10e-9, 0.15), models)
    size.check_spec(size.Spec(1e6, 0.5e-12, 10e-9, 0.25), models)


# ---- the functional check waits for the slower domain ---------------------------------------------

@pytest.mark.parametrize("name", ["tl_ls_up_cc", "tl_ls_dn"])
def test_functional_check_waits_the_slower_domains_delay(name):
    """spice.func.stated_delay: a level shifter (1.2 V in, 3.3 V out, or the other way round) is
    read after the greater of its domains' stated delays (3.3 V: 2 ns); an lv inverter after 0.5 ns."""
    from taperloop.cells import cell_def
    from taperloop.spice import func
    assert func.stated_delay(cell_def(name)) == 2.0e-9
    assert func.stated_delay(cell_def("tl_lv_inv_1")) == 0.5e-9


# ---- the row template's check: the greater of two rules ------------------------------------------

@pytest.mark.parametrize("rev", BOTH)
@pytest.mark.parametrize("rule, a, b, space", [("TGO.b/d", "TGO_b", "TGO_d", 0.34), ("TGO.a/c", "TGO_a", "TGO_c", 0.59)])
def test_template_check_needs_the_greater_of_two_rules(rev, rule, a, b, space):
    """tech.check_template: where two kit rules bound one spacing (TGO to lv PMOS 0.34 um, TGO over
    hv NMOS 0.59 um in the row template), the spacing must meet the greater of the two, whichever
    rule it is; the greater just met passes."""
    from taperloop import tech
    T = tech.T
    assert round(T.tgo[0] - T.lvp[1], 3) == 0.34 and round(T.hvn[0] - T.tgo[0], 3) == 0.59

    def flagged(greater: float) -> bool:
        r = dict(tech.RULES) | dict(zip((a, b), ordered([greater, space - 0.1], rev)))
        return any(v.startswith(rule) for v in tech.check_template(tech.T, r))

    assert flagged(space + 0.005) and not flagged(space)


# ---- the shifter fit's range, written into its fit file --------------------------------------------

@pytest.mark.parametrize("rev", BOTH)
def test_shifter_fit_range_is_least_and_greatest(rev, monkeypatch):
    """ls_fit.fit_point writes the fit's range: input transitions from the least to the greatest
    simulated, extra load from zero to the greatest (the per-k fits stood in)."""
    monkeypatch.setattr(ls_fit, "TAUS", tuple(ordered([0.2, 2.0, 0.05, 1.0, 0.5, 0.1], rev)))
    monkeypatch.setattr(ls_fit, "CXS", tuple(ordered([10e-15, 30e-15, 0.0], rev)))
    monkeypatch.setattr(ls_fit, "fit_k", lambda rows, k, corner, temp: dict(k=k))
    rows = [dict(corner="tt", temp=27, cx=0.0, wn=0.5 + 0.3 * i, l=(0.45, 0.6, 0.9, 0.45, 0.6, 2.0)[i],
                 wp=0.3 + 0.1 * i * i, tau=0.05 * (i + 1), cin=(1.0 + i + 0.1 * i * i) * 1e-15,
                 edyn=(2.0 + i + 0.05 * i ** 3) * 1e-15, elv=(1.0 + 0.2 * i + 0.01 * i * i) * 1e-12) for i in range(6)]
    rng = ls_fit.fit_point(rows, "tt", 27)["range"]
    assert rng["tau_in"] == [0.05, 2.0] and rng["c_x"] == pytest.approx([0.0, 30.0])


# ---- the sizer's choice: the least energy inside the band ------------------------------------------

LAST_STAGE = [(1.0, 3.0), (0.95, 1.5), (1.05, 2.0), (1.1, 0.5), (0.9, 2.5)]    # (width um, energy pJ)
OUT_OF_BAND = 3                        # the cheapest, but its output misses the band


def stand_in_stages(monkeypatch, rev):
    """Five options of one L (widths and energies of LAST_STAGE, in the order given) whose output
    is 1 ns at every point but OUT_OF_BAND's (2 ns); stage_eval and replay stood in (replay gives
    the chain's option names)."""
    opts = ordered([f"w{w}" for w, _ in LAST_STAGE], rev)
    e = np.array(ordered([e for _, e in LAST_STAGE], rev))
    out = np.array(ordered([2.0 if i == OUT_OF_BAND else 1.0 for i in range(len(LAST_STAGE))], rev))
    tab = SimpleNamespace(ok=np.ones(len(opts), bool), l=np.full(len(opts), 0.45), opts=opts,
                          w=np.array(ordered([w for w, _ in LAST_STAGE], rev)))

    def stage_eval(tab_, o, tr_in, tf_in, c_l):
        t = np.repeat(out[o][:, None], c_l.shape[1], axis=1)
        return t, t, e[o], np.ones(len(o), bool)

    monkeypatch.setattr(size, "stage_eval", stage_eval)
    monkeypatch.setattr(size, "replay", lambda tab_, chain, source, c_out: [str(o) for o in chain])
    n = len(POINTS)
    return tab, (lambda o: (np.zeros((len(o), n)), np.zeros((len(o), n)), np.zeros(len(o)))), np.ones(n)


@pytest.mark.parametrize("rev", BOTH)
def test_polish_takes_the_least_energy_width_in_the_band(rev, monkeypatch):
    """size.polish: of the last stage's widths within 15 %, the least energy whose output lies in
    the band (1.5 pJ at 0.95 um; 0.5 pJ at 1.1 um misses the band)."""
    tab, source, c_out = stand_in_stages(monkeypatch, rev)
    chain = [SimpleNamespace(l=0.45, w=1.0)]
    assert size.polish(tab, chain, source, c_out, (0.8, 1.2)) == ["w0.95"]


@pytest.mark.parametrize("rev", BOTH)
def test_local_resize_takes_the_least_energy_chain_in_the_band(rev, monkeypatch):
    """size.size_chain_local (the loop's resize) on a one-stage chain: the least energy in the band."""
    tab, source, c_out = stand_in_stages(monkeypatch, rev)
    assert size.size_chain_local(tab, source, c_out, (0.8, 1.2), [SimpleNamespace(w=1.0)]) == [["w0.95"]]


@pytest.mark.parametrize("rev", BOTH)
def test_a_stage_takes_the_table_of_the_nearest_fitted_length(rev):
    """InvModel.arrays: each stage's sub-models come from the table of the fitted L nearest its own
    (the committed hv fit: L 0.45, 0.6, 0.9, 2 um; a table's x range names it)."""
    m = size.Models().inv["hv"][size.NOMINAL]
    assert list(m.lengths) == [0.45, 0.6, 0.9, 2.0]
    x_range = {0.45: [0.6667, 125.16], 0.6: [0.5, 2.9333], 0.9: [0.3333, 7.8222], 2.0: [0.15, 0.88]}
    stages = ordered([(0.62, 0.6), (1.9, 2.0), (0.47, 0.45), (0.8, 0.9)], rev)
    got = m.arrays(np.array([l for l, _ in stages]))["x"]
    assert np.allclose(got, [x_range[near] for _, near in stages], rtol=1e-3, atol=0)


@pytest.mark.parametrize("esc, floored", [(0.3, 0.3), (-0.3, 0.0)])
def test_shifter_short_circuit_energy_is_floored_at_zero(esc, floored, monkeypatch):
    """size.shifter_energy: a fitted E_sc,ls above zero counts as it is, one below zero as none
    (the fit's per-k table stood in: r1 = 0, r2 = E_sc,ls; the other terms as fitted)."""
    models = size.Models()
    sh = size.make_shifter(models, 1.0, 0.2)

    def energy(e_sc: float) -> float:
        with monkeypatch.context() as m:
            m.setattr(size, "table", lambda fit, k: dict(r1_pj_per_ns=0.0, r2_pj=e_sc))
            return size.shifter_energy(models, sh, 5.0)

    assert energy(esc) - energy(0.0) == pytest.approx(floored, abs=1e-12)


# option: (its output transition, ns, at every point; its own energy, pJ)
BNB_OPTIONS = {"A": (1.0, 1.0), "B": (1.0, 0.4), "C": (5.0, 0.1), "D": (5.0, 0.45)}


@pytest.mark.parametrize("rev", BOTH)
def test_branch_and_bound_prunes_on_the_least_energy_found(rev, monkeypatch):
    """size.size_chain, two stages at most, band 0.8-1.2 ns (stage_eval, stage_energy and polish
    stood in): the one-stage chains B (0.4 pJ) and A (1.0 pJ) land in the band, so the bound is
    the least of them, 0.4 pJ; D alone (0.45 pJ, more than 0.4 pJ + 5 %) is pruned before a
    second stage, so D-B (0.85 pJ) and D-A never end; the six in-band chains that do, by energy."""
    names = ordered(list(BNB_OPTIONS), rev)
    out_t = np.array([BNB_OPTIONS[n][0] for n in names])
    e = np.array([BNB_OPTIONS[n][1] for n in names])
    n, p = len(names), len(POINTS)
    tab = SimpleNamespace(opts=names, ok=np.ones(n, bool), fine=np.ones(n, bool), coarse=np.ones(n, bool),
                          cin=np.zeros((p, n)), v=0.0, evals=SimpleNamespace(spend=lambda *a: None))

    def stage_eval(tab_, o, tr_in, tf_in, c_l):
        t = np.repeat(out_t[o][:, None], p, axis=1)
        return t, t, e[o], np.ones(len(o), bool)

    monkeypatch.setattr(size, "stage_eval", stage_eval)
    monkeypatch.setattr(size, "stage_energy", lambda tab_, o, *a: e[o])
    monkeypatch.setattr(size, "polish", lambda tab_, chain, source, c_out, band: SimpleNamespace(
        chain="-".join(chain), energy=sum(BNB_OPTIONS[c][1] for c in chain)))
    source = lambda o: (np.ones((len(o), p)), np.ones((len(o), p)), np.zeros(len(o)))      # noqa: E731
    got = size.size_chain(tab, source, np.ones(p), (0.8, 1.2), 2, keep=10)
    assert [r.chain for r in got] == ["B", "C-B", "B-B", "A", "C-A", "B-A"]
