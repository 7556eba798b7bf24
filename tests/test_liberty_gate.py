"""The Liberty tables against reference values (taperloop.views.liberty.table_misses, its
tolerance TABLE_TOLERANCE): on a copy of the committed tt 27 C library, one entry of one table of
one cell moved just past the tolerance, either side, fails naming only that entry while every
other entry of every cell passes; moved just inside, it passes.  The reference is the undamaged
file's values.  Then the gate against a fresh simulation of one cell at one grid point; and the
reader and the gate given a library removed or garbled (cut short, emptied, a line or a section
missing), each refused naming what is missing."""
import time

import pytest

from damage import liberty as damage
from damage import liberty_sta, readers
from taperloop.build import ROOT
from taperloop.views import liberty

LIB = ROOT / "lib" / "tl_tt_27C.lib"
TOL = liberty.TABLE_TOLERANCE

# one entry per kind of table, in cells of every family with tables (lv, hv, the shifters, a
# second arc): (cell, related pin, table, slew index, load index)
PLANTS = [("tl_lv_inv_1", "A", "cell_rise", 0, 0), ("tl_hv_inv_16", "A", "rise_transition", 6, 6),
          ("tl_ls_up_iso", "EN", "cell_fall", 3, 2), ("tl_ls_dn", "A", "fall_transition", 2, 5),
          ("tl_lv_buf_2", "A", "rise_power", 4, 1), ("tl_ls_up_cc", "A", "fall_power", 1, 3)]


@pytest.fixture(scope="module")
def original():
    text = LIB.read_text()
    return text, liberty.parse(text)


def library_misses(lib, ref) -> list[str]:
    """The gate over every cell with tables, the reference library's values as the reference."""
    out = []
    for c in ref.find("cell"):
        pts = liberty.table_points(ref, c.args[0])
        if pts:
            out += liberty.table_misses(lib, c.args[0], pts)
    return out


def planted(original, tmp_path, plant, factor):
    """The gate's findings on a copy of the library with one entry scaled by ``factor``; and the
    entry's grid point and reference value."""
    text, ref = original
    cell, rel, kind, i, j = plant
    copy = tmp_path / LIB.name
    copy.write_text(damage.scale_entry(text, cell, rel, kind, i, j, factor))
    g = [t for p in ref.find("cell", cell)[0].find("pin") for a in p.groups
         if a.attrs.get("related_pin") == rel for t in a.find(kind)][0]
    i1, i2, rows = liberty.table_of(g)
    return library_misses(liberty.parse(copy.read_text()), ref), (i1[i], i2[j]), rows[i][j]


def test_the_undamaged_library_passes_against_itself(original):
    text, ref = original
    assert library_misses(ref, ref) == []
    assert sum(len(v) for c in ref.find("cell") for v in liberty.table_points(ref, c.args[0]).values()) > 1000


@pytest.mark.parametrize("factor", [1 + TOL + 0.001, 1 - TOL - 0.001], ids=["above", "below"])
@pytest.mark.parametrize("plant", PLANTS, ids=[f"{p[0]}-{p[2]}" for p in PLANTS])
def test_one_entry_just_outside_the_tolerance_fails_alone(original, tmp_path, plant, factor):
    misses, (s, l), v = planted(original, tmp_path, plant, factor)
    assert v != 0                                  # a zero entry would not move
    cell, rel, kind, _, _ = plant
    assert misses == [misses[0]] and misses[0].startswith(
        f"{cell} {kind} from {rel} at slew {s:g} ns, load {l:g} pF: "), misses


@pytest.mark.parametrize("factor", [1 + TOL - 0.001, 1 - TOL + 0.001], ids=["above", "below"])
@pytest.mark.parametrize("plant", PLANTS, ids=[f"{p[0]}-{p[2]}" for p in PLANTS])
def test_one_entry_just_inside_the_tolerance_passes(original, tmp_path, plant, factor):
    misses, _, v = planted(original, tmp_path, plant, factor)
    assert v != 0 and misses == [], misses


