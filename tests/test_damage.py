"""Damaged copies of checked benches, each caught by the check that exists for it; the kit DRC
just past a width and a space rule of Metal1 and of GatPoly, with a twin exactly at the rule
that passes; and no fault maker in the product (they all live in tests/damage/)."""
import re
from pathlib import Path

import klayout.db as kdb
import pytest
from damage import layout

from taperloop.build import ROOT, sandwich
from taperloop.signoff.sheet import Part, run_sheet
from taperloop.signoff.lvs import run_lvs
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


def test_hv_stage_without_thick_oxide_fails_lvs(work, benches):
    g, cdl, top = benches["tl_hv_inv_1"]
    bad = layout.strip_thick_oxide(g, work / "damage" / "no_tgo.gds")
    r = run_lvs(bad, cdl, top, work / "damage" / "no_tgo_lvs")
    assert not r.match
    assert any("device" in p for p in r.problems)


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


def test_driver_damage_refuses_to_remove_nothing(benches, tmp_path):
    """A fault that was never planted cannot pass for one that was caught: an empty list is
    refused, and a position holding no Via1 counts 0 (the driver test asks removed == asked)."""
    g = benches["tl_lv_inv_1"][0]
    with pytest.raises(ValueError, match="nothing to remove"):
        layout.remove_gate_vias(g, tmp_path / "v.gds", [])
    with pytest.raises(ValueError, match="nothing to remove"):
        layout.remove_inner_taps(g, tmp_path / "t.gds", [])
    assert layout.remove_gate_vias(g, tmp_path / "v.gds", [(-50.0, -50.0)]) == 0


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
