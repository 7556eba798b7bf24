"""Damaged copies of checked benches, each caught by the check that exists for it."""
import pytest

from taperloop.build import sandwich
from taperloop.signoff import damage as D
from taperloop.signoff.drc import run_drc
from taperloop.signoff.lvs import run_lvs

pytestmark = pytest.mark.kit


@pytest.fixture(scope="module")
def benches(work):
    out = {}
    for n in ("tl_lv_inv_1", "tl_lv_buf_2", "tl_hv_inv_1"):
        out[n] = sandwich(n, work / "damage" / n)
    return out


def test_metal1_spacing_cut_fails_drc(work, benches, pool):
    g, _, top = benches["tl_lv_inv_1"]
    bad = D.spacing_cut(g, work / "damage" / "m1_cut.gds", "Metal1")
    r = run_drc(bad, top, work / "damage" / "m1_cut_drc")
    assert r.full and r.by_rule.get("M1.b", 0) > 0, r.by_rule


def test_poly_spacing_cut_fails_drc(work, benches):
    g, _, top = benches["tl_lv_buf_2"]
    bad = D.spacing_cut(g, work / "damage" / "poly_cut.gds", "GatPoly")
    r = run_drc(bad, top, work / "damage" / "poly_cut_drc")
    assert r.full and r.by_rule.get("Gat.b", 0) > 0, r.by_rule


def test_only_contact_removed_fails_lvs(work, benches):
    g, cdl, top = benches["tl_lv_inv_1"]
    bad = work / "damage" / "no_gate_contact.gds"
    assert D.remove_gate_contact(g, bad) == 1
    r = run_lvs(bad, cdl, top, work / "damage" / "no_gate_contact_lvs")
    assert not r.match


def test_hv_stage_without_thick_oxide_fails_lvs(work, benches):
    g, cdl, top = benches["tl_hv_inv_1"]
    bad = D.strip_thick_oxide(g, work / "damage" / "no_tgo.gds")
    r = run_lvs(bad, cdl, top, work / "damage" / "no_tgo_lvs")
    assert not r.match
    assert any("device" in p for p in r.problems)


def test_hv_well_on_lv_rail_fails_lvs(work, benches):
    g, cdl, top = benches["tl_hv_inv_1"]
    bad = D.hv_well_on_lv_rail(g, work / "damage" / "hv_well_vdd.gds")
    r = run_lvs(bad, cdl, top, work / "damage" / "hv_well_vdd_lvs")
    assert not r.match


def test_undamaged_benches_pass(work, benches):
    for n, (g, cdl, top) in benches.items():
        assert run_lvs(g, cdl, top, work / "damage" / f"{n}_ok_lvs").match, n
