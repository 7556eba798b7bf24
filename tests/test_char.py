"""Extraction, corner simulation, functional checks and the library's Liberty views."""
import math
import subprocess

import pytest
from damage import liberty as liberty_damage
from damage import layout, liberty_sta
from damage import spice as damaged_spice

from taperloop.guards import tool_env
from taperloop.build import ROOT, sandwich
from taperloop.cells import CELL_NAMES, build
from taperloop.characterise import dc_test, functional, logic_cells, write_libs
from taperloop.extract import extract_cell, extract_gds
from taperloop.tools import require
from taperloop.spice.char import GRIDS, LIB_CORNERS, LIB_TEMPS, cell_domains, characterise
from taperloop.views import liberty

pytestmark = pytest.mark.kit
LIBS = sorted((ROOT / "lib").glob("tl_*_*.lib"))


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    write_libs(out, progress=lambda s: None)
    return out


def test_six_liberty_files_committed():
    names = {p.name for p in LIBS}
    assert names == {f"tl_{c}_{t}.lib" for c in ("tt", "ss") for t in ("m40C", "27C", "125C")}


def test_committed_liberty_equals_regenerated(regenerated):
    for f in LIBS:
        new = (regenerated / f.name).read_text()
        old = f.read_text()
        assert old == new, f"{f.name} is stale: {liberty.diff_libs(old, new)[:5]}"


def test_halved_delay_is_caught_by_the_comparison(regenerated):
    text = (ROOT / "lib" / "tl_tt_27C.lib").read_text()
    damaged = liberty_damage.halve_cell_rise(text, "tl_lv_inv_4")
    assert damaged != text
    assert "tl_lv_inv_4 cell_rise differs" in liberty.diff_libs(damaged, text)


def test_our_reader_and_opensta_accept_every_library():
    for f in LIBS:
        lib = liberty.parse(f.read_text())
        assert {g.args[0] for g in lib.find("cell")} == set(CELL_NAMES)
    require("sta")
    tcl = "\n".join(f"read_liberty {f}" for f in LIBS) + "\nputs TL_READ_OK\n"
    p = subprocess.run(["sta", "-no_init", "-exit"], input=tcl, capture_output=True, text=True, timeout=120,
                       env=tool_env())
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "TL_READ_OK" in out, out[-2000:]
    assert "Warning" not in out and "Error" not in out, out[-2000:]


def test_our_reader_catches_a_syntax_fault():
    text = (ROOT / "lib" / "tl_tt_27C.lib").read_text()
    with pytest.raises(ValueError):
        liberty.parse(liberty_sta.drop_semicolon(text, "        timing_type : combinational;"))


def off_grid(c):
    din, dout = cell_domains(c)
    sl, ld = GRIDS[din]["slews"], GRIDS[dout]["loads"]
    return math.sqrt(sl[2] * sl[3]), math.sqrt(ld[2] * ld[3])


@pytest.mark.parametrize("name", logic_cells())
def test_arc_off_grid_within_10_percent(name):
    c = build(name)
    s, l = off_grid(c)
    (p,) = characterise(name, "tt", 27, slews=[s], loads=[l])
    lib = liberty.parse((ROOT / "lib" / "tl_tt_27C.lib").read_text())
    tabs = liberty.arc_tables(lib, name)
    for kind in liberty.TABLES:
        want = liberty.interpolate(*tabs[kind], s, l)
        got = p[kind] * 1e9                       # s -> ns, the library's unit
        assert abs(got - want) <= liberty.TABLE_TOLERANCE * got, f"{kind}: simulated {got:.4g} ns, table {want:.4g} ns"


def test_arc_check_catches_a_halved_delay():
    name = "tl_lv_inv_4"
    s, l = off_grid(build(name))
    (p,) = characterise(name, "tt", 27, slews=[s], loads=[l])
    lib = liberty.parse(liberty_damage.halve_cell_rise((ROOT / "lib" / "tl_tt_27C.lib").read_text(), name))
    want = liberty.interpolate(*liberty.arc_tables(lib, name)["cell_rise"], s, l)
    got = p["cell_rise"] * 1e9
    assert abs(got - want) > liberty.TABLE_TOLERANCE * got


@pytest.mark.parametrize("corner", LIB_CORNERS)
@pytest.mark.parametrize("temp", LIB_TEMPS)
def test_functional_after_extraction(corner, temp):
    bad = {n: functional(n, corner, temp) for n in logic_cells()}
    assert not any(bad.values()), {k: v for k, v in bad.items() if v}


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_tie_levels(corner):
    for n, want in (("tl_lv_tiehi", 1.2), ("tl_lv_tielo", 0.0), ("tl_hv_tiehi", 3.3), ("tl_hv_tielo", 0.0)):
        r = dc_test(n, corner, 27)
        assert abs(r["levels"]["Y"] - want) < 0.01, (n, r["levels"])
        assert r["i_vdd"] < 1e-9 and r["i_vddh"] < 1e-9, (n, r)