def test_the_damage_moves_only_the_one_entry(original):
    """The planted fault is one entry: every other entry of every cell is unchanged."""
    text, ref = original
    cell, rel, kind, i, j = PLANTS[2]
    lib = liberty.parse(damage.scale_entry(text, cell, rel, kind, i, j, 2.0))
    i1, i2, _ = liberty.arc_tables(ref, cell, rel)[kind]
    for c in ref.find("cell"):
        a, b = liberty.table_points(ref, c.args[0]), liberty.table_points(lib, c.args[0])
        moved = [(k, pt) for k in a for pt in a[k] if a[k][pt] != b[k][pt]]
        assert moved == ([((rel, kind), (i1[i], i2[j]))] if c.args[0] == cell else []), (c.args[0], moved)


def test_a_reference_the_tables_cannot_answer_is_a_miss(original):
    """Nothing is passed for want of a comparison: an empty reference, a table the cell lacks and
    a point off the grid are each reported."""
    _, lib = original
    assert liberty.table_misses(lib, "tl_lv_inv_1", {}) == ["tl_lv_inv_1: no reference values to compare the tables with"]
    assert liberty.table_misses(lib, "tl_lv_inv_1", {("A", "cell_rise"): {}}) != []
    off = liberty.table_misses(lib, "tl_lv_inv_1", {("A", "cell_rise"): {(0.011, 0.001): 0.021}})
    assert len(off) == 1 and "not a grid point" in off[0], off
    absent = liberty.table_misses(lib, "tl_lv_inv_1", {("B", "cell_rise"): {(0.01, 0.001): 0.021}})
    assert absent == ["tl_lv_inv_1 cell_rise from B: no such table"], absent


@pytest.mark.kit
def test_tables_against_a_fresh_simulation_at_a_grid_point(original):
    """One logic cell characterised afresh at one grid point of its tables (tt 27 C, the
    extracted netlist): the four timing tables' entries there are within the tolerance; the
    same entries moved well past it are caught."""
    from taperloop.spice.char import characterise
    text, lib = original
    name = "tl_lv_inv_4"
    i1, i2, _ = liberty.arc_tables(lib, name)["cell_rise"]
    s, l = i1[3], i2[3]
    t0 = time.time()
    (p,) = characterise(name, "tt", 27, slews=[s], loads=[l])
    print(f"characterised {name} at {s} ns, {l} pF in {time.time() - t0:.1f} s")
    ref = {("A", kind): {(s, l): p[kind] * 1e9} for kind in liberty.TABLES}       # s -> ns
    assert liberty.table_misses(lib, name, ref) == []
    for kind in liberty.TABLES:
        bad = liberty.parse(damage.scale_entry(text, name, "A", kind, 3, 3, 1.5))
        misses = liberty.table_misses(bad, name, ref)
        assert len(misses) == 1 and misses[0].startswith(f"{name} {kind} from A"), misses


# ---- the reader and the gate refuse what they cannot read -----------------------------------------
# A copy of the library removed, emptied, cut short, with a line that does not parse, a section or
# a table row missing: the reader (liberty.read, liberty.parse) refuses each, naming what is missing
# or where it stopped; the gate (table_misses) names a table missing against its reference.  The
# twin, the whole file, reads and passes against itself (test_the_undamaged_library_passes_against_itself).

def _through(text: str, cell: str, what: str) -> str:
    """The text cut right after the first ``what`` in ``cell``'s group."""
    i = text.index(what, text.index(f"  cell ({cell}) {{"))
    return text[:i + len(what)]


