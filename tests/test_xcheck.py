"""The loop's verdict under two extractors (taperloop.xcheck): klayout-pex judged whole
(loop.judge), Magic on the output; a driver outside the spec window under either is not converged.

Synthetic simulations (shaped like drvbench.simulate's output) on a real design from the sizer:
Magic 0.5 % past the window's top at one point alone, and 0.5 % under its bottom at another
alone, are refused naming the extractor, the point and the edge; their twins 0.1 % inside
converge; five Magic points are refused as incomplete evidence.  A verdict damaged to ignore the
second extractor (tests/damage/verdict.py) is caught.  The spread and the guard it gives are
checked in both orders.  A live Magic extraction of a generated driver is traced and instrumented
like klayout-pex's."""
import copy

import pytest

from damage import verdict as damaged
from taperloop import xcheck
from taperloop.loop import converged, judge, signature, unmet_terms
from taperloop.size import POINTS, Models, Spec, size_cv
from test_verdict import sims_as_assumed

SPEC = Spec(100e6, 1e-12, 2e-9, 0.3)
PAST, INSIDE = 0.005, 0.001                 # 0.5 % outside the window; its twin 0.1 % inside

# (point, edge, side): Magic past the window at one point alone, each side
CASES = [(("ss", 125), "rise", "above"), (("tt", -40), "fall", "below"),
         (("ss", -40), "fall", "above"), (("tt", 125), "rise", "below")]


@pytest.fixture(scope="module")
def design():
    return size_cv(SPEC, Models())


def at(p) -> str:
    return f"{p[0]} {p[1]:g} C"


def edge_value(side: str, frac: float) -> float:
    """The window's edge on ``side`` moved by ``frac`` (positive: outside, negative: inside)."""
    lo, hi = SPEC.band
    return hi * (1 + frac) if side == "above" else lo * (1 - frac)


def magic_with(design, point, edge, value) -> list[dict]:
    sims = sims_as_assumed(design)
    sims[POINTS.index(point)][f"tau_{edge}"] = value
    return sims


def verdict(design, kpex, magic):
    """(converged?, the check) with the sizes unchanged: only the evidence decides."""
    sig = signature(design)
    chk = xcheck.judge_both(design, SPEC, kpex, magic)
    return converged(chk, sig, copy.deepcopy(sig)), chk


def assert_refused_naming(design, magic, point, edge, side):
    """Not converged, for exactly one reason: Magic's output edge at that point, on that side."""
    ok, chk = verdict(design, sims_as_assumed(design), magic)
    assert not ok
    assert chk.missing == [] and chk.stages == [] and len(chk.output) == 1, chk.out_of_window
    (msg,) = chk.output
    assert msg.startswith(f"Magic: output {edge} ") and f" {side} the window" in msg and msg.endswith(at(point)), msg


def test_both_in_the_window_converge(design):
    ok, chk = verdict(design, sims_as_assumed(design), sims_as_assumed(design))
    assert ok and chk.out_of_window == []


@pytest.mark.parametrize("point,edge,side", CASES)
def test_magic_past_the_window_at_one_point_alone_is_not_converged(design, point, edge, side):
    kpex = sims_as_assumed(design)
    assert judge(design, SPEC, kpex, SPEC.window).ok          # klayout-pex alone would converge
    assert_refused_naming(design, magic_with(design, point, edge, edge_value(side, PAST)), point, edge, side)


@pytest.mark.parametrize("point,edge,side", CASES)
def test_magic_just_inside_the_window_converges(design, point, edge, side):
    ok, chk = verdict(design, sims_as_assumed(design), magic_with(design, point, edge, edge_value(side, -INSIDE)))
    assert ok, chk.out_of_window


