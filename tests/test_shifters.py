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
    from damage import layout
    import tempfile
    from pathlib import Path
    d = Path(tempfile.mkdtemp(dir=ROOT / "build"))
    gds, cdl, top = sandwich("tl_ls_up_cc", d / "ok")
    bad = d / "no_contact.gds"
    assert layout.remove_gate_contact(gds, bad) == 1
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


def _report_rows(cell: str) -> list[list[str]]:
    text = (ROOT / "reports" / "shifters.md").read_text()
    return [[c.strip() for c in l.strip("|").split("|")] for l in text.splitlines()
            if l.startswith(f"| {cell} ")]


def test_report_compares_the_kit_level_down_at_every_point():
    """reports/shifters.md has sg13g2_LevelDown at all 15 corner/temperature points, each with
    numeric rise and fall delays and transitions."""
    rows = _report_rows("sg13g2_LevelDown")
    assert len(rows) == 15, rows
    assert {r[1] for r in rows} == {f"{c} {t}" for c in CORNERS for t in (-40, 27, 125)}
    for r in rows:
        for col in (3, 4):                        # delay r / f, transition r / f (ps)
            vals = [float(v) for v in r[col].split("/")]
            assert len(vals) == 2 and all(0 < v < 5000 for v in vals), r
    assert len(_report_rows("tl_ls_dn")) == 15


def test_extracted_kit_level_down_flips_at_tt_27():
    """The kit's sg13g2_LevelDown, extracted whole (ESD resistor and diodes included), on the
    shifter bench at tt 27 C: Y follows a 0 -> 3.3 -> 0 V input on A to within 5 % of VDD
    (measure() raises if it does not), with finite delays."""
    from taperloop.shifter_report import KIT, kit_io_cell, measure
    eng, doms = KIT["sg13g2_LevelDown"]
    sub_ports = kit_io_cell("sg13g2_LevelDown", eng)
    assert "rppd" in sub_ports[0] and "dantenna" in sub_ports[0]
    r = measure(sub_ports, "sg13g2_LevelDown_w", doms, "tt", 27)
    assert 0 < r["cell_rise"] < 2e-9 and 0 < r["cell_fall"] < 2e-9, r


def test_kit_device_check_catches_a_shorted_esd_resistor(tmp_path):
    """Without the PolyRes marker the rppd extracts as a poly wire (pad shorted to the gate):
    the device check against the kit CDL must refuse that netlist."""
    import re
    import klayout.db as kdb
    from taperloop.build import write_gds
    from taperloop.extract import extract_gds
    from taperloop.shifter_report import _kit_cdl_for_kpex, check_kit_devices
    from taperloop.tech import kit_root
    cell = "sg13g2_LevelDown"
    src = kdb.Layout()
    src.read(str(kit_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(cell)
    top.copy_tree(src.cell(cell))
    gds = write_gds(top, tmp_path / f"{cell}.gds")
    text = (kit_root() / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl").read_text()
    subs = {m.group(1): m.group(0) for m in re.finditer(r"^\.SUBCKT (\S+).*?^\.ENDS", text, re.M | re.S)}
    body = subs["sg13g2_SecondaryProtection"] + "\n" + subs[cell] + "\n"
    (tmp_path / f"{cell}.cdl").write_text(_kit_cdl_for_kpex(body))
    sub, _ = extract_gds(gds, tmp_path / f"{cell}.cdl", cell, f"{cell}_unmarked")
    assert any("rppd" in b for b in check_kit_devices(sub, body))


def test_a_third_of_the_kit_level_up_cannot_hold_a_cross_coupled_shifter_that_flips():
    """The library specification's area figure (at most 1/3 of sg13g2_LevelUp) against the
    template: the core that 8 sites could hold (and longer pull-ups) does not flip at ss -40 C on
    1.08 V / 3.0 V and is slower than the kit cell at tt 27 C; the same check passes the cell's
    own core, so it is the size that fails, not the check."""
    from taperloop.shifter_report import EIGHT_SITES_UM2, bound_core_delay, bound_core_fails
    assert EIGHT_SITES_UM2 <= 95.2 / 3 < EIGHT_SITES_UM2 + 0.48 * 7.56
    assert bound_core_fails()
    assert bound_core_fails(core={}) == []
    kit_tt27 = [r for r in _report_rows("sg13g2_LevelUp") if r[1] == "tt 27"][0]
    kit_mean = sum(float(x) for x in kit_tt27[3].split("/")) / 2 * 1e-12
    assert bound_core_delay() > kit_mean
