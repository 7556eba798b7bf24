"""Level shifters (issue 4): every shifter, extracted, flips both ways at every corner and
temperature, at nominal and at low supplies."""
import itertools

import pytest

from taperloop.build import ROOT
from taperloop.cells import build
from taperloop.characterise import _pool, functional, isolation
from taperloop.spice.ngspice import CORNERS
from taperloop.views import liberty

pytestmark = pytest.mark.kit
SHIFTERS = ["tl_ls_up_cc", "tl_ls_up_cm", "tl_ls_up_iso", "tl_ls_dn"]
SUPPLIES = [(1.2, 3.3), (1.08, 3.0)]


def test_every_shifter_flips_everywhere():
    grid = list(itertools.product(SHIFTERS, CORNERS, (-40, 27, 125), SUPPLIES))
    res = _pool(lambda j: functional(j[0], j[1], j[2], vdd=j[3][0], vddh=j[3][1]), grid)
    bad = {j: r for j, r in zip(grid, res) if r}
    assert not bad, bad
    assert len(grid) == 4 * 5 * 3 * 2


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
                               ("tl_ls_up_iso", "LH", "VDD", "VDDH"), ("tl_ls_dn", "HL", "VDDH", "VDD")):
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


ISO_CASES = [(0.0, "float"), (0.0, "0"), (1.2, "float"), (1.2, "1"), (1.2, "0")]   # (VDD, A) with EN low


def test_isolation_clamps_y_low_whatever_a_does():
    """EN low: Y at VSS with A low, high or floating (1 GOhm to 0.6 V), with the 1.2 V side
    powered or not, at every corner and temperature."""
    grid = list(itertools.product(CORNERS, (-40, 27, 125), ISO_CASES))
    res = _pool(lambda j: isolation("tl_ls_up_iso", j[0], j[1], j[2][0], 0.0, j[2][1]), grid)
    bad = {j: r["y"] for j, r in zip(grid, res) if r["y"] > 0.05 * 3.3}
    assert not bad, bad


def iso_static_ok(sub_ports=None) -> list[str]:
    """The stated supply figures: EN low draws < 10 nA from VDDH (A low or high); EN high draws
    the ratioed clamp generator's current, > 1 uA."""
    bad = []
    for a in ("0", "1"):
        r = isolation("tl_ls_up_iso", "tt", 27, 1.2, 0.0, a, sub_ports=sub_ports)
        if r["i_vddh"] > 10e-9:
            bad.append(f"EN=0 A={a}: {r['i_vddh'] * 1e9:.1f} nA from VDDH")
    r = isolation("tl_ls_up_iso", "tt", 27, 1.2, 1.2, "0", sub_ports=sub_ports)
    if r["i_vddh"] < 1e-6:
        bad.append(f"EN=1: {r['i_vddh'] * 1e9:.1f} nA from VDDH")
    return bad


def test_isolation_supply_currents():
    assert iso_static_ok() == []


def test_enable_and_data_swapped_fails_simulation(tmp_path):
    """A damaged copy with the A and EN pins swapped (labels and pin shapes exchanged)."""
    import klayout.db as kdb
    from taperloop.build import sandwich, write_gds
    from taperloop.extract import extract_gds
    gds, cdl, top = sandwich("tl_ls_up_iso", tmp_path / "ok")
    ly = kdb.Layout()
    ly.read(str(gds))
    t = ly.top_cell()
    for li in ly.layer_indexes():
        for sh in t.shapes(li).each():
            if sh.is_text() and sh.text.string in ("A", "EN"):
                sh.text = kdb.Text("EN" if sh.text.string == "A" else "A", sh.text.trans)
    bad = write_gds(t, tmp_path / "swapped.gds")
    sub_ports = extract_gds(bad, cdl, top, "tl_ls_up_iso_swapped")
    assert iso_static_ok(sub_ports)


def test_liberty_marks_the_isolation_cell():
    lib = liberty.parse((ROOT / "lib" / "tl_tt_27C.lib").read_text())
    (c,) = lib.find("cell", "tl_ls_up_iso")
    assert c.attrs["is_isolation_cell"] == "true"
    assert c.find("pin", "EN")[0].attrs["isolation_cell_enable_pin"] == "true"
    assert c.find("pin", "A")[0].attrs["isolation_cell_data_pin"] == "true"
    (y,) = c.find("pin", "Y")
    assert y.attrs["function"] == "A & EN"
    assert {t.attrs["related_pin"] for t in y.find("timing")} == {"A", "EN"}
