"""Rise and fall of the library's level shifters at the library's six points (tt/ss x -40/27/125 C),
extracted, on the shifter bench of reports/shifters.md (``shifter_report.measure``: a 100 ps input
edge on a 1.2 V input, 200 ps on a 3.3 V one, 10-90 %; 50 fF on Y): Y's 10-90 % rise and fall
transitions agree when they lie within 10 % of each other (|rise - fall| over their mean, the
measure tests/test_ls_fit.py applies to the rise and fall of the fitted core's latch node).

None of these cells is sized by the fitted beta (taperloop/models/ls_fit.py: the cross-coupled core
with both latch devices at one L); each has fixed sizes in taperloop/cells/shifters.py.
``tl_ls_dn`` has no latch (a thick-oxide inverter on VDD, then a 1.2 V inverter): its rise and fall
agree (measured worst 3.2 %, tt 125 C).  ``tl_ls_up_cm`` (current mirror) and ``tl_ls_up_iso``
(the cross-coupled core with a gated pull-down and a clamp) do not: their probes hold the unmet
list's rows."""
from __future__ import annotations

import pytest

from taperloop.cells import build
from taperloop.characterise import _pool
from taperloop.extract import extract_cell
from taperloop.shifter_report import LOAD, SLEW, measure
from taperloop.spice.char import LIB_CORNERS, LIB_TEMPS
from taperloop.unmet import check_row

POINTS = [(c, t) for c in LIB_CORNERS for t in LIB_TEMPS]
WINDOW = 0.10          # rise and fall within 10 % of each other


def rise_fall_gap(rise: float, fall: float) -> float:
    """|rise - fall| over their mean."""
    if not all(isinstance(v, (int, float)) and v > 0 for v in (rise, fall)):     # None, nan, 0: unmeasured
        raise ValueError(f"rise {rise!r}, fall {fall!r}: a transition missing or not positive")
    return abs(rise - fall) / ((rise + fall) / 2)


def agree(rise: float, fall: float, window: float = WINDOW) -> bool:
    return rise_fall_gap(rise, fall) <= window


def worst(gaps: dict) -> tuple:
    """(point, gap) of the greatest gap of {point: gap}."""
    if not gaps:
        raise ValueError("no point measured")
    return max(gaps.items(), key=lambda kv: kv[1])


def transitions(cell: str) -> dict:
    """{(corner, temp): (Y rise, Y fall) transition, s} of the extracted cell at the six points."""
    c = build(cell)
    sub_ports = extract_cell(cell)
    res = _pool(lambda p: measure(sub_ports, f"{cell}_x", (c.in_domain, c.out_domain), *p), POINTS)
    return {p: (r["rise_transition"], r["fall_transition"]) for p, r in zip(POINTS, res)}


def summary(cell: str, tr: dict) -> tuple[bool, str]:
    """(every point agrees, the worst point's figures)."""
    (c, t), g = worst({p: rise_fall_gap(*v) for p, v in tr.items()})
    r, f = tr[(c, t)]
    ok = all(agree(*v) for v in tr.values())
    bench = f"{SLEW[build(cell).in_domain] * 1e12:.0f} ps input, {LOAD * 1e15:.0f} fF"
    return ok, (f"{cell} Y rise / fall {r * 1e12:.0f} / {f * 1e12:.0f} ps at {c} {t} C: {g * 100:.1f} % apart, "
                f"worst of the six points ({bench})")


# --- the comparison, just past its limit and just inside ---------------------------------------
def _pair(gap: float, mean: float = 500e-12) -> tuple[float, float]:
    return mean * (1 + gap / 2), mean * (1 - gap / 2)


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_a_gap_just_past_the_window_fails_and_just_inside_passes(slower):
    for gap, ok in ((0.101, False), (0.099, True)):
        a, b = _pair(gap)
        rise, fall = (a, b) if slower == "rise" else (b, a)
        assert rise_fall_gap(rise, fall) == pytest.approx(gap, rel=1e-12)
        assert agree(rise, fall) is ok, (slower, gap)


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_point_is_the_greatest_gap_in_either_order(order):
    gaps = [(("tt", 27), 0.03), (("ss", -40), 0.12)]
    assert worst(dict(gaps[::-1] if order else gaps)) == (("ss", -40), 0.12)


def test_a_missing_transition_or_point_fails():
    for bad in ((None, 1e-10), (1e-10, 0.0), (float("nan"), 1e-10)):
        with pytest.raises(ValueError, match="missing"):
            rise_fall_gap(*bad)
    with pytest.raises(ValueError, match="no point"):
        worst({})


# --- the shifters ------------------------------------------------------------------------------
@pytest.mark.kit
def test_level_down_rise_and_fall_agree_at_every_point():
    """tl_ls_dn: measured 0.6-3.2 % apart (worst tt 125 C: 451 / 466 ps)."""
    tr = transitions("tl_ls_dn")
    assert len(tr) == 6
    ok, what = summary("tl_ls_dn", tr)
    assert ok, what


@pytest.mark.kit
def test_unmet_row_ls_balance_cm():
    """tl_ls_up_cm: measured 23.8-35.5 % apart, Y's rise the slower at every point (worst ss -40 C:
    788 / 551 ps)."""
    check_row("ls-balance-cm", *summary("tl_ls_up_cm", transitions("tl_ls_up_cm")))


@pytest.mark.kit
def test_unmet_row_ls_balance_iso():
    """tl_ls_up_iso: measured 1.6-25.9 % apart (worst ss -40 C: 869 / 670 ps)."""
    check_row("ls-balance-iso", *summary("tl_ls_up_iso", transitions("tl_ls_up_iso")))
