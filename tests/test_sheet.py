"""The DRC sheet (taperloop.signoff.sheet): many layouts in one kit DRC run, each marker counted to
the part it lies on.  The parts are their layouts unchanged and far enough apart that no kit rule
reaches from one to another; a marker on no part fails every part; a part's grown outline is
exact to the grid.  (The rule gates of tests/test_damage.py run on one sheet: there each planted
copy fails with its own rule alone while the copies at the rule pass beside it.)"""
import klayout.db as kdb
import pytest
from damage import layout

from taperloop.build import sandwich
from taperloop.signoff import sheet as sh
from taperloop.tech import LAYERS, kit_rules, um

pytestmark = pytest.mark.kit
CELLS = ("tl_lv_inv_1", "tl_hv_inv_1", "tl_tap")
# the kit's rule names by the layers our cells draw (the rule table's prefixes), and the
# latch-up rules, which reach from a device to a tie
RULE_PREFIXES = {"Activ": "Act", "GatPoly": "Gat", "Cont": "Cnt", "nSD": "nSD", "pSD": "pSD", "Metal1": "M1",
                 "Via1": "V1", "Metal2": "M2", "NWell": "NW", "ThickGateOx": "TGO"}


@pytest.fixture(scope="module")
def parts(work):
    d = work / "sheet"
    return [sh.Part(n, *sandwich(n, d / n)[::2]) for n in CELLS]


def test_the_gap_outreaches_every_rule_of_the_layers_our_cells_draw():
    rules = kit_rules()
    prefixes = set(RULE_PREFIXES.values()) | {"LU"}
    reach = {k: v for k, v in rules.items() if k.split("_")[0] in prefixes and isinstance(v, (int, float))}
    assert set(RULE_PREFIXES) <= set(LAYERS)
    assert reach and max(reach.values()) == rules["LU_a"] == 20.0
    assert sh.GAP_UM >= 2 * max(reach.values()), sorted(reach.items(), key=lambda kv: -kv[1])[:3]


def test_each_part_is_its_layout_moved_and_the_parts_keep_the_gap(parts, tmp_path):
    gds = tmp_path / "s.gds"
    boxes = sh.write_sheet(parts, gds)
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(sh.TOP)
    assert ly.top_cells()[0].name == sh.TOP and len(list(ly.each_cell())) == 1       # flat, one cell
    for p in parts:
        src = kdb.Layout()
        src.read(str(p.gds))
        b = boxes[p.label]
        shift = kdb.Vector(um(b.left) - src.cell(p.top).bbox().left, um(b.bottom) - src.cell(p.top).bbox().bottom)
        for layer in ("Activ", "GatPoly", "Metal1", "NWell", "ThickGateOx"):
            mine = kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS[layer]))) & kdb.Region(
                kdb.Box(um(b.left), um(b.bottom), um(b.right), um(b.top)))
            theirs = kdb.Region(src.cell(p.top).begin_shapes_rec(src.layer(*LAYERS[layer]))).moved(shift)
            assert (mine ^ theirs).is_empty(), (p.label, layer)
    got = sorted(boxes.values(), key=lambda b: b.bottom)
    assert all(round(b.bottom - a.top, 3) == sh.GAP_UM for a, b in zip(got, got[1:]))


def test_a_marker_belongs_to_the_part_within_half_the_gap_and_to_no_part_just_past_it():
    a, b = kdb.DBox(0, 0, 10, 7.56), kdb.DBox(0, 7.56 + sh.GAP_UM, 10, 15.12 + sh.GAP_UM)
    boxes = {"a": a, "b": b}
    half, step = sh.GAP_UM / 2, 0.005
    assert sh.owner(kdb.DBox(1, 1, 2, 2), boxes) == "a"
    assert sh.owner(kdb.DBox(1, a.top + half - step, 2, a.top + half), boxes) == "a"          # at the edge
    assert sh.owner(kdb.DBox(1, a.top + half, 2, a.top + half + step), boxes) == "b"          # b's edge
    assert sh.owner(kdb.DBox(1, a.top + half - step, 2, a.top + half + step), boxes) is None  # across
    assert sh.owner(kdb.DBox(-half - step, 1, -half, 2), boxes) is None                       # just past
    assert sh.owner(kdb.DBox(-half, 1, -half + step, 2), boxes) == "a"                        # just inside
    assert sh.owner(None, boxes) is None


def test_two_parts_with_one_label_and_a_missing_top_are_refused(parts, tmp_path):
    with pytest.raises(ValueError, match="share a label"):
        sh.write_sheet([parts[0], parts[0]], tmp_path / "x.gds")
    with pytest.raises(ValueError, match="has no cell"):
        sh.write_sheet([sh.Part("x", parts[0].gds, "no_such_cell")], tmp_path / "y.gds")


def test_a_marker_between_the_parts_fails_every_part(parts, work):
    """A copy of a clean sheet with one Metal1 wire a grid step under M1.a in the gap between two
    parts: the kit flags it, no part holds it, and every part fails naming it."""
    d = work / "sheet" / "between"
    d.mkdir(parents=True, exist_ok=True)
    clean = d / "clean.gds"
    boxes = sh.write_sheet(parts, clean)
    first, second = sorted(boxes.values(), key=lambda b: b.bottom)[:2]
    y = (first.top + second.bottom) / 2
    w = kit_rules()["M1_a"] - kit_rules()["grid"]
    lo = um(y - w / 2) * 1e-3                                       # on the kit's grid
    bad = layout.wire_at(clean, d / "bad.gds", "Metal1", kdb.DBox(2.0, lo, 3.0, lo + w))
    r = sh.check_sheet(bad, parts, boxes, d / "drc")
    n = r.sheet.markers
    assert r.sheet.full and n > 0 and r.unplaced == {"M1.a": n}, (r.sheet.by_rule, r.unplaced)
    for p in parts:
        assert r.parts[p.label].by_rule == {"M1.a (on no part)": n} and not r.parts[p.label].clean, p.label