def test_decap_capacitance_and_leakage():
    lv, hv = dc_test("tl_lv_decap_4", "tt", 27), dc_test("tl_hv_decap_4", "tt", 27)
    assert lv["c_vdd"] > 8e-15 and lv["i_vdd"] < 1e-9, lv       # 0.80 x 0.88 um thin-oxide gate
    assert hv["c_vddh"] > 3e-15 and hv["i_vddh"] < 1e-9, hv     # 0.60 x 0.88 um thick-oxide gate


@pytest.mark.parametrize("name", ["tl_tap", "tl_fill_1", "tl_fill_2", "tl_fill_4"])
def test_cells_without_devices_short_nothing(name):
    r = dc_test(name, "tt", 27)
    assert r["i_vdd"] < 1e-9 and r["i_vddh"] < 1e-9, r          # no path between rails
    assert abs(r["levels"]["Y"] - 1.2) < 0.01 and abs(r["levels"]["Y_1"] - 3.3) < 0.01, r


def test_buffer_inner_node_cut_fails_the_functional_check(tmp_path):
    c = build("tl_lv_buf_2")
    gds, cdl, top = sandwich("tl_lv_buf_2", tmp_path / "ok")
    bad = layout.cut_link(gds, tmp_path / "cut.gds", c)
    sub_ports = extract_gds(bad, cdl, top, "tl_lv_buf_2_cut")
    assert functional("tl_lv_buf_2", "tt", 27, sub_ports=sub_ports)
    assert functional("tl_lv_buf_2", "tt", 27) == []


def test_magic_engine_gives_a_working_netlist():
    sub, ports = extract_cell("tl_hv_buf_4", engine="magic")
    assert set(ports) >= {"A", "Y", "VDD", "VDDH", "VSS"}
    assert functional("tl_hv_buf_4", "ss", 125, sub_ports=(sub, ports)) == []


def test_cached_reruns_run_nothing(tmp_path):
    """Counted, not timed: a fresh extraction and a fresh deck run exactly once (so the counters
    see real runs), their cached reruns run none and give the same result; with the cache lost
    the rerun is counted (what the check exists to catch)."""
    import shutil
    from taperloop.extract import PEX, extractions_run
    from taperloop.spice.ngspice import SIM, _key, decks_simulated, run_deck
    name = "tl_lv_inv_1_cache_test"                  # a cache entry of this test's own
    shutil.rmtree(PEX / name, ignore_errors=True)
    gds, cdl, top = sandwich("tl_lv_inv_1", tmp_path)
    n0 = extractions_run()
    first = extract_gds(gds, cdl, top, name)
    assert extractions_run() == n0 + 1
    assert extract_gds(gds, cdl, top, name) == first
    assert extractions_run() == n0 + 1
    for cached in (PEX / name).glob("*/extracted.spice"):      # damage: the cache lost; caught
        cached.unlink()
    assert extract_gds(gds, cdl, top, name) == first
    assert extractions_run() == n0 + 2

    deck = ("* tests/test_char.py::test_cached_reruns_run_nothing\nV1 in 0 PULSE(0 1 1n 1n 1n 5n 10n)\n"
            "R1 in out 1k\nC1 out 0 1p\n.tran 10p 20n\n.meas tran vmax MAX v(out)\n.end\n")
    shutil.rmtree(SIM / _key(deck), ignore_errors=True)
    m0 = decks_simulated()
    r = run_deck(deck)
    assert decks_simulated() == m0 + 1 and r["vmax"] > 0.5
    assert run_deck(deck) == r
    assert decks_simulated() == m0 + 1
    assert run_deck(deck, cache=False) == r                     # damage: no cache; caught
    assert decks_simulated() == m0 + 2


STEP_PROBE = ("tl_lv_inv_1", [0.01], [0.001, 0.004, 0.012])       # the fastest edges, lightest loads
TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _step_error(monkeypatch=None, old=False) -> dict:
    """Worst relative difference per figure between the characterisation bench as it runs and the
    same deck with a 10 ps maximum step; ``old`` puts back the settings this project used before
    (no truncation-error tightening, maximum step 1/4000 of the run: tests/damage/spice.py)."""
    name, sl, ld = STEP_PROBE
    if old:
        damaged_spice.old_step_settings(monkeypatch)
    got = characterise(name, "tt", 27, slews=sl, loads=ld)
    ref = characterise(name, "tt", 27, slews=sl, loads=ld, tmax=10e-12)
    return {k: max(abs(g[k] / r[k] - 1) for g, r in zip(got, ref)) for k in TIMES + ("e_rise", "e_fall")}


def test_bench_steps_agree_with_a_10ps_reference():
    err = _step_error()
    assert all(err[k] < 0.01 for k in TIMES), err
    assert err["e_rise"] < 0.02 and err["e_fall"] < 0.02, err


def test_step_check_catches_the_coarse_fixed_step(monkeypatch):
    err = _step_error(monkeypatch, old=True)
    assert any(err[k] >= 0.01 for k in TIMES), err
