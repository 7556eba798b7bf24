"""The inverter models: fit files that name their scope and error, refuse to be used outside
it, and predict extracted inverters that were not part of the fit."""
import json
import shutil

import pytest
from damage import readers

from taperloop.models import fitfile, inv_char as C
from taperloop.models.inverter import CORNERS, DECADES, TEMPS, InvModel, fit_name, prepare
from taperloop.models.fitfile import FITS, OutOfScope, TemperatureMismatch
from taperloop.size import Models
from taperloop.unmet import check_row

POINTS = [(c, t) for c in CORNERS for t in TEMPS]


@pytest.mark.parametrize("domain", ["lv", "hv"])
def test_fit_files_name_device_corner_temperature_range_and_error(domain):
    for c, t in POINTS:
        rec = json.loads((FITS / fit_name(domain, c, t)).read_text())
        assert rec["device"] == [f"sg13_{domain}_nmos", f"sg13_{domain}_pmos"]
        assert rec["corner"] == c and rec["temp_c"] == t
        assert rec["range"]["tau_in"] == [0.003, 10000.0]
        for tb in rec["tables"]:
            assert len(tb["submodels"]) == 7 and tb["x"][0] < tb["x"][1]
            for s in tb["submodels"]:
                for key in ("tau_rise_err", "tau_fall_err", "esc_err_of_total"):
                    assert 0 <= s[key][0] <= s[key][1]


def test_mean_errors_are_what_the_report_states():
    """Every sub-model's mean tau error below 12 % and mean E_sc error below 25 % of the stage
    energy, at every point (measured worst: 10.1 % and 22.5 %, lv ss -40 C; reports/models.md)."""
    for d in ("lv", "hv"):
        for c, t in POINTS:
            rec = json.loads((FITS / fit_name(d, c, t)).read_text())
            for tb in rec["tables"]:
                for s in tb["submodels"]:
                    for key, lim in (("tau_rise_err", 0.12), ("tau_fall_err", 0.12), ("esc_err_of_total", 0.25)):
                        assert s[key][0] < lim, (d, c, t, tb["l"], s["tau_lo"], key, s[key])


def test_a_27C_fit_used_at_125C_is_flagged(tmp_path):
    m = InvModel.load("hv", "tt", 27)
    with pytest.raises(TemperatureMismatch):
        m.check(125, 0.45, 0.2, 4.0, 40.0)
    # a fits folder whose 125 C file is the 27 C fit: the sizer refuses to load it
    for f in FITS.glob("*.json"):
        shutil.copy(f, tmp_path / f.name)
    shutil.copy(FITS / fit_name("hv", "tt", 27), tmp_path / fit_name("hv", "tt", 125))
    with pytest.raises(TemperatureMismatch):
        Models(tmp_path)


@pytest.mark.parametrize("args", [(0.45, 20000.0, 4.0, 40.0), (0.6, 0.2, 4.0, 40.0), (0.45, 0.2, 500.0, 4000.0),
                                  (2.0, 0.2, 3.0, 30.0)])
def test_out_of_range_raises(args):
    with pytest.raises(OutOfScope):
        InvModel.load("hv", "tt", 27).check(27, *args)


OFF_GRID = [C.Variant("lv", 0.45, 1, 0.25), C.Variant("hv", 0.44, 8, 0.45), C.Variant("hv", 0.38, 2, 0.9)]
TAU_OFF_GRID = 0.2                 # ns: between the grid's 0.1 and 0.3 ns
PREDICTION = 0.20                  # tau_out relative; E_sc relative to the stage's transition energy
ESC_EFFORT_MIN = 15.0              # fF of load per unit W/L: E_sc is held to PREDICTION from here up


def off_grid_points(v: C.Variant) -> list[dict]:
    """Every load of the variant's grid (C.loads: 0.3 to 1000 fF per unit W/L, 0.5 fF to 6 pF),
    extracted and simulated at tt 27 C and TAU_OFF_GRID, E_sc split off as the fits split it
    (inverter.prepare: the transition energy minus the same stage's and load's at the grid's
    fastest input, DECADES[0][0])."""
    rows = C.point(v, "tt", 27, TAU_OFF_GRID) + C.point(v, "tt", 27, DECADES[0][0])
    return sorted((r for r in prepare(rows, v.domain) if r["tau_in"] == TAU_OFF_GRID), key=lambda r: r["c_l"])


