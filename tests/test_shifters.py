"""Level shifters (issue 4): every shifter, extracted, flips both ways at every corner and
temperature, at nominal and at low supplies."""
import itertools

import pytest

from taperloop.build import ROOT
from taperloop.cells import build
from taperloop.characterise import _pool, functional
from taperloop.spice.ngspice import CORNERS
from taperloop.views import liberty

pytestmark = pytest.mark.kit
SHIFTERS = ["tl_ls_up_cc", "tl_ls_up_cm", "tl_ls_dn"]
SUPPLIES = [(1.2, 3.3), (1.08, 3.0)]


def test_every_shifter_flips_everywhere():
    grid = list(itertools.product(SHIFTERS, CORNERS, (-40, 27, 125), SUPPLIES))
    res = _pool(lambda j: functional(j[0], j[1], j[2], vdd=j[3][0], vddh=j[3][1]), grid)
    bad = {j: r for j, r in zip(grid, res) if r}
    assert not bad, bad
    assert len(grid) == 3 * 5 * 3 * 2


def test_flip_check_catches_a_shifter_that_cannot_flip():
    """The same check on a damaged copy: the pull-down's gate contact removed."""
    from taperloop.build import sandwich
    from taperloop.extract import extract_gds
    from taperloop.signoff import damage as D
    import tempfile
    from pathlib import Path
    d = Path(tempfile.mkdtemp(dir=ROOT / "build"))
    gds, cdl, top = sandwich("tl_ls_up_cc", d / "ok")
    bad = d / "no_contact.gds"
    D.remove_gate_contact(gds, bad)
    sub_ports = extract_gds(bad, cdl, top, "tl_ls_up_cc_damaged")
    assert functional("tl_ls_up_cc", "tt", 27, sub_ports=sub_ports)


def test_liberty_marks_the_level_shifters():
    lib = liberty.parse((ROOT / "lib" / "tl_tt_27C.lib").read_text())
    for n, kind, rin, rout in (("tl_ls_up_cc", "LH", "VDD", "VDDH"), ("tl_ls_up_cm", "LH", "VDD", "VDDH"),
                               ("tl_ls_dn", "HL", "VDDH", "VDD")):
        (c,) = lib.find("cell", n)
        assert c.attrs["is_level_shifter"] == "true" and c.attrs["level_shifter_type"] == kind
        (a,) = c.find("pin", "A")
        (y,) = c.find("pin", "Y")
        assert a.attrs["related_power_pin"] == rin and y.attrs["related_power_pin"] == rout
        assert a.attrs["level_shifter_data_pin"] == "true"


def test_current_mirror_static_current_is_measured_and_reported():
    """The type-II shifter draws static current with A low (its mirror conducts); with A high
    only the mirror's subthreshold leakage (measured 0.12 uA vs 61 uA at tt 27 C)."""
    from taperloop.shifter_report import measure
    from taperloop.extract import extract_cell
    r = measure(extract_cell("tl_ls_up_cm"), "tl_ls_up_cm_x", ("lv", "hv"), "tt", 27)
    assert r["i_low"]["vddh"] > 1e-6 and r["i_low"]["vddh"] > 100 * r["i_high"]["vddh"], r
    text = (ROOT / "reports" / "shifters.md").read_text()
    rows = [l for l in text.splitlines() if l.startswith("| tl_ls_up_cm")]
    assert len(rows) == 15
