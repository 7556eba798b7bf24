"""Damaged copies of checked benches, each caught by the check that exists for it; the kit DRC
just past a width and a space rule of Metal1 and of GatPoly, with a twin exactly at the rule
that passes; every fault maker of tests/damage/ refuses a copy with nothing to damage; and no
fault maker in the product (they all live in tests/damage/)."""
import re
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest
from damage import deck, kpex, layout, lef, liberty, liberty_sta, meas, minmax, netlist, readers, verilog
from damage import lvs_checks, naming
from damage import cli as damage_cli
from damage import env as damage_env
from damage import guards as damage_guards
from damage import junit as damage_junit
from damage import polarity as damage_polarity
from damage import runs as damage_runs
from damage import spice as damage_spice
from damage import unmet as damage_unmet
from damage import verdict as damage_verdict

from taperloop.build import ROOT, sandwich
from taperloop.cells import build
from taperloop.signoff.sheet import Part, run_sheet
from taperloop.signoff.lvs import run_lvs
from taperloop.spice.ngspice import Measures
from taperloop.tech import LAYERS, kit_rules, um

pytestmark = pytest.mark.kit

GRID = 0.005                        # the kit's grid (its rule file's "grid"); both checked below
GATE_BENCH = "tl_lv_buf_2"          # two gates and two Metal1 nets to bring together
# (layer, kind) -> the kit rule (its name in the rule file; the deck reports it with a dot)
GATES = {("Metal1", "space"): "M1_b", ("Metal1", "width"): "M1_a",
         ("GatPoly", "space"): "Gat_b", ("GatPoly", "width"): "Gat_a"}
SPACE = {"Metal1": "M1_b", "GatPoly": "Gat_b"}
# what a planted GatPoly piece keeps clear of, by the kit rule that sets the distance: Activ
# (Gat.d) and contacts on Activ (Cnt.f); Metal1 has no rule against another layer to mind
KEEP_OFF = {"Metal1": {}, "GatPoly": {"Activ": "Gat_d", "Cont": "Cnt_f"}}
WIRE_LEN = 1.0                      # a lone wire's length, um: area over M1.d / Gat.e (0.09)
FAR = 0.10                          # a space far under either space rule


@pytest.fixture(scope="module")
def benches(work):
    out = {}
    for n in ("tl_lv_inv_1", "tl_lv_buf_2", "tl_hv_inv_1"):
        out[n] = sandwich(n, work / "damage" / n)
    return out


def deck_name(rule: str) -> str:
    """A rule's name as the deck reports it: M1_b -> M1.b."""
    return rule.replace("_", ".", 1)


def plant(bench: Path, out: Path, layer: str, kind: str, value: float) -> Path:
    """A copy of ``bench`` with one ``layer`` space (or one lone wire's width) of ``value`` um."""
    rules = kit_rules()
    keep = {name: rules[r] for name, r in KEEP_OFF[layer].items()}
    space = rules[SPACE[layer]]
    if kind == "space":
        return layout.spacing_cut(bench, out, layer, gap=value, clear=space, keep_off=keep)
    return layout.thin_wire(bench, out, layer, width=value, length=WIRE_LEN, clear=2 * space,
                            keep_off=keep)


def past_and_at(rule: str) -> dict[str, float]:
    """The rule's value less one grid step (fails) and the value itself (passes); for a space
    rule also a space far under it (fails)."""
    v = kit_rules()[rule]
    return {"under": round(v - GRID, 3), "at": v} | ({"far": FAR} if rule in SPACE.values() else {})


@pytest.fixture(scope="module")
def rule_gates(work, benches):
    """Kit DRC of every planted copy, all on one sheet (signoff.sheet; each copy's markers are
    its own): (layer, kind, side) -> DrcResult."""
    g, _, top = benches[GATE_BENCH]
    d = work / "damage" / "rules"
    parts = {}
    for (layer, kind), rule in GATES.items():
        for side, v in past_and_at(rule).items():
            parts[(layer, kind, side)] = Part(f"{layer}_{kind}_{side}",
                                              plant(g, d / f"{layer}_{kind}_{side}.gds", layer, kind, v), top)
    sheet = run_sheet(list(parts.values()), d / "drc")
    assert not sheet.unplaced and sheet.sheet.full, sheet
    return {k: sheet.parts[p.label] for k, p in parts.items()}


