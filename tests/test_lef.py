"""LEF view: written from the layout, checked back against it pin by pin, and read by OpenROAD.

The check (taperloop.views.lef.check_lef_against_layout) compares each pin's RECTs with the
layout's pin shapes exactly, at the LEF's own resolution (DATABASE MICRONS 1000: 1 nm); it has
no tolerance.  So one pin's RECT off by one step (1 nm), any way, fails and names that pin
alone; its just-inside twin is the pin exactly as drawn (the same damage function moving it by
nothing, and the RECT redrawn as two that cover the same shape), which passes.  The reader refuses
a LEF removed or garbled (cut short, emptied, a line or an END missing), naming what is missing."""
import re
import subprocess
from pathlib import Path

import pytest
from damage import lef as LD
from damage import readers

from taperloop.guards import tool_env
from taperloop.cells import build_all
from taperloop.tools import require
from taperloop.views.lef import check_lef_against_layout, library_lef, read_lef_file, read_lef_pins

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "tl.lef"


@pytest.fixture(scope="module")
def defs():
    return build_all()


@pytest.fixture(scope="module")
def lef(defs):
    return library_lef(defs)


STEP = 0.001                    # one LEF database unit (DATABASE MICRONS 1000), um
# one pin of each sort, each checked alone: (macro, pin, RECT index)
PINS = [("tl_lv_inv_4", "A", 0),        # a Metal1 signal pin, one RECT
        ("tl_hv_inv_16", "Y", 3),       # one RECT of a signal pin drawn as eight
        ("tl_hv_inv_2", "VDDH", 0),     # the Metal2 supply track
        ("tl_lv_buf_2", "VSS", 0)]      # a Metal1 rail (SHAPE ABUTMENT)
OFF = ([("move", (dx, dy)) for dx, dy in ((STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP))]
       + [("edge", (e, d)) for e in LD.EDGES for d in (STEP, -STEP)])


def off_by(text: str, target: tuple, how: str, by: tuple) -> str:
    """The LEF text with the ``target`` pin's RECT moved (``move``, by (dx, dy)) or one of its
    edges moved outwards (``edge``, by (edge, d))."""
    macro, pin, index = target
    if how == "move":
        return LD.move_pin_rect(text, macro, pin, *by, index=index)
    return LD.move_pin_edge(text, macro, pin, *by, index=index)


def test_library_lef_matches_layout(defs, lef, tmp_path):
    f = tmp_path / "tl.lef"
    f.write_text(lef)
    text = f.read_text()
    assert check_lef_against_layout(text, defs) == []
    assert re.search(r"^SITE tl_site$", text, re.M)
    for name in defs:
        assert re.search(rf"^MACRO {name}$", text, re.M), name
    assert text.rstrip().endswith("END LIBRARY")


def test_pins_read_back(defs, lef):
    pins = read_lef_pins(lef)
    assert list(pins) == list(defs)
    for name, c in defs.items():
        assert set(pins[name]) == set(c.pins), name


def test_moved_pin_rect_is_caught(defs, lef):
    layer, x0, y0, x1, y1 = read_lef_pins(lef)["tl_lv_inv_4"]["A"][0]
    bad = LD.move_pin_rect(lef, "tl_lv_inv_4", "A", 0.5, 0.0)
    moved = read_lef_pins(bad)["tl_lv_inv_4"]["A"][0]
    assert moved[0] == layer and moved[1:] == pytest.approx((x0 + 0.5, y0, x1 + 0.5, y1))
    problems = check_lef_against_layout(bad, defs)
    assert problems and all(p.startswith("tl_lv_inv_4/A:") for p in problems), problems


@pytest.mark.parametrize("target", PINS, ids=lambda t: f"{t[0]}-{t[1]}-{t[2]}")
@pytest.mark.parametrize("how, by", OFF, ids=lambda v: str(v))
def test_one_pin_one_step_off_fails_alone(defs, lef, target, how, by):
    """The target pin's RECT one LEF step off (moved, or one edge grown or shrunk): the check
    fails, and every problem names that pin; every other pin of the library passes."""
    macro, pin, index = target
    bad = off_by(lef, target, how, by)
    assert bad != lef
    problems = check_lef_against_layout(bad, defs)
    assert problems and all(p.startswith(f"{macro}/{pin}: ") for p in problems), problems


