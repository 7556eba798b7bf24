"""No cell of ours equals a cell of the kit's sg13g2_stdcell.gds (Activ, GatPoly, Metal1 XOR)."""
import klayout.db as kdb
import pytest

from taperloop.build import build_library, gds_options
from taperloop.signoff.xor import equal_cells, kit_gds

pytestmark = pytest.mark.kit


def test_no_cell_equals_a_kit_cell(work):
    build_library(work / "lib")
    assert equal_cells(work / "lib" / "gds" / "tl_lib.gds") == []


def test_a_copied_kit_cell_is_caught(work):
    """A damaged library: one of our cells replaced by a renamed copy of sg13g2_inv_4."""
    build_library(work / "lib")
    ly = kdb.Layout()
    ly.read(str(work / "lib" / "gds" / "tl_lib.gds"))
    kit = kdb.Layout()
    kit.read(str(kit_gds()))
    src = kit.cell("sg13g2_inv_4")
    victim = ly.cell("tl_lv_inv_4")
    victim.clear()
    victim.copy_tree(src)
    victim.flatten(True)
    out = work / "xor_damaged.gds"
    ly.write(str(out), gds_options())
    hits = equal_cells(out)
    assert ("tl_lv_inv_4", "sg13g2_inv_4", "Activ, GatPoly and Metal1 XOR empty") in hits