def test_the_constants_agree_with_the_kit():
    r = kit_rules()
    assert r["grid"] == GRID
    # the thinnest lone wire planted is still over the area rules (M1.d, Gat.e): only width fails
    assert (min(r["M1_a"], r["Gat_a"]) - GRID) * WIRE_LEN > max(r["M1_d"], r["Gat_e"])


@pytest.mark.parametrize("layer, kind", list(GATES))
def test_one_grid_step_under_a_rule_fails_with_that_rule_alone(rule_gates, layer, kind):
    r = rule_gates[(layer, kind, "under")]
    assert r.full, r
    assert list(r.by_rule) == [deck_name(GATES[(layer, kind)])] and r.markers > 0, r.by_rule


@pytest.mark.parametrize("layer, kind", list(GATES))
def test_exactly_at_a_rule_passes(rule_gates, layer, kind):
    r = rule_gates[(layer, kind, "at")]
    assert r.full and r.markers == 0, r.by_rule


def drawn(gds: Path, layer: str) -> kdb.Region:
    ly = kdb.Layout()
    ly.read(str(gds))
    return kdb.Region(ly.top_cell().shapes(ly.layer(*LAYERS[layer]))).merged()


@pytest.mark.parametrize("layer, kind", list(GATES))
def test_the_planted_item_is_the_asked_size(benches, tmp_path, layer, kind):
    """The damage is what the rule tests say it is: one box on the kit's grid, a wire exactly
    the asked width touching nothing, or a piece whose neighbour starts exactly the asked space
    to its right; each side of a rule damages the same place."""
    g, _, _ = benches[GATE_BENCH]
    step = um(GRID)
    places = set()
    for side, v in past_and_at(GATES[(layer, kind)]).items():
        after = drawn(plant(g, tmp_path / f"{side}.gds", layer, kind, v), layer)
        (added,) = list((after - drawn(g, layer)).each())
        b = added.bbox()
        places.add((b.left, b.bottom, b.top))
        assert added.is_box() and all(c % step == 0 for c in (b.left, b.bottom, b.right, b.top)), side
        if kind == "width":
            assert b.width() == um(v) and after.interacting(kdb.Region(b)).count() == 1, side
        else:
            gap = kdb.Region(kdb.Box(b.right, b.bottom, b.right + um(v), b.top))
            beyond = kdb.Region(kdb.Box(b.right + um(v), b.bottom, b.right + um(v) + step, b.top))
            assert (after & gap).is_empty() and (beyond - after).is_empty(), side
    assert len(places) == 1, places


@pytest.mark.parametrize("layer", list(SPACE))
def test_a_space_far_under_its_rule_fails(rule_gates, layer):
    r = rule_gates[(layer, "space", "far")]
    assert r.full and r.by_rule.get(deck_name(SPACE[layer]), 0) > 0, r.by_rule
    assert list(r.by_rule) == [deck_name(SPACE[layer])], r.by_rule


def test_only_contact_removed_fails_lvs(work, benches):
    g, cdl, top = benches["tl_lv_inv_1"]
    bad = work / "damage" / "no_gate_contact.gds"
    assert layout.remove_gate_contact(g, bad) == 1
    r = run_lvs(bad, cdl, top, work / "damage" / "no_gate_contact_lvs")
    assert not r.match


def test_hv_well_on_lv_rail_fails_lvs(work, benches):
    g, cdl, top = benches["tl_hv_inv_1"]
    bad = layout.hv_well_on_lv_rail(g, work / "damage" / "hv_well_vdd.gds")
    r = run_lvs(bad, cdl, top, work / "damage" / "hv_well_vdd_lvs")
    assert not r.match