def test_magic_incomplete_is_not_converged(design):
    sig = signature(design)
    chk = xcheck.judge_both(design, SPEC, sims_as_assumed(design), sims_as_assumed(design)[:5])
    assert chk.missing == [f"Magic: no simulation at {at(POINTS[5])}"], chk.missing
    assert unmet_terms(chk, sig, sig) == ["evidence incomplete"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_magic_edge_unmeasured_is_not_converged(design, edge):
    chk = xcheck.judge_both(design, SPEC, sims_as_assumed(design), magic_with(design, POINTS[2], edge, None))
    assert chk.missing == [f"Magic: output {edge} not measured at {at(POINTS[2])}"], chk.missing


def test_klayout_pex_past_the_window_alone_is_still_refused(design):
    """The second extractor adds a condition; it does not replace the first's."""
    point, edge, side = CASES[0]
    kpex = magic_with(design, point, edge, edge_value(side, PAST))
    ok, chk = verdict(design, kpex, sims_as_assumed(design))
    assert not ok and len(chk.output) == 1 and chk.output[0].startswith(f"output {edge} "), chk.output


def test_magic_stages_are_not_judged(design):
    """Stage windows are around what the sizing assumed, from models refitted on klayout-pex: only
    Magic's output is judged (its stage lists may be anything, even absent)."""
    magic = sims_as_assumed(design)
    for s in magic:
        s["stages"] = []
    assert verdict(design, sims_as_assumed(design), magic)[0]


def test_a_verdict_blind_to_the_second_extractor_is_caught(design, monkeypatch):
    point, edge, side = CASES[0]
    magic = magic_with(design, point, edge, edge_value(side, PAST))
    assert_refused_naming(design, magic, point, edge, side)
    damaged.blind_to_second_extractor(monkeypatch)
    with pytest.raises(AssertionError):
        assert_refused_naming(design, magic, point, edge, side)


# ---- the spread and the guard it gives --------------------------------------------------------

def figs(values: dict, tau: float = 1.0) -> dict:
    """figures() of synthetic sims: every point ``tau`` ns rise and fall, 1 pJ, but ``values``."""
    base = {xcheck.point_key(p): dict(rise=tau, fall=tau, energy_pj=1.0) for p in POINTS}
    for (p, k), v in values.items():
        base[p][k] = v
    return base


@pytest.mark.parametrize("order", [1, -1])
def test_spread_is_the_worst_signed_difference_in_either_order(order):
    """The worst relative difference wins whichever comes first and whatever its sign."""
    pts = [xcheck.point_key(p) for p in POINTS][::order]
    second = figs({(pts[0], "rise"): 1.01, (pts[-1], "fall"): 0.98, (pts[0], "energy_pj"): 1.03,
                   (pts[-1], "energy_pj"): 0.96})
    s = xcheck.spread(figs({}), second)
    assert s["tau"] == pytest.approx(-0.02) and s["tau_at"] == f"{pts[-1]} fall"
    assert s["energy"] == pytest.approx(-0.04) and s["energy_at"] == pts[-1]


def test_figures_keep_every_point_as_loop_json_keys_them(design):
    f = xcheck.figures(sims_as_assumed(design))
    assert list(f) == [f"{c} {t}" for c, t in POINTS]
    assert f["ss 125"] == dict(rise=SPEC.tau_ns, fall=SPEC.tau_ns, energy_pj=0.1)


@pytest.mark.parametrize("factor", [1.014, 0.986])
def test_guard_after_a_magic_miss_is_the_larger_of_miss_and_spread(design, factor):
    """Either sign of the spread counts; the larger of it and the model's miss wins, either way
    round; the guard stays within its bound."""
    kpex = sims_as_assumed(design)
    magic = sims_as_assumed(design)
    magic[5]["tau_rise"] *= factor
    assert xcheck.aimed_guard(0.01, kpex, magic) == pytest.approx(0.014)        # the spread
    assert xcheck.aimed_guard(0.02, kpex, magic) == pytest.approx(0.02)         # the miss
    magic[5]["tau_rise"] = kpex[5]["tau_rise"] * (1 + 2 * xcheck.GUARD_CAP)
    assert xcheck.aimed_guard(0.01, kpex, magic) == xcheck.GUARD_CAP


# ---- a live Magic extraction of a generated driver ---------------------------------------------

@pytest.mark.kit
def test_magic_extraction_of_a_driver_traces_like_klayout_pex(design):
    """Magic's netlist of the same generated driver (its own net names, ``.subckt`` in lower case)
    is traced to the same stages and instrumented with every stage net as a port."""
    from taperloop import drvcell
    from taperloop.extract import extract_cell
    from taperloop.spice.drvbench import instrument, trace
    name = "tl_drv_xcheck_probe"
    drvcell.generate(design, name)
    got = {}
    for engine in ("kpex", "magic"):
        sub, ports = extract_cell(name, engine)
        assert set(ports) == {"A", "Y", "VDD", "VDDH", "VSS"}, (engine, ports)
        stages = trace(sub)
        text, _, extra = instrument(sub)
        head = next(l for l in text.splitlines() if l.lower().startswith(".subckt"))
        # the bench connects the subcircuit by position: its ports, the probes, the stage nets
        assert len(head.split()) == 2 + len(ports) + len(extra), (engine, head, extra)
        got[engine] = [(s["kind"], s["domain"], len(s.get("n", [])), len(s.get("p", []))) for s in stages]
    assert got["magic"] == got["kpex"]


# ---- reports/drivers.md: the spread and margins per case ----------------------------------------

def record(kpex: dict, magic: dict | None = None, **kw) -> dict:
    ex = {"kpex": kpex} | ({"magic": magic} if magic is not None else {})
    return dict(cell="tl_drv_x", status="converged", iterations=3, extractors=ex) | kw


@pytest.mark.parametrize("order", [1, -1])
def test_report_margin_is_the_least_either_edge_in_either_order(order):
    """1.4-2.6 ns window: 2.58 ns is 0.77 % under the top, 1.42 ns 1.43 % over the bottom."""
    from taperloop.drivers_report import _margin_text
    pts = [xcheck.point_key(p) for p in POINTS][::order]
    f = figs({(pts[0], "rise"): 2.58, (pts[-1], "fall"): 1.42}, tau=2.0)
    assert _margin_text(record(f, f), SPEC, "magic") == "0.77 %"
    out = figs({(pts[0], "rise"): 2.58, (pts[-1], "fall"): 1.42, (pts[1], "fall"): 2.62}, tau=2.0)
    assert _margin_text(record(f, out), SPEC, "magic") == "-0.77 %"
    assert _margin_text(record(f), SPEC, "magic") == "-"


def test_report_spread_and_limit_reasons():
    from taperloop.drivers_report import _limit_lines, _spread_text
    magic = figs({("ss 125", "rise"): 1.012, ("tt 27", "energy_pj"): 1.05})
    assert _spread_text(record(figs({}), magic)) == ("+1.20 % (ss 125 rise)", "+5.00 % (tt 27)")
    assert _spread_text(record(figs({}))) == ("-", "-")                  # Magic not asked
    stuck = record(figs({}), status="iteration limit reached", iterations=10,
                   problems=["output rise 13.1 ns above the window 7-13 ns at ss 125 C"])
    assert _limit_lines([(SPEC, record(figs({})), stuck)]) == [
        "- `tl_drv_x` (10 iterations): output rise 13.1 ns above the window 7-13 ns at ss 125 C"]
    assert _limit_lines([(SPEC, record(figs({})), record(figs({})))]) == ["- none"]


# ---- the loop goes on after Magic refuses, aimed inside by the spread ---------------------------

def as_modelled(d) -> list[dict]:
    """klayout-pex simulations where the model put everything, the output included."""
    r, f = d.out_tau
    return sims_as_assumed(d, [float(x) for x in r], [float(x) for x in f])


def nearest_edge(sims: list[dict]) -> tuple[int, str, str]:
    """(point index, edge, side) of the output nearest the window's edge."""
    lo, hi = SPEC.band
    return min(((i, e, side) for i, s in enumerate(sims) for e in ("rise", "fall") for side in ("above", "below")),
               key=lambda k: hi / sims[k[0]][f"tau_{k[1]}"] if k[2] == "above" else sims[k[0]][f"tau_{k[1]}"] / lo)


def test_the_loop_goes_on_after_magic_refuses_and_aims_by_the_spread(tmp_path, monkeypatch, no_handover):
    """loop() with its simulations made up (klayout-pex: every stage and the output where the
    sizing put them; Magic: the same, but the output 0.5 % past the window where it is nearest
    an edge, the first time it is asked) and its refit a copy: the iteration Magic refuses is not converged and
    not the last, the next sizing's guard is the larger of what the model missed and the measured spread
    (xcheck.aimed_guard on that iteration's figures), and the loop converges once Magic finds the
    output inside."""
    import csv
    import json
    from taperloop import loop as L
    asked, guards_used, aimed = [], [], []
    lo, hi = SPEC.band

    def fake_sims(d, name, spec, pool, engine="kpex"):
        sims = as_modelled(d)
        if engine == xcheck.SECOND:
            asked.append(name)
            if len(asked) == 1:
                i, edge, side = nearest_edge(sims)
                sims[i][f"tau_{edge}"] = edge_value(side, PAST)
        return sims, 10e-9

    real_local, real_aimed = L.resize_local, xcheck.aimed_guard

    def spy_aimed(miss, first, second):
        aimed.append((miss, xcheck.spread(xcheck.figures(first), xcheck.figures(second))["tau"],
                      real_aimed(miss, first, second)))
        return aimed[-1][2]

    monkeypatch.setattr(L, "simulate_design", fake_sims)
    monkeypatch.setattr(L, "refit_all", lambda d, models, sims, src, dst, tag: L.seed_fits(src, dst))
    monkeypatch.setattr(L, "resize_local", lambda d, m, g=0.0: guards_used.append(g) or real_local(d, m, g))
    monkeypatch.setattr(xcheck, "aimed_guard", spy_aimed)
    rec = L.loop(SPEC, tmp_path / "run", None, progress=lambda s: None)
    rows = list(csv.DictReader((tmp_path / "run" / "loop.csv").open()))
    refused = [r for r in rows if "magic" in json.loads(r["extractors"]) and r["in_window"] == "False"]
    assert rec["status"] == "converged" and len(asked) == 2, (rec["status"], asked)
    assert len(refused) == 1 and int(refused[0]["iteration"]) < int(rows[-1]["iteration"])
    ((miss, spread, guard),) = aimed
    assert 0 < abs(spread) < xcheck.GUARD_CAP and guard == pytest.approx(max(miss, abs(spread)))
    assert guards_used[0] == guard, guards_used          # the first resize after the refusal
    assert all(lo <= v[e] <= hi for v in rec["extractors"]["magic"].values() for e in ("rise", "fall"))