GARBLED = {
    "empty": (lambda t: "", r"liberty: 0 library groups, not one \(an empty text\?\)"),
    "cut inside a cell": (lambda t: _through(t, "tl_lv_buf_2", "timing () {\n"),
                          r"the text ends inside a statement or group \(cut short\?\) at the end of the text, "
                          r"in library \(tl_tt_27C\) > cell \(tl_lv_buf_2\) > pin \(Y\) > timing \(\)$"),
    "cut inside a quoted row": (lambda t: _through(t, "tl_lv_buf_2", 'values ( \\\n            "0.'),
                                r"liberty: cannot read line \d+: '\"0\.'"),
    "cut between cells": (lambda t: t[:t.index("  cell (tl_lv_buf_2) {")],
                          r"the text ends inside .* in library \(tl_tt_27C\)$"),
    "no closing brace": (lambda t: t.rstrip()[:-1], r"the text ends inside .* in library \(tl_tt_27C\)$"),
    "a line that does not parse": (lambda t: readers.garble_line(t, "timing_type : combinational;"),
                                   r"'\?\?' where a statement should begin at line \d+, in library \(tl_tt_27C\) > "
                                   r"cell \(tl_lv_inv_1\) > pin \(Y\) > timing \(\)$"),
    "an attribute without a value": (lambda t: readers.replace_once(t, "area : 10.89;", "area : ;"),
                                     r"no value for area at line \d+, in library \(tl_tt_27C\) > "
                                     r"cell \(tl_lv_inv_1\)$"),
    "a number that is not one": (lambda t: readers.replace_once(t, 'index_1 ("0.01, ', 'index_1 ("O.01, '),
                                 r"template tl_lv index_1: could not convert string to float: 'O.01'"),
    "a cell with no timing arc": (lambda t: damage.remove_arc(t, "tl_lv_inv_1", "A"),
                                  r"tl_lv_inv_1/Y: no timing arc from A, which its function names"),
    "a table without values": (lambda t: damage.drop_values(t, "tl_lv_inv_1", "A", "cell_rise"),
                               r"tl_lv_inv_1/Y cell_rise: no values"),
    "a table a row short": (lambda t: damage.drop_values_row(t, "tl_lv_inv_1", "A", "cell_rise", 3),
                            r"tl_lv_inv_1/Y cell_rise: values 6 x \[7\] do not fit indices 7 x 7"),
    "a table its last row short": (lambda t: damage.drop_values_row(t, "tl_hv_inv_16", "A", "fall_power", 6),
                                   r"tl_hv_inv_16/Y fall_power: values 6 x \[7\] do not fit indices 7 x 7"),
    "a row a value short": (liberty_sta.short_values_row,
                            r"tl_lv_inv_1/Y cell_rise: values 7 x \[6, 7\] do not fit indices 7 x 7"),
}


def test_a_missing_library_file_is_named(tmp_path):
    with pytest.raises(ValueError, match=f"liberty: no file {tmp_path / LIB.name}$"):
        liberty.read(tmp_path / LIB.name)


@pytest.mark.parametrize("case", GARBLED)
def test_a_garbled_library_is_refused_naming_what(original, tmp_path, case):
    garble, words = GARBLED[case]
    text, _ = original
    copy = tmp_path / LIB.name
    copy.write_text(garble(text))
    assert copy.read_text() != text
    with pytest.raises(ValueError, match=words):
        liberty.read(copy)


def test_the_whole_library_file_reads(original):
    text, ref = original
    lib = liberty.read(LIB)
    assert {c.args[0] for c in lib.find("cell")} == {c.args[0] for c in ref.find("cell")}
    assert library_misses(lib, ref) == []


def test_the_gate_names_a_table_or_a_cell_the_library_lacks(original):
    """A table removed from one arc reads (an arc may lack a table), and the gate names it against
    the reference: never zero misses.  A cell the library lacks is an error naming it."""
    text, ref = original
    lib = liberty.parse(damage.remove_table(text, "tl_ls_dn", "A", "rise_transition"))
    assert library_misses(lib, ref) == ["tl_ls_dn rise_transition from A: no such table"]
    with pytest.raises(KeyError, match="tl_nokit_inv not in library"):
        liberty.table_misses(lib, "tl_nokit_inv", liberty.table_points(ref, "tl_lv_inv_1"))