def esc_error(m: InvModel, v: C.Variant, r: dict) -> float:
    """The model's E_sc error at one point, relative to the stage's whole transition energy."""
    return abs(m.e_sc(v.l, r["tau_in"], r["c_l"], v.x) - r["e_sc"]) / r["e_tot"]


def light(v: C.Variant, r: dict) -> bool:
    return r["c_l"] / v.x < ESC_EFFORT_MIN * (1 - 1e-9)


@pytest.fixture(scope="module")
def off_grid(pool) -> dict:
    """{variant: its points (off_grid_points)}, the three variants at once."""
    for v in OFF_GRID:
        assert v not in C.VARIANTS
    return dict(zip(OFF_GRID, pool.map(off_grid_points, OFF_GRID)))


@pytest.mark.kit
@pytest.mark.parametrize("v", OFF_GRID, ids=lambda v: v.name)
def test_model_predicts_tau_at_every_load_and_esc_from_15_fF_per_unit_W_L(off_grid, v):
    """A W not in the grid, extracted and simulated at tt 27 C and an input transition between
    grid points, at every load of the grid (0.3 to 1000 fF per unit W/L): rise and fall within
    20 % at every load; E_sc within 20 % of the stage's energy at every load from 15 fF per unit
    W/L up.  Below that, on the lightest loads, the model's E_sc misses by more (measured on these
    three variants: 23.7 % at 0.54 fF and 22.9 % at 1.8 fF for lv L 0.25 um, 20.8 % at 3.4 fF for
    hv L 0.9 um; 6.9 to 15.3 % at the six other light loads): that figure is unmet, held to the
    list by the next test (UNMET.md, inv-esc-light-load).  Every point lies inside the fit's
    stated scope."""
    m = InvModel.load(v.domain, "tt", 27)
    rows = off_grid[v]
    assert len(rows) == len(C.loads(v)) >= 7
    heavy = 0
    for r in rows:
        c = r["c_l"]
        m.check(27, v.l, TAU_OFF_GRID, v.x, c)                  # inside the fit's scope: raises if not
        assert m.tau("rise", v.l, TAU_OFF_GRID, c, v.x) == pytest.approx(r["tau_r"], rel=PREDICTION), r
        assert m.tau("fall", v.l, TAU_OFF_GRID, c, v.x) == pytest.approx(r["tau_f"], rel=PREDICTION), r
        if not light(v, r):
            heavy += 1
            assert esc_error(m, v, r) <= PREDICTION, (c, esc_error(m, v, r), r)
    assert heavy == 4


@pytest.mark.kit
def test_esc_at_light_loads_is_held_to_the_unmet_list(off_grid):
    """E_sc within 20 % of the stage's energy below 15 fF per unit W/L too: unmet today, so the row
    inv-esc-light-load must be listed (and must leave the list once the model meets it)."""
    errs = [(esc_error(InvModel.load(v.domain, "tt", 27), v, r), v, r) for v, rows in off_grid.items()
            for r in rows if light(v, r)]
    assert len(errs) == 9
    worst, v, r = max(errs, key=lambda e: e[0])
    past = sum(e > PREDICTION for e, _, _ in errs)
    check_row("inv-esc-light-load", past == 0,
              f"{past} of {len(errs)} light-load points past {PREDICTION:.0%}, worst {worst * 100:.1f} % "
              f"({v.name}, {r['c_l']:.2f} fF)")


def test_damaged_fit_is_caught(tmp_path):
    """A fit file whose temperature field was edited is refused where it is used."""
    rec = json.loads((FITS / fit_name("lv", "ss", 125)).read_text())
    bad = readers.with_field(rec, 27, "temp_c")                # tests/damage/readers.py
    for f in FITS.glob("*.json"):
        shutil.copy(f, tmp_path / f.name)
    fitfile.write(tmp_path / fit_name("lv", "ss", 125), bad)
    with pytest.raises(TemperatureMismatch):
        Models(tmp_path)
