"""The sizer on the driver spec's 16 cases (tests/cases/drivers.csv): every case sizes within its
limit of model evaluations (a count, taperloop.size.Evaluations) on the fitted models and lands in
its window at the six points (model) -- all but one: 200 fF at 10 ns +-30 % has no cross-domain
driver.  (The generated cells, as the closed loop leaves them,
pass the kit DRC and LVS in tests/test_drivers.py.)
A 10 ns edge on 200 fF needs a weak last stage (long L, or a slow input edge); every such stage's
output spreads more than 1.86x over tt/ss x -40..125 C (a 0.3 um L 0.9 um stage: 5.5-11.4 ns),
and in the cross-domain driver the slow edge can only come from another stage, which spreads
too.  The single-3.3 V driver meets it from a large R_s, whose R C does not spread."""
import csv
import inspect
from pathlib import Path

import numpy as np
import pytest

from taperloop import size as sizer
from taperloop.size import POINTS, Models, Spec, SpecError, check_spec, parse_value, parse_window, size_cv, size_hv
from taperloop.size import MAX_EVALUATIONS_CV, MAX_EVALUATIONS_HV, EvaluationLimit

CASES = Path(__file__).parent / "cases" / "drivers.csv"


def cases():
    rows = [r for r in csv.DictReader(l for l in CASES.open() if not l.startswith("#"))]
    return [Spec(parse_value(r["rs"], "ohm"), parse_value(r["cl"], "F"), parse_value(r["tau"], "s"),
                 parse_window(r["window"])) for r in rows]


SPECS = cases()


def test_the_cases_span_the_driver_spec():
    """The driver spec's cases: 16, loads 200 fF to 5 pF, 10-90 % output transitions 1-10 ns, R_s
    1 kOhm to 100 MOhm, windows within +-30 %."""
    assert len(SPECS) == 16
    assert {s.cl for s in SPECS} == {200e-15, 0.5e-12, 1e-12, 5e-12}
    assert {round(s.tau * 1e9) for s in SPECS} == {1, 2, 5, 10}
    assert min(s.rs for s in SPECS) == 1e3 and max(s.rs for s in SPECS) == 1e8
    assert all(s.window <= 0.30 for s in SPECS)


@pytest.fixture(scope="module")
def models():
    return Models()


INFEASIBLE = {"tl_drv_r100meg_c200f_t10n_w30"}  # see the module's docstring


@pytest.fixture(scope="module")
def results(models):
    out = {}
    for s in SPECS:
        check_spec(s, models)
        try:
            d = size_cv(s, models)
        except SpecError as e:
            d = e
        # the cross-domain sizing's model evaluations (also on the error of a spec no driver meets;
        # None if it stopped at its limit)
        out[s.cell_name()] = (s, d, getattr(d, "evaluations", None), size_hv(s, models))
    return out


@pytest.fixture(scope="module")
def designs(results):
    return {n: r for n, r in results.items() if not isinstance(r[1], Exception)}


def test_every_case_sizes_but_the_one_no_driver_can_meet(results):
    failed = {n for n, r in results.items() if isinstance(r[1], Exception)}
    assert failed == INFEASIBLE, {n: str(results[n][1]) for n in failed}
    assert "no cross-domain driver meets 10 ns" in str(results["tl_drv_r100meg_c200f_t10n_w30"][1])


def _over(results, lim_cv: int, lim_hv: int) -> dict:
    """Cases whose cross-domain or single-3.3 V sizing took more model evaluations than the limits."""
    return {n: (ev, h.evaluations) for n, (s, d, ev, h) in results.items()
            if ev is None or ev > lim_cv or h.evaluations > lim_hv}


def test_every_case_sizes_within_the_evaluation_limits(results):
    """Model evaluations per sizing call (a count, not seconds): every case, cross-domain (the
    proof that 200 fF at 10 ns has no driver included) and single-3.3 V, within the limits."""
    for n, (s, d, ev, h) in results.items():
        print(f"{n}: cross-domain {'its limit hit' if ev is None else f'{ev:,}'}, single-3.3 V "
              f"{h.evaluations:,} model evaluations")
    top_cv = max(ev or 0 for s, d, ev, h in results.values())
    top_hv = max(h.evaluations for s, d, ev, h in results.values())
    print(f"largest: {top_cv:,} of {MAX_EVALUATIONS_CV:,} (cross-domain), {top_hv:,} of {MAX_EVALUATIONS_HV:,} "
          f"(single-3.3 V)")
    assert not _over(results, MAX_EVALUATIONS_CV, MAX_EVALUATIONS_HV), _over(results, MAX_EVALUATIONS_CV,
                                                                             MAX_EVALUATIONS_HV)
    # the check catches a case over a limit: one below the largest count flags that case alone
    assert len(_over(results, top_cv - 1, MAX_EVALUATIONS_HV)) == 1
    assert len(_over(results, MAX_EVALUATIONS_CV, top_hv - 1)) == 1