def test_undamaged_benches_pass(work, benches):
    for n, (g, cdl, top) in benches.items():
        assert run_lvs(g, cdl, top, work / "damage" / f"{n}_ok_lvs").match, n


def routed_pair(path: Path, master: str) -> Path:
    """A small stand-in for a routed GDS: two ``master`` instances under a top cell, a router
    via (a ``VIA`` cell holding one Via1) dropped on the first one's A pin and another on its
    Y pin."""
    from taperloop.build import write_gds
    from taperloop.cells import build, new_layout
    from taperloop.views.lef import pin_region
    ly = new_layout()
    c = build(master, ly)
    top = ly.create_cell("routed")
    via = ly.create_cell("VIA_Via1_test")
    via.shapes(ly.layer(*LAYERS["Via1"])).insert(kdb.Box(-95, -95, 95, 95))
    for i in range(2):
        top.insert(kdb.CellInstArray(c.cell.cell_index(), kdb.Trans(i * um(c.width), 0)))
    for net in ("A", "Y"):
        centre = pin_region(c, "Metal1", net).bbox().center()
        top.insert(kdb.CellInstArray(via.cell_index(), kdb.Trans(centre.x, centre.y)))
    return write_gds(top, path)


def test_cut_driver_input_removes_only_the_input_via(tmp_path):
    g = routed_pair(tmp_path / "routed.gds", "tl_lv_inv_1")
    out = tmp_path / "cut.gds"
    assert layout.cut_driver_input(g, out, "routed", "tl_lv_inv_1") == 1
    ly = kdb.Layout()
    ly.read(str(out))
    vias = [i for i in ly.cell("routed").each_inst() if ly.cell(i.cell_index).name.startswith("VIA")]
    assert len(vias) == 1                                           # the one on Y stays
    with pytest.raises(ValueError, match="no Via1 on tl_lv_inv_1/A"):
        layout.cut_driver_input(out, tmp_path / "again.gds", "routed", "tl_lv_inv_1")


# --- every fault maker refuses a copy with nothing to damage ---------------------------------
# A fault that was never planted cannot pass for one that was caught: each maker of
# tests/damage/, given an already damaged copy or one without what it damages (a code fault:
# installed over its own broken version, or where the function it replaces is gone), raises
# ValueError naming what it looked for.  The list of makers is read from the modules: a new
# public function there needs a case below or a line in NOT_MAKERS.
DAMAGE = ROOT / "tests" / "damage"
NOT_MAKERS = {
    "deck.copy_lvs_sources": "copies the deck sources unchanged (plant_mos_comparer's first step)",
    "kpex.internal_nets": "lists a netlist's unnamed nets; changes nothing",
    "lef.rect_line": "formats one RECT statement; reads no copy",
    "layout.kit_cell_as_drawn": "copies a kit cell unchanged (its rppd carries no PolyRes as the kit draws it): "
                                "the test's subject is the kit's own drawing; it raises when that premise fails",
    "lef.macro_span": "finds a MACRO block (raises ValueError when there is none); changes nothing",
    "lef.pin_span": "finds a PIN block (raises ValueError when there is none); changes nothing",
    "lef.split_pin_rect": "the twin that passes: the same pin shape written as two RECTs",
    "liberty.cell_block": "finds a cell's group (raises ValueError when there is none); changes nothing",
    "naming.old_cell_name": "the old namer itself, called on a spec to show its collisions; changes "
                            "nothing (naming.old_namer puts it in place of Spec.cell_name)",
    "words.plant": "writes a new file holding a phrase (tests/test_words.py); there is no copy to damage",
}
# the makers that raise another error than ValueError when there is nothing to damage, and why
NOT_VALUE_ERROR = {
    "meas.left_out": (KeyError, "a measure missing from the measures is a KeyError, as "
                                "taperloop.spice.ngspice.Measures raises for one its deck does not "
                                "declare (tests/test_meas.py holds it)"),
}
SMALL_SPICE = ".SUBCKT c A Y VSS\nX$1 Y A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07\n.ENDS c\n"
SMALL_CDL = ".SUBCKT c A Y VSS\nMN0 Y A VSS VSS sg13_lv_nmos W=1.000u L=0.130u ng=1 m=1\n.ENDS\n"
SMALL_LIB = "  cell (c) {\n    area : 10.89;\n  }\n"
SMALL_LEF = ("MACRO m\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.000 0.000 1.000 1.000 ;\n"
             "    END\n  END A\nEND m\n")
