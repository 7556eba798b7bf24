"""Cells build from source, sit on the site grid, and carry schematics and Verilog."""
from pathlib import Path

import pytest

from taperloop.build import ROOT, build_library
from taperloop.cells import CELL_NAMES, build, build_all, new_layout
from taperloop.cli import write_views
from taperloop.tech import LAYERS, T, um
from taperloop.views import netlist, verilog

# the library's specification: its cells, by name
EXPECTED = ["tl_lv_inv_1", "tl_lv_inv_2", "tl_lv_inv_4", "tl_lv_buf_2", "tl_hv_inv_1", "tl_hv_inv_2",
            "tl_hv_inv_4", "tl_hv_inv_8", "tl_hv_inv_16", "tl_hv_buf_4", "tl_lv_tiehi", "tl_lv_tielo",
            "tl_hv_tiehi", "tl_hv_tielo", "tl_tap", "tl_fill_1", "tl_fill_2", "tl_fill_4",
            "tl_lv_decap_4", "tl_hv_decap_4", "tl_ls_up_cc", "tl_ls_up_cm", "tl_ls_up_iso", "tl_ls_dn"]


@pytest.fixture(scope="module")
def defs():
    return build_all()


def test_every_cell_of_the_library_specification_exists():
    assert CELL_NAMES == EXPECTED


def test_cells_sit_on_the_site_grid(defs):
    for c in defs.values():
        sites = c.width / T.site_w
        assert abs(sites - round(sites)) < 1e-9, c.name
        bbox = c.cell.dbbox()
        assert bbox.left >= -1e-9 and bbox.right <= c.width + 1e-9, f"{c.name} spills over its side edges"


def test_lv_inv_4_area_against_kit(defs):
    kit_inv4 = 2.88 * 3.78
    assert defs["tl_lv_inv_4"].area <= 1.1 * kit_inv4 + 1e-9


def test_hv_devices_are_thick_oxide_and_long_enough(defs):
    for c in defs.values():
        for d in c.devices:
            if d["model"].startswith("sg13_hv"):
                assert d["l"] >= 0.45 - 1e-9
            else:
                assert d["l"] >= 0.13 - 1e-9


def test_schematic_comes_from_topology(defs):
    c = defs["tl_lv_buf_2"]
    text = netlist.subckt(c)
    assert ".SUBCKT tl_lv_buf_2 A Y VDD VDDH VSS" in text
    assert "MN0 n1 A VSS VSS sg13_lv_nmos" in text and "MP1 Y n1 VDD VDD sg13_lv_pmos" in text
    t = netlist.subckt(defs["tl_hv_tiehi"])
    assert "MN0 n1 n1 VSS VSS sg13_hv_nmos" in t and "MP0 Y n1 VDDH VDDH sg13_hv_pmos" in t


def test_verilog_models(defs):
    v = verilog.module(defs["tl_hv_inv_4"])
    assert "module tl_hv_inv_4" in v and "assign Y = ~A;" in v
    assert "assign Y = 1'b1;" in verilog.module(defs["tl_lv_tiehi"])


def test_build_writes_gds(tmp_path):
    defs = build_library(tmp_path)
    for n in CELL_NAMES:
        assert (tmp_path / "gds" / f"{n}.gds").stat().st_size > 0
    assert (tmp_path / "gds" / "tl_lib.gds").exists()


def test_committed_views_are_current(tmp_path):
    write_views(build_all(), tmp_path)
    for f in ("tl.cdl", "tl.v"):
        assert (ROOT / "lib" / f).read_text() == (tmp_path / f).read_text(), f"lib/{f} is stale: run `make cells`"


def test_no_kit_layers_or_cells_used(defs):
    ly = next(iter(defs.values())).cell.layout()
    used = {(ly.get_info(i).layer, ly.get_info(i).datatype) for i in ly.layer_indexes()}
    assert used <= set(LAYERS.values())
    assert not any(c.name.startswith("sg13g2") for c in ly.each_cell())


def test_bad_sizes_are_refused():
    from taperloop.pcells import Stage
    with pytest.raises(ValueError):
        Stage("hv", 0.6, 1.0, l=0.30)            # below the 3.3 V minimum length
    with pytest.raises(ValueError):
        Stage("lv", 2.0, 1.0)                   # wider than the 1.2 V NMOS window
    with pytest.raises(KeyError):
        build("tl_nonesuch")


def test_a_cell_read_many_times_is_drawn_once_and_again_when_registered_anew():
    """cell_def serves every reader one drawing per builder; a driver registered again under its
    name (the loop's next sizing) is drawn again, from the new spec."""
    from taperloop.cells import cell_def
    from taperloop.cells.driver import DriverSpec, InvSize, register
    assert cell_def("tl_hv_inv_4") is cell_def("tl_hv_inv_4")
    assert cell_def("tl_hv_inv_4").devices == build("tl_hv_inv_4").devices
    hv = lambda nf: DriverSpec("tl_drv_t_celldef", (), None, (InvSize("hv", 0.30, 0.60, 1, 0.45),   # noqa: E731
                                                             InvSize("hv", 0.60, 1.23, nf, 0.45)))
    register(hv(2))
    first = cell_def("tl_drv_t_celldef")
    assert cell_def("tl_drv_t_celldef") is first
    register(hv(4))
    again = cell_def("tl_drv_t_celldef")
    assert again is not first and again.width > first.width
    with pytest.raises(KeyError, match="unknown cell"):
        cell_def("tl_no_such_cell")
