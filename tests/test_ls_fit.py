"""The level shifter's beta fit (paper eq. 13) refitted from our extracted shifter (issue 4)."""
import json

import pytest

from taperloop.characterise import _pool
from taperloop.models import ls_fit as F

pytestmark = pytest.mark.kit
POINTS = [(c, t) for c in F.CORNERS for t in F.TEMPS]
TAU_CHECK = 0.3            # ns: not one of the fitted input transitions
WINDOW = 0.10              # rise and fall within +-10 % of their mean (the driver-sizing window)


def balance(beta, corner, temp):
    r = F.point(round(beta, 2), corner, temp, TAU_CHECK)
    return abs(r["tr"] - r["tf"]) / ((r["tr"] + r["tf"]) / 2)


def test_fit_files_name_their_scope_and_error():
    assert TAU_CHECK not in F.TAUS
    for c, t in POINTS:
        d = F.load(c, t)
        assert d["corner"] == c and d["temp_c"] == t and d["tau_in_range_ns"] == [min(F.TAUS), max(F.TAUS)]
        assert d["beta_err_worst"] < 0.10, d["beta_err_worst"]


def test_committed_fits_equal_a_refit(tmp_path):
    F.fit_all(_pool, progress=lambda s: None, out=tmp_path)
    for c, t in POINTS:
        name = F.load(c, t)
        new = json.loads((tmp_path / f"ls_cc_{c}_{'m40C' if t < 0 else f'{t}C'}.json").read_text())
        assert new == name, f"{c} {t}: committed fit is stale; run `taperloop fit-ls`"


def test_shifter_sized_by_the_fit_is_balanced_at_an_unfitted_tau():
    res = _pool(lambda p: balance(F.beta_for(TAU_CHECK, *p), *p), POINTS)
    assert max(res) <= WINDOW, dict(zip(POINTS, res))


def test_balance_check_catches_a_wrong_fit():
    """The same check with beta from a damaged fit (s2 halved) fails."""
    d = F.load("tt", 27)
    beta = d["s1_per_ns"] * TAU_CHECK + d["s2"] / 2
    assert balance(beta, "tt", 27) > WINDOW


def test_fit_refuses_an_input_transition_outside_its_range():
    with pytest.raises(ValueError):
        F.beta_for(5.0, "tt", 27)
