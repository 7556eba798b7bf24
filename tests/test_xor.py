"""No cell of ours equals a cell of the kit's sg13g2_stdcell.gds (Activ, GatPoly, Metal1 XOR)."""
import pytest
from damage import layout

from taperloop.build import build_library
from taperloop.signoff.xor import equal_cells, kit_gds

pytestmark = pytest.mark.kit


def test_no_cell_equals_a_kit_cell(work):
    build_library(work / "lib")
    assert equal_cells(work / "lib" / "gds" / "tl_lib.gds") == []


def test_a_copied_kit_cell_is_caught(work):
    """A damaged library (tests/damage/layout.py): one of our cells replaced by a renamed copy
    of sg13g2_inv_4."""
    build_library(work / "lib")
    out = layout.replace_cell(work / "lib" / "gds" / "tl_lib.gds", work / "xor_damaged.gds", "tl_lv_inv_4",
                              kit_gds(), "sg13g2_inv_4")
    hits = equal_cells(out)
    assert ("tl_lv_inv_4", "sg13g2_inv_4", "Activ, GatPoly and Metal1 XOR empty") in hits
