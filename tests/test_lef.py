"""LEF view: written from the layout, checked back against it pin by pin, and read by OpenROAD.

The check (taperloop.views.lef.check_lef_against_layout) compares each pin's RECTs with the
layout's pin shapes exactly, at the LEF's own resolution (DATABASE MICRONS 1000: 1 nm); it has
no tolerance.  So one pin's RECT off by one step (1 nm), any way, fails and names that pin
alone; its just-inside twin is the pin exactly as drawn (the same damage function moving it by
nothing, and the RECT redrawn as two that cover the same shape), which passes."""
import re
import subprocess
from pathlib import Path

import pytest
from damage import lef as LD

from taperloop.guards import tool_env
from taperloop.cells import build_all
from taperloop.tools import require
from taperloop.views.lef import check_lef_against_layout, library_lef, read_lef_pins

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
    old, new = damage
    assert old in lef
    bad_lef = tmp_path / "bad.lef"
    bad_lef.write_text(lef.replace(old, new, 1))
    rc, bad = _openroad_read(tmp_path, bad_lef)
    assert rc != 0 or bad