def test_the_evaluation_limit_holds_at_its_count_and_fails_one_below(results, models, monkeypatch):
    """The sizer enforces its limit: a case sizes with the limit set to the count it takes, to the
    same design, and raises EvaluationLimit (naming count and limit) with the limit one lower.
    The count is what it says: the inverter part equals the rows stage_eval is given."""
    assert inspect.signature(size_cv).parameters["max_evaluations"].default == MAX_EVALUATIONS_CV
    assert inspect.signature(size_hv).parameters["max_evaluations"].default == MAX_EVALUATIONS_HV
    s = SPECS[2]                                   # 1 MOhm, 200 fF, 5 ns: a quick case
    assert (s.rs, round(s.tau * 1e9)) == (1e6, 5)
    _, d0, n_cv, h0 = results[s.cell_name()]
    rows = [0]
    stage_eval = sizer.stage_eval

    def counting(tab, o, *a):
        rows[0] += len(o)
        return stage_eval(tab, o, *a)

    for size, n, d_ref in ((size_cv, n_cv, d0), (size_hv, h0.evaluations, h0)):
        rows[0] = 0
        with monkeypatch.context() as m:
            m.setattr(sizer, "stage_eval", counting)
            d = size(s, models, max_evaluations=n)
        assert d.evaluations == n == sum(d.evaluation_parts.values())
        assert d.evaluation_parts["inverter"] == rows[0] > 0
        assert (d.front, d.back, d.energy) == (d_ref.front, d_ref.back, d_ref.energy)
        with pytest.raises(EvaluationLimit, match=f"would exceed the limit of {n - 1:,} "):
            size(s, models, max_evaluations=n - 1)


def test_every_case_lands_in_its_window_at_six_points(designs):
    for n, (s, d, ev, h) in designs.items():
        lo, hi = s.band
        for tau in d.out_tau + h.out_tau:
            assert len(tau) == len(POINTS) and np.all((tau >= lo) & (tau <= hi)), (n, tau)


def test_energy_is_above_the_floor_and_parts_add_up(designs):
    for n, (s, d, ev, h) in designs.items():
        floor = 0.5 * s.cl_ff * 3.3 ** 2 * 1e-3
        assert d.energy > floor and h.energy > floor, n
        assert sum(d.e_parts.values()) == pytest.approx(d.energy, rel=1e-9)


def test_fewer_stages_when_the_source_is_strong(designs):
    """Physics sanity: a 1 kOhm source never needs more front-end stages than a 100 MOhm one."""
    fe = {}
    for s, d, ev, h in designs.values():
        fe.setdefault(s.rs, []).append(len(d.front))
    assert max(fe[1e3]) <= min(fe[1e8])


def test_cross_domain_saves_energy_where_the_source_is_weak(designs):
    """The paper's point: with a 100 MOhm source the 1.2 V front end cuts the first stage's
    short-circuit energy (model, tt 27 C: 0.28x the single-3.3 V driver's at 1 pF, 0.61x at 5 pF)."""
    for s, d, ev, h in designs.values():
        if s.rs >= 1e8:
            assert d.energy < 0.7 * h.energy, (s, d.energy, h.energy)


# --- why 200 fF at 10 ns has no cross-domain driver, by simulation -----------------------------
def _tail_taus(stages: tuple, corner: str, temp: float) -> list[float]:
    """Output rise and fall (ns) of a chain of hv inverters, ``stages`` = ((W_n, L), ...) with
    W_p = 2.8 W_n, the last one on 200 fF, from a 1.25 ns 3.3 V edge."""
    from taperloop.spice.ngspice import TRAN_OPTIONS, model_lines, run_deck, tran_card
    lines = ["* hv tail", model_lines(corner), f".temp {temp}", TRAN_OPTIONS, "VDDH vddh 0 3.3",
             "VA n0 0 PWL(0 0 2n 0 3.25n 3.3 400n 3.3 401.25n 0)"]
    for k, (wn, l) in enumerate(stages):
        a, y = f"n{k}", "y" if k == len(stages) - 1 else f"n{k + 1}"
        lines += [f"XN{k} {y} {a} 0 0 sg13_hv_nmos w={wn}u l={l}u",
                  f"XP{k} {y} {a} vddh vddh sg13_hv_pmos w={2.8 * wn:.3f}u l={l}u"]
    lines += ["CL y 0 200f", ".meas tran tr TRIG v(y) VAL=0.33 RISE=1 TARG v(y) VAL=2.97 RISE=1",
              ".meas tran tf TRIG v(y) VAL=2.97 FALL=1 TARG v(y) VAL=0.33 FALL=1", tran_card(800e-9), ".end", ""]
    m = run_deck("\n".join(lines))
    return [m["tr"] * 1e9, m["tf"] * 1e9]


# two-stage tails: A (0.30 um, L 0.45-8 um) -> B (0.30 um, L 0.6-1.2 um); three-stage: a 10 um
# long middle stage slows B's input further
TAILS = [((0.30, la), (0.30, lb)) for la in (0.45, 2.0, 8.0) for lb in (0.6, 0.7, 0.8, 0.9, 1.0, 1.2)] + \
    [((0.30, la), (0.30, 10.0), (0.30, lc)) for la in (0.45, 10.0) for lc in (0.75, 0.9, 1.0)]


def _tails_in_band(lo: float, hi: float) -> list[tuple]:
    from taperloop.characterise import _pool
    jobs = [(t, p) for t in TAILS for p in POINTS]
    taus = dict(zip(jobs, _pool(lambda j: _tail_taus(j[0], *j[1]), jobs)))
    return [t for t in TAILS if all(lo <= v <= hi for p in POINTS for v in taus[(t, p)])]


@pytest.mark.kit
def test_no_hv_tail_lands_10ns_on_200fF_at_all_six_points():
    """The slow edge 200 fF at 10 ns +-30 % asks for needs a weak last stage; a longer L makes it
    weaker but spreads it more over tt/ss x -40..125 C (L 0.6: 1.82x, 0.9: 2.0x, 1.2: 2.15x), and
    the stages before it, however long, cannot slow its input enough to pull the spread under the
    window's 1.86x where the output is 7-13 ns.  Positive control: the same search finds tails for
    a 4-8 ns band."""
    assert _tails_in_band(7.0, 13.0) == []
    assert _tails_in_band(4.0, 8.0)
