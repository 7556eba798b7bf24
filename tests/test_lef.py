"""LEF view: written from the layout, checked back against it, and read by OpenROAD."""
import re
import subprocess
from pathlib import Path

import pytest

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


def _rect_line(x0, y0, x1, y1):
    return f"RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"


def _macro_span(text, macro):
    start = text.index(f"MACRO {macro}\n")
    return start, text.index(f"END {macro}\n", start)


def _pin_span(text, macro, pin):
    m0, m1 = _macro_span(text, macro)
    start = text.index(f"  PIN {pin}\n", m0, m1)
    end = text.index(f"  END {pin}\n", start) + len(f"  END {pin}\n")
    return start, end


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
    old = _rect_line(x0, y0, x1, y1)
    p0, p1 = _pin_span(lef, "tl_lv_inv_4", "A")
    assert old in lef[p0:p1]
    block = lef[p0:p1].replace(old, _rect_line(x0 + 0.5, y0, x1 + 0.5, y1))
    problems = check_lef_against_layout(lef[:p0] + block + lef[p1:], defs)
    assert problems and all(p.startswith("tl_lv_inv_4/A:") for p in problems), problems


def test_deleted_pin_is_caught(defs, lef):
    p0, p1 = _pin_span(lef, "tl_hv_inv_2", "Y")
    problems = check_lef_against_layout(lef[:p0] + lef[p1:], defs)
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
                       capture_output=True, text=True, timeout=120)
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
