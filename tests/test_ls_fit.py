"""The level shifter's models (paper eqs. 13, 15, 16, 19) refitted from our extracted shifter
core, one table per k."""
import json

import pytest

from taperloop.characterise import _pool
from taperloop.models import fitfile, ls_fit as F

pytestmark = pytest.mark.kit
POINTS = [(c, t) for c in F.CORNERS for t in F.TEMPS]
TAU_CHECK = 0.3            # ns: not one of the fitted input transitions
WINDOW = 0.10              # rise and fall within +-10 % of their mean (the driver-sizing window's bound)


def balance(k, beta, corner, temp):
    r = F.point(k, round(beta, 2), corner, temp, TAU_CHECK)
    return abs(r["tr"] - r["tf"]) / ((r["tr"] + r["tf"]) / 2)


def test_fit_files_name_their_scope_and_error():
    assert TAU_CHECK not in F.TAUS
    for c, t in POINTS:
        d = F.load(c, t)
        assert d["corner"] == c and d["temp_c"] == t and d["range"]["tau_in"] == [min(F.TAUS), max(F.TAUS)]
        assert d["range"]["k"] == list(F.K_GRID)
        for tb in d["per_k"]:
            assert tb["beta_err"][1] < 0.12, (c, t, tb["k"], tb["beta_err"])
            assert tb["esc_err"][1] < 0.12, (c, t, tb["k"], tb["esc_err"])        # worst measured: 10 %
        assert "falling" in d["esc_definition"]


def test_shifter_sized_by_the_fit_is_balanced_at_an_unfitted_tau():
    """k = 1 and k = 2 at all six corner/temperature points."""
    jobs = [(k, c, t) for k in (1.0, 2.0) for c, t in POINTS]
    res = _pool(lambda j: balance(j[0], F.beta_for(TAU_CHECK, j[1], j[2], k=j[0]), j[1], j[2]), jobs)
    assert max(res) <= WINDOW, dict(zip(jobs, res))


def test_balance_check_catches_a_wrong_fit():
    """The same check with beta from a damaged fit (s2 halved) fails."""
    tb = F.table(F.load("tt", 27), 1.0)
    (sb,) = [sb for sb in tb["beta_sub"] if sb["tau_lo"] <= TAU_CHECK <= sb["tau_hi"]]
    beta = sb["s1_per_ns"] * TAU_CHECK + sb["s2"] / 2
    assert balance(1.0, beta, "tt", 27) > WINDOW


def test_fit_refuses_an_input_transition_outside_its_range():
    with pytest.raises(ValueError):
        F.beta_for(5.0, "tt", 27)


def test_a_27C_fit_used_at_125C_is_flagged():
    fit = F.load("tt", 27)
    with pytest.raises(fitfile.TemperatureMismatch):
        F.beta_for(0.3, "tt", 125, fit=fit)
    with pytest.raises(fitfile.TemperatureMismatch):
        F.load("tt", 27, scope_temp=125)


def test_esc_is_the_contention_through_the_falling_side():
    """E_sc,ls grows with k tau_in at every point for k >= 1 (the paper's r1 > 0), and its
    intercept grows with k (a wider pull-up fights longer)."""
    for c, t in POINTS:
        d = F.load(c, t)
        r2 = [F.table(d, k)["r2_pj"] for k in (1.0, 2.0, 4.0)]
        assert r2 == sorted(r2), (c, t, r2)
        for k in (1.0, 2.0, 4.0):
            assert F.table(d, k)["r1_pj_per_ns"] > 0, (c, t, k)


def test_committed_points_are_reproduced_by_fresh_simulation():
    """Spot check: the balanced beta and E_sc,ls at tt 27 C, k = 1, tau_in = 0.2 ns, from the
    extracted variants simulated now, equal the committed fit's point."""
    k, tau = 1.0, 0.2
    rows = _pool(lambda b: F.point(k, b, "tt", 27, tau), F.BETAS[k])
    beta, mix = F.balanced(rows)
    (p,) = [p for p in F.table(F.load("tt", 27), k)["points"] if p["tau_ns"] == tau]
    assert beta == pytest.approx(p["beta"], rel=1e-3) and mix["esc"] * 1e12 == pytest.approx(p["esc_pj"], rel=1e-3)