@pytest.mark.parametrize("target", PINS, ids=lambda t: f"{t[0]}-{t[1]}-{t[2]}")
def test_the_pin_exactly_as_drawn_passes(defs, lef, target):
    """The just-inside twins: the check has no tolerance, so the twin is the pin exactly as
    drawn: the same damage functions moving it by nothing (the undamaged copy), and its RECT
    written as two halves (other text, the same shape)."""
    macro, pin, index = target
    for how, by in (("move", (0.0, 0.0)), ("edge", ("right", 0.0))):
        same = off_by(lef, target, how, by)
        assert same == lef and check_lef_against_layout(same, defs) == []
    split = LD.split_pin_rect(lef, macro, pin, index)
    assert len(read_lef_pins(split)[macro][pin]) == len(read_lef_pins(lef)[macro][pin]) + 1
    assert check_lef_against_layout(split, defs) == []


def test_deleted_pin_is_caught(defs, lef):
    problems = check_lef_against_layout(LD.delete_pin(lef, "tl_hv_inv_2", "Y"), defs)
    assert problems == ["tl_hv_inv_2/Y: pin missing from LEF (Metal1 shape in layout)"]


def test_committed_lef_is_current(lef):
    assert COMMITTED.read_text() == lef, "lib/tl.lef is stale: run taperloop.views.lef.write_lef"


# --- OpenROAD -------------------------------------------------------------------------------
def _openroad_read(tmp_path: Path, lef_file: Path) -> tuple[int, list[str]]:
    """Runs OpenROAD on tech LEF + ``lef_file``; returns exit code and complaint lines."""
    require("openroad")
    from taperloop.tech import kit_root
    tech = kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {{{tech}}}\nread_lef {{{lef_file.resolve()}}}\n")
    p = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120, env=tool_env())
    out = (p.stdout + p.stderr).splitlines()
    # OpenROAD reports some LEF errors (e.g. an undefined layer) only as [WARNING ...]
    # and still exits 0, so warnings count as failures too.
    return p.returncode, [l for l in out if l.startswith(("[ERROR", "[WARNING")) or "Error" in l]


def test_openroad_reads_lef(tmp_path):
    rc, bad = _openroad_read(tmp_path, COMMITTED)
    assert rc == 0 and bad == [], bad


@pytest.mark.parametrize("damage", [
    ("RECT 0.385 1.260 0.715 1.560 ;", "RECT 0.385 1.260 0.715 ;"),   # syntax error -> [ERROR
    ("LAYER Metal1 ;", "LAYER Metal9 ;"),                              # only a [WARNING
])
def test_openroad_check_catches_broken_lef(tmp_path, lef, damage):
    bad_lef = tmp_path / "bad.lef"
    bad_lef.write_text(readers.replace_once(lef, *damage))       # tests/damage/readers.py
    rc, bad = _openroad_read(tmp_path, bad_lef)
    assert rc != 0 or bad


# --- the reader refuses what it cannot read ------------------------------------------------------
# A copy of the LEF removed, emptied, cut short, with a line that does not parse or an END missing:
# the reader (read_lef, read_lef_file) refuses each, naming the line and the block; a MACRO
# without its SIZE, or one that is no cell, reads, and the check names it.  The twin, the whole
# file, reads and passes (test_library_lef_matches_layout).

def _through(text: str, macro: str, what: str) -> str:
    """The text cut right after the first ``what`` in ``macro``'s block."""
    i = text.index(what, LD.macro_span(text, macro)[0])
    return text[:i + len(what)]


def _doubled(text: str, macro: str) -> str:
    """The text with ``macro``'s block written a second time before END LIBRARY."""
    m0, m1 = LD.macro_span(text, macro)
    return readers.replace_once(text, "\nEND LIBRARY\n", "\n" + text[m0:m1] + f"END {macro}\n\nEND LIBRARY\n")


