"""Level shifters, to the library's specification: every shifter, extracted, flips both ways at
every corner and temperature, at nominal and at low supplies."""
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
    """The same check on a damaged copy (tests/damage/layout.py): the leftmost gate contact
    removed, the input inverter's (MN0/MP0, on A), so that Ab, the gate of the pull-down MN1, is
    driven no more."""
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
    only leakage.  Settled, a DC operating point per input state (shifter_report.static_currents,
    the Liberty's leakage deck): from VDDH 61 uA with A low against 0.65 pA with A high (below
    ngspice's 1 pA resolution) at tt 27 C.  reports/shifters.md prints these readings."""
    from taperloop.shifter_report import static_currents, static_na
    from taperloop.extract import extract_cell
    i = static_currents(extract_cell("tl_ls_up_cm"), "tl_ls_up_cm_x", {"A": "lv"}, "tt", 27)
    assert i[0]["vddh"] > 1e-6 and i[0]["vddh"] > 100 * i[1]["vddh"], i
    rows = _report_rows("tl_ls_up_cm")
    assert len(rows) == 15
    (tt27,) = [r for r in rows if r[1] == "tt 27"]
    assert tt27[6:8] == [f"{static_na(i[0][s])} / {static_na(i[1][s])}" for s in ("vdd", "vddh")], tt27


@pytest.mark.parametrize("factor, shown", [(0.99, "< 0.001"), (-0.99, "< 0.001"), (1.01, "0.00101"),
                                           (-1.01, "-0.00101")],
                         ids=["just-inside", "just-inside-below-zero", "just-past", "just-past-below-zero"])
def test_static_current_is_printed_against_the_resolution(factor, shown):
    """A static current within ngspice's abstol (1 pA) of zero, either side, is printed as below
    it; one just past it is printed as read, its sign kept (reports/shifters.md)."""
    from taperloop.shifter_report import static_na
    assert static_na(factor * liberty.NGSPICE_ABSTOL) == shown


@pytest.mark.parametrize("factor, shown", [(-1.01, None), (-0.99, "< 4.5"), (0.99, "< 4.5"), (1.01, "4.5")],
                         ids=["just-past-below-zero", "just-inside-below-zero", "just-inside", "just-past"])
def test_kit_compare_leakage_is_printed_against_the_resolution(factor, shown):
    """reports/kit_compare.md's leakage column (compare.leakage_pw) on the Liberty's rule: a cell
    with VDD and VDDH whose mean reading lies within the resolution (1 pA times 1.2 V + 3.3 V =
    4.5 pW), either side of zero, is printed as below it; one just past it as read (4.545 pW:
    "4.5"); one below zero beyond it is an error."""
    from taperloop.compare import leakage_pw
    amps = factor * liberty.NGSPICE_ABSTOL          # on each supply, both states
    leak = {(a,): dict(vdd=amps, vddh=amps) for a in (0, 1)}
    if shown is None:
        with pytest.raises(liberty.LeakageError, match="tl_lv_inv_4 cell_leakage_power at tt 27 C"):
            leakage_pw("tl_lv_inv_4", leak, "tt", 27)
    else:
        assert leakage_pw("tl_lv_inv_4", leak, "tt", 27) == shown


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
    """A damaged copy with the A and EN pins swapped (tests/damage/layout.py): their labels
    exchanged, the pin shapes left where they are."""
    from damage import layout
    from taperloop.build import sandwich
    from taperloop.extract import extract_gds
    gds, cdl, top = sandwich("tl_ls_up_iso", tmp_path / "ok")
    bad = tmp_path / "swapped.gds"
    assert layout.swap_labels(gds, bad, "A", "EN") >= 2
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
    """The kit's own drawing, without the PolyRes marker the shifter report adds in build/
    (tests/damage/layout.py kit_cell_as_drawn: the kit cell copied unchanged; it raises if the kit
    ever draws the marker): the rppd extracts as a poly wire (pad shorted to the gate), and the
    device check against the kit CDL must refuse that netlist."""
    import re
    from damage import layout
    from taperloop.extract import extract_gds
    from taperloop.shifter_report import _kit_cdl_for_kpex, check_kit_devices
    from taperloop.tech import kit_root
    cell = "sg13g2_LevelDown"
    gds = layout.kit_cell_as_drawn(kit_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds", cell, tmp_path / f"{cell}.gds")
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