LIB = ROOT / "lib" / "tl_tt_27C.lib"
SMALL_JUNIT = ('<testsuites><testsuite name="pytest"><testcase classname="t" name="test_two" time="0.5"/>'
               '</testsuite></testsuites>')
UNMET = ROOT / "UNMET.md"


def damage_makers() -> list[str]:
    """``module.function`` of every public function defined in tests/damage/*.py."""
    import importlib
    import inspect
    out = []
    for f in sorted(DAMAGE.glob("*.py")):
        if f.stem == "__init__":
            continue
        mod = importlib.import_module(f"damage.{f.stem}")
        out += [f"{f.stem}.{n}" for n, fn in inspect.getmembers(mod, inspect.isfunction)
                if fn.__module__ == mod.__name__ and not n.startswith("_")]
    return out


def empty_gds(path: Path) -> Path:
    """A GDS whose one cell, ``empty``, draws nothing."""
    ly = kdb.Layout()
    ly.create_cell("empty")
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def twice(maker, src: Path, tmp: Path, *args):
    """``maker`` applied to ``src``, then again to its own damaged copy."""
    once = tmp / "once.gds"
    maker(src, once, *args)
    return maker(once, tmp / "twice.gds", *args)


def written(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def _blind_without_judge(t):
    from taperloop import xcheck
    t.monkeypatch.delattr(xcheck, "judge_second")
    return damage_verdict.blind_to_second_extractor(t.monkeypatch)


def installed_twice(maker):
    """A case: a code-fault maker applied, then applied again over its own broken version."""
    def case(t):
        maker(t.monkeypatch)
        return maker(t.monkeypatch)
    return case


def without(module: str, name: str, maker):
    """A case: a code-fault maker applied where ``module`` has no ``name`` (removed for the test)."""
    def case(t):
        import importlib
        t.monkeypatch.delattr(importlib.import_module(module), name)
        return maker(t.monkeypatch)
    return case


def _mos_comparer_twice(t):
    from taperloop.signoff.kit import deck_dir
    once = deck.plant_mos_comparer(deck_dir() / "lvs", t.tmp / "once", deck.PLANTS[0])
    return deck.plant_mos_comparer(once, t.tmp / "twice", deck.PLANTS[0])


# maker -> (what the error names, the maker applied to a copy with nothing to damage); ``t``
# holds tmp (a folder), the benches and monkeypatch
NOTHING_TO_DAMAGE = {
    "layout.spacing_cut": ("no pair of Metal1 shapes", lambda t: layout.spacing_cut(
        empty_gds(t.tmp / "e.gds"), t.tmp / "o.gds", "Metal1", gap=0.1, clear=0.18)),
    "layout.thin_wire": ("no room for a lone Metal1 wire", lambda t: layout.thin_wire(
        empty_gds(t.tmp / "e.gds"), t.tmp / "o.gds", "Metal1", width=0.1, length=1.0, clear=0.36)),
    "layout.remove_gate_contact": ("no contact on GatPoly", lambda t: twice(
        layout.remove_gate_contact, t.benches["tl_lv_inv_1"][0], t.tmp)),
    "layout.strip_thick_oxide": ("no ThickGateOx", lambda t: twice(
        layout.strip_thick_oxide, t.benches["tl_hv_inv_1"][0], t.tmp)),
    "layout.hv_well_on_lv_rail": ("no Via1 on the 3.3 V NWell tie", lambda t: twice(
        layout.hv_well_on_lv_rail, t.benches["tl_hv_inv_1"][0], t.tmp)),
    "layout.cut_link": ("no Metal1 across tl_lv_buf_2's inner-net strap", lambda t: twice(
        layout.cut_link, t.benches["tl_lv_buf_2"][0], t.tmp, build("tl_lv_buf_2"))),
    "layout.remove_gate_vias": (r"no Via1 at cell position\(s\) \[\(-50.0, -50.0\)\]", lambda t: layout.remove_gate_vias(
        t.benches["tl_lv_inv_1"][0], t.tmp / "o.gds", [(-50.0, -50.0)])),
    "layout.remove_inner_taps": ("no Activ within the inner tap at x = 500.0 um", lambda t: layout.remove_inner_taps(
        t.benches["tl_lv_inv_1"][0], t.tmp / "o.gds", [500.0])),
    "layout.cut_driver_input": ("no Via1 on tl_lv_inv_1/A", lambda t: twice(
        lambda g, o: layout.cut_driver_input(g, o, "routed", "tl_lv_inv_1"),
        routed_pair(t.tmp / "routed.gds", "tl_lv_inv_1"), t.tmp)),
    "layout.swap_labels": ("no label EN", lambda t: layout.swap_labels(
        t.benches["tl_lv_inv_1"][0], t.tmp / "o.gds", "A", "EN")),
    "layout.wire_at": ("Metal1 already drawn", lambda t: twice(
        layout.wire_at, t.benches["tl_lv_inv_1"][0], t.tmp, "Metal1", kdb.DBox(100, 100, 101, 100.155))),
    "layout.replace_cell": ("no cell tl_lv_inv_4", lambda t: layout.replace_cell(
        empty_gds(t.tmp / "e.gds"), t.tmp / "o.gds", "tl_lv_inv_4", t.benches["tl_lv_inv_1"][0], "tl_lv_inv_1_tb")),
    "kpex.nets_swapped": ("no two unnamed nets", lambda t: kpex.nets_swapped(SMALL_SPICE, "\\$1", "\\$2")),
    "kpex.caps_reversed": ("0 Cext_ card", lambda t: kpex.caps_reversed(SMALL_SPICE)),
    "kpex.cap_value": ("no card Cext_1", lambda t: kpex.cap_value(SMALL_SPICE)),
    "kpex.gate_moved": ("no unnamed net other than A", lambda t: kpex.gate_moved(SMALL_SPICE, "X$1")),
    "kpex.width": ("X\\$1 has no w= other than 1e-06", lambda t: kpex.width(SMALL_SPICE, "X$1", "1e-06")),
    "kpex.cap_added": ("no unnamed net", lambda t: kpex.cap_added(SMALL_SPICE)),
    "kpex.nets_merged": ("0 unnamed net", lambda t: kpex.nets_merged(SMALL_SPICE)),
    "lef.move_pin_rect": ("no MACRO tl_lv_inv_4", lambda t: lef.move_pin_rect(SMALL_LEF, "tl_lv_inv_4", "A", 0.5)),
    "lef.move_pin_edge": ("no PIN Y in MACRO m", lambda t: lef.move_pin_edge(SMALL_LEF, "m", "Y", "left", 0.001)),
    "lef.delete_pin": ("no PIN A in MACRO m", lambda t: lef.delete_pin(lef.delete_pin(SMALL_LEF, "m", "A"), "m", "A")),
    "lef.drop_macro_line": ("no line 'SIZE' in MACRO m", lambda t: lef.drop_macro_line(SMALL_LEF, "m", "SIZE")),
    "liberty.scale_entry": ("no cell tl_nokit_inv", lambda t: liberty.scale_entry(
        LIB.read_text(), "tl_nokit_inv", "A", "cell_rise", 0, 0, 2.0)),
    "liberty.halve_cell_rise": ("no cell_rise table of tl_nokit_inv", lambda t: liberty.halve_cell_rise(
        LIB.read_text(), "tl_nokit_inv")),
    "liberty.scale_table": ("tl_lv_inv_1: no arc from EN", lambda t: liberty.scale_table(
        LIB.read_text(), "tl_lv_inv_1", "EN", "cell_rise", 2.0)),
    "liberty.remove_table": ("no cell_rise table after the arc from A", lambda t: liberty.remove_table(
        liberty.remove_table(LIB.read_text(), "tl_lv_inv_1", "A", "cell_rise"), "tl_lv_inv_1", "A", "cell_rise")),
    "liberty.drop_values_row": ("no row 7 to remove of 7", lambda t: liberty.drop_values_row(
        LIB.read_text(), "tl_lv_inv_1", "A", "cell_rise", 7)),
    "liberty.drop_values": ("no values in the table", lambda t: liberty.drop_values(
        liberty.drop_values(LIB.read_text(), "tl_lv_inv_1", "A", "cell_rise"), "tl_lv_inv_1", "A", "cell_rise")),
    "liberty.remove_arc": ("no timing arc from A", lambda t: liberty.remove_arc(
        liberty.remove_arc(LIB.read_text(), "tl_lv_inv_1", "A"), "tl_lv_inv_1", "A")),
    "liberty_sta.drop_semicolon": ("no line '    area : 10.89;'", lambda t: liberty_sta.drop_semicolon(
        liberty_sta.drop_semicolon(SMALL_LIB, "    area : 10.89;"), "    area : 10.89;")),
    "liberty_sta.rename_related_pin": ('no related_pin : "EN";', lambda t: liberty_sta.rename_related_pin(
        "", "EN", "A")),
    "liberty_sta.short_values_row": ("no values row", lambda t: liberty_sta.short_values_row("")),
    "netlist.scale_device": ("0 devices named MP0", lambda t: netlist.scale_device(
        written(t.tmp / "c.cdl", SMALL_CDL), t.tmp / "o.cdl", "MP0", "W", 1.01)),
    "netlist.swap_ports": ("no two ports A and EN", lambda t: netlist.swap_ports(
        written(t.tmp / "c.cdl", SMALL_CDL), t.tmp / "o.cdl", "c", "A", "EN")),
    "deck.plant_mos_comparer": ("holds the comparer already", _mos_comparer_twice),
    "env.inherited": ("no PDK to pass on", lambda t: damage_env.inherited({"PATH": "/usr/bin"})),
    "runs.doubled": ("no run 0 in a list of 0", lambda t: damage_runs.doubled([], 0)),
    "runs.dropped": ("no run 3 in a list of 1", lambda t: damage_runs.dropped([("run_lvs.py", Path("a/lvs"))], 3)),
    "runs.refiled": ("run 0 is in lvs already", lambda t: damage_runs.refiled([("run_lvs.py", Path("a/lvs"))], 0, "lvs")),
    "verdict.blind_to_second_extractor": ("no judge_second", _blind_without_judge),
    "naming.old_namer": ("Spec.cell_name is a deliberate test bug already: the old, rounding namer",
                         installed_twice(naming.old_namer)),
    "naming.rounding_formatter": ("size.name_value is a deliberate test bug already: a name field rounded",
                                  installed_twice(naming.rounding_formatter)),
    "naming.g_formatter": ("taperloop.size has no name_value to replace",
                           without("taperloop.size", "name_value", naming.g_formatter)),
    "polarity.back_parity_off_by_one": ("size.back_parity is a deliberate test bug already: the back end's",
                                        installed_twice(damage_polarity.back_parity_off_by_one)),
    "polarity.polarities_swapped": (r"size.POLARITIES is \{'inverting': 0, 'non-inverting': 1, 'either': None\}",
                                    installed_twice(damage_polarity.polarities_swapped)),
    "polarity.name_suffix_dropped": ("taperloop.size has no NAME_POLARITY to replace",
                                     without("taperloop.size", "NAME_POLARITY", damage_polarity.name_suffix_dropped)),
    "lvs_checks.silence_pin_check": ("lvs._pin_problems is a deliberate test bug already: our pin check silenced",
                                     installed_twice(lvs_checks.silence_pin_check)),
    "lvs_checks.silence_port_check": ("taperloop.signoff.lvs has no _port_problems to replace",
                                      without("taperloop.signoff.lvs", "_port_problems", lvs_checks.silence_port_check)),
    "guards.folder_lock_removed": ("guards.own_folder is a deliberate test bug already: the folder lock removed",
                                   installed_twice(damage_guards.folder_lock_removed)),
    "cli.out_check_bypassed": ("taperloop.cli has no check_out to replace",
                               without("taperloop.cli", "check_out", damage_cli.out_check_bypassed)),
    "minmax.least_index_top": ("liberty.index_top is a deliberate test bug already: min planted for max",
                               installed_twice(minmax.least_index_top)),
    "spice.old_step_settings": ("are the old settings already", installed_twice(damage_spice.old_step_settings)),
    "minmax.plant_max": ("no top-level function 'nowhere'", lambda t: minmax.plant_max(
        written(t.tmp / "m.py", "X = 1\n"), t.tmp / "o.py", "nowhere")),
    "meas.garbled_value": ("no line of the text prints measure rise", lambda t: meas.garbled_value("", "rise", "x")),
    "meas.truncated": ("no line of the text prints measure rise", lambda t: meas.truncated("", "rise")),
    "meas.dropped": ("no line of the text prints measure rise or its failure", lambda t: meas.dropped("", "rise")),
    "meas.doubled": ("no line of the text prints measure rise or its failure", lambda t: meas.doubled("", "rise")),
    "meas.failure_added": ("no failure report", lambda t: meas.failure_added("", "rise")),
    "meas.left_out": ("no measure rise to leave out", lambda t: meas.left_out({"fall": 1e-9}, "rise")),
    "meas.failed": ("measure rise of d.sp failed already", lambda t: meas.failed(Measures({"rise": None}, "d.sp"), "rise")),
    "readers.drop_xml_section": ("no <items> section", lambda t: readers.drop_xml_section("", "items")),
    "readers.drop_lvsdb_section": (r"no Z\( section", lambda t: readers.drop_lvsdb_section("", "Z")),
    "readers.garble_line": ("no line matching 'x' to garble", lambda t: readers.garble_line("", "x")),
    "readers.drop_lines": ("no line matching 'x' to remove", lambda t: readers.drop_lines("", "x")),
    "readers.replace_once": ("'a' not in the text", lambda t: readers.replace_once("", "a", "b")),
    "readers.cut_short": ("an empty text: nothing to cut", lambda t: readers.cut_short("")),
    "readers.line_repeated": (r"no line -5 in a text of 0 line\(s\)", lambda t: readers.line_repeated("\n", -5)),
    "readers.without_field": ("no field a.b to damage", lambda t: readers.without_field({"a": {}}, "a", "b")),
    "readers.with_field": ("no field a.b to damage", lambda t: readers.with_field({"a": {}}, 1, "a", "b")),
    "unmet.without_row": ("0 rows inv4-delay in the list", lambda t: damage_unmet.without_row(
        damage_unmet.without_row(UNMET.read_text(), "inv4-delay"), "inv4-delay")),
    "unmet.with_row": (r"no table \(header and separator\) in the text", lambda t: damage_unmet.with_row(
        "# Unmet figures\n\nnothing here\n", "x", "y", "z", "w", "`README.md`")),
    "junit.outcome_planted": ("no passing testcase 'test_two'", lambda t: damage_junit.outcome_planted(
        damage_junit.outcome_planted(SMALL_JUNIT, "test_two", "failure"), "test_two", "failure")),
    "verilog.invert_function": ("0 assignments of Y", lambda t: verilog.invert_function("module m;\nendmodule\n", "Y")),
    "verilog.remove_assignment": ("0 assignments of Y", lambda t: verilog.remove_assignment(
        "module m;\nendmodule\n", "Y")),
}


def test_driver_damage_refuses_an_empty_list(benches, tmp_path):
    g = benches["tl_lv_inv_1"][0]
    with pytest.raises(ValueError, match="no gate Via1 asked for: nothing to remove"):
        layout.remove_gate_vias(g, tmp_path / "v.gds", [])
    with pytest.raises(ValueError, match="no inner tap asked for: nothing to remove"):
        layout.remove_inner_taps(g, tmp_path / "t.gds", [])


def test_every_fault_maker_has_a_nothing_to_damage_case():
    makers = damage_makers()
    assert not set(NOTHING_TO_DAMAGE) & set(NOT_MAKERS)
    assert sorted(makers) == sorted(set(NOTHING_TO_DAMAGE) | set(NOT_MAKERS)), (
        f"without a case: {sorted(set(makers) - set(NOTHING_TO_DAMAGE) - set(NOT_MAKERS))}; "
        f"listed but gone: {sorted((set(NOTHING_TO_DAMAGE) | set(NOT_MAKERS)) - set(makers))}")


@pytest.mark.parametrize("maker", sorted(NOTHING_TO_DAMAGE))
def test_a_maker_with_nothing_to_damage_raises(maker, benches, tmp_path, monkeypatch):
    words, case = NOTHING_TO_DAMAGE[maker]
    t = SimpleNamespace(tmp=tmp_path, benches=benches, monkeypatch=monkeypatch)
    with pytest.raises(NOT_VALUE_ERROR.get(maker, (ValueError, ""))[0], match=words):
        case(t)


def test_every_maker_opens_by_saying_it_is_a_deliberate_test_bug():
    """Each module of tests/damage/ says so in its first 5 lines, each maker in the first words
    of its docstring."""
    import importlib
    for f in sorted(DAMAGE.glob("*.py")):
        if f.stem != "__init__":
            assert "deliberate" in "".join(f.read_text().splitlines(keepends=True)[:5]).lower(), f.name
    for name in NOTHING_TO_DAMAGE:
        mod, fn = name.split(".")
        doc = getattr(importlib.import_module(f"damage.{mod}"), fn).__doc__ or ""
        assert doc.startswith("Deliberate test bug"), name


# --- no fault maker in the product -----------------------------------------------------------
FAULT_MAKER = re.compile(r"^[ \t]*def\s+(?:(?:damage|inject|break|corrupt|strip|cut|weaken)\w*|\w*_fault)\s*\("
                         r"|\braw\s*=\s*True\b", re.M)


def fault_makers(root: Path) -> list[str]:
    """``path:line: text`` of every fault maker's definition (a def named damage*, inject*,
    break*, corrupt*, strip*, cut*, weaken* or *_fault) or ``raw=True`` under ``root``."""
    hits = []
    for f in sorted(root.rglob("*.py")):
        text = f.read_text()
        for m in FAULT_MAKER.finditer(text):
            line = text.count("\n", 0, m.start()) + 1
            hits.append(f"{f.relative_to(root)}:{line}: {text.splitlines()[line - 1].strip()}")
    return hits


def test_no_fault_maker_in_the_product():
    assert fault_makers(ROOT / "taperloop") == []
    assert not (ROOT / "taperloop" / "signoff" / "damage.py").exists()


CLEAN = '''def trace_cut(x):
    """A name that merely holds a fault word passes."""
    return x


def fault_free(x, raw=False):
    return x
'''


@pytest.mark.parametrize("planted", [
    "def damage_gds(gds, out):", "def inject_short(gds):", "def break_via(gds):",
    "def corrupt_lef(text):", "def strip_oxide(gds):", "def cut_wire(gds):",
    "def weaken_check(x):", "def pin_fault(gds):", "    def cut_inner(gds):",
    "text = extract(gds, raw=True)",
])
def test_fault_maker_scan_catches_a_planted_one(tmp_path, planted):
    pkg = tmp_path / "taperloop"
    (pkg / "signoff").mkdir(parents=True)
    (pkg / "clean.py").write_text(CLEAN)
    assert fault_makers(pkg) == []
    (pkg / "signoff" / "planted.py").write_text(CLEAN + "\n\n" + planted + "\n    pass\n")
    assert fault_makers(pkg) == [f"signoff/planted.py:{CLEAN.count(chr(10)) + 3}: {planted.strip()}"]