LEF_GARBLED = {
    "empty": (lambda t: "", r"^lef: the text ends inside the library \(cut short\?\) at the end of the text$"),
    "cut inside a PIN": (lambda t: _through(t, "tl_lv_buf_2", "  PIN Y\n"),
                         r"^lef: the text ends inside PIN Y of MACRO tl_lv_buf_2 \(cut short\?\)"),
    "cut inside a line": (lambda t: _through(t, "tl_lv_buf_2", "RECT 0."),
                          r"^lef: line \d+: 'RECT 0\.' is not closed by ';' \(the text ends there\)$"),
    "cut before the last END": (lambda t: t[:t.rindex("\nEND ", 0, t.rindex("END LIBRARY")) + 1],
                                r"^lef: the text ends inside MACRO \w+ \(cut short\?\)"),
    "no END LIBRARY": (lambda t: readers.drop_lines(t, r"^END LIBRARY$"), r"^lef: the text ends inside the library"),
    "a SITE without its END": (lambda t: readers.drop_lines(t, r"^END tl_site$"),
                               r"^lef: 'MACRO tl_lv_inv_1' in SITE tl_site, which ends with END tl_site at line 14$"),
    "a MACRO without its END": (lambda t: LD.drop_macro_line(t, "tl_lv_buf_2", "END tl_lv_buf_2"),
                                r"'MACRO \w+' in MACRO tl_lv_buf_2, which ends with END tl_lv_buf_2 at line \d+$"),
    "a PIN without its END": (lambda t: LD.drop_macro_line(t, "tl_lv_inv_4", "END A"),
                              r"'PIN Y' in PIN A of MACRO tl_lv_inv_4, which ends with END A at line \d+$"),
    "a line that does not parse": (lambda t: readers.garble_line(t, r"^\s+RECT "),
                                   r"^lef: '\?\? \(\(.*' in a PORT of PIN A of MACRO tl_lv_inv_1, which ends with END "
                                   r"at line 27$"),
    "a RECT of three numbers": (lambda t: readers.replace_once(t, "RECT 0.385 1.260 0.715 1.560 ;",
                                                               "RECT 0.385 1.260 0.715 ;"),
                                r"^lef: 'RECT 0\.385 1\.260 0\.715' is not RECT x0 y0 x1 y1 at line 27$"),
    "a SIZE that is not a number": (lambda t: readers.replace_once(t, "SIZE 1.440 BY", "SIZE 1.44O BY"),
                                    r"^lef: 'SIZE 1\.44O BY 7\.560' is not SIZE w BY h at line 19$"),
    "a MACRO given twice": (lambda t: _doubled(t, "tl_lv_buf_2"), r"^lef: MACRO tl_lv_buf_2 given twice at line \d+$"),
    "text after END LIBRARY": (lambda t: t + "MACRO tl_x\n", r"^lef: text after END LIBRARY at line \d+$"),
}


def test_a_missing_lef_file_is_named(tmp_path):
    with pytest.raises(ValueError, match=f"^lef: no file {tmp_path / COMMITTED.name}$"):
        read_lef_file(tmp_path / COMMITTED.name)


@pytest.mark.parametrize("case", LEF_GARBLED)
def test_a_garbled_lef_is_refused_naming_what(lef, defs, tmp_path, case):
    garble, words = LEF_GARBLED[case]
    copy = tmp_path / COMMITTED.name
    copy.write_text(garble(lef))
    assert copy.read_text() != lef
    with pytest.raises(ValueError, match=words):
        read_lef_file(copy)
    with pytest.raises(ValueError, match=words):
        check_lef_against_layout(copy.read_text(), defs)


def test_the_whole_lef_file_reads(defs):
    got = read_lef_file(COMMITTED)
    assert list(got) == list(defs) and all(got[n]["size"] and got[n]["pins"] for n in got)


def test_a_macro_without_its_size_or_not_a_cell_is_named(defs, lef):
    """A MACRO a section short, or one that is no cell of the library, reads; the check names it."""
    assert check_lef_against_layout(LD.drop_macro_line(lef, "tl_lv_inv_4", "SIZE"), defs) == ["tl_lv_inv_4: no SIZE"]
    renamed = readers.replace_once(readers.replace_once(lef, "MACRO tl_lv_inv_4\n", "MACRO tl_nokit_inv_4\n"),
                                   "END tl_lv_inv_4\n", "END tl_nokit_inv_4\n")
    assert check_lef_against_layout(renamed, defs) == ["tl_lv_inv_4: no MACRO in LEF",
                                                       "tl_nokit_inv_4: MACRO in LEF not a cell of the library"]
