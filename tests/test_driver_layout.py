"""Cross-domain gate drivers (taperloop/cells/driver.py): specs spanning the sizer's ranges pass
the kit DRC (both decks) and LVS in their bench row, the extracted drivers work, and damaged
copies are caught.  All kit runs of this module go in parallel over the cores."""
from concurrent.futures import ThreadPoolExecutor

import pytest
from damage import layout

from taperloop.build import sandwich
from taperloop.cells import build, new_layout
from taperloop.cells.driver import DriverSpec, InvSize, ShifterSize, driver, register, validate
from taperloop.cores import nproc
from taperloop.pcells.taps import TAP_W
from taperloop.signoff.cellcheck import check_all
from taperloop.signoff.drc import run_drc
from taperloop.signoff.lvs import run_lvs
from taperloop.tech import T

pytestmark = pytest.mark.kit

LV = lambda wn, wp, nf, l: InvSize("lv", wn, wp, nf, l)       # noqa: E731
HV = lambda wn, wp, nf, l: InvSize("hv", wn, wp, nf, l)       # noqa: E731

SPECS = {
    # 1 + shifter + 1
    "tl_drv_t_tiny": DriverSpec("tl_drv_t_tiny", (), ShifterSize(LV(0.55, 0.80, 1, 0.13), 0.60, 4, 0.30, 0.45),
                                (HV(0.60, 1.23, 1, 0.45),)),
    # two lv front stages (L 2.0 with the widest PMOS, 1.22 um: its drain column under the VDD
    # strap; L 1.0 with two fingers); latch k < 1 (L 1.5, wp 0.3)
    "tl_drv_t_front": DriverSpec("tl_drv_t_front", (LV(0.58, 1.22, 1, 2.0), LV(0.80, 1.20, 2, 1.0)),
                                 ShifterSize(LV(0.55, 0.80, 2, 0.13), 0.60, 6, 0.30, 1.5),
                                 (HV(0.30, 0.60, 1, 0.45), HV(0.60, 1.23, 3, 0.45))),
    # latch k > 1 (L 0.45, wp 1.2); four hv stages, L 0.45..0.9, one inner tap
    "tl_drv_t_k2": DriverSpec("tl_drv_t_k2", (LV(0.30, 0.45, 1, 0.13),),
                              ShifterSize(LV(0.80, 1.20, 3, 0.13), 0.30, 1, 1.20, 0.45),
                              (HV(0.30, 0.60, 1, 0.45), HV(0.60, 1.23, 3, 0.6), HV(0.60, 1.23, 9, 0.6),
                               HV(0.60, 1.23, 24, 0.9))),
    # a 5 pF-class last stage: 72 fingers, 84 um wide, two inner taps
    "tl_drv_t_big": DriverSpec("tl_drv_t_big", (LV(0.55, 0.80, 1, 0.13),),
                               ShifterSize(LV(0.55, 0.80, 1, 0.13), 0.60, 4, 0.60, 0.45),
                               (HV(0.60, 1.23, 2, 0.45), HV(0.60, 1.23, 9, 0.45), HV(0.60, 1.23, 72, 0.45))),
    # single 3.3 V
    "tl_drv_t_hv": DriverSpec("tl_drv_t_hv", (), None,
                              (HV(0.30, 0.60, 1, 0.45), HV(0.60, 1.23, 4, 0.45), HV(0.60, 1.23, 16, 0.5))),
}
FUNCTIONAL = ("tl_drv_t_tiny", "tl_drv_t_hv", "tl_drv_t_big")
GATE_CUT = ("tl_drv_t_k2", 2)          # (driver, back stage) whose gate Via1s are removed
TAP_CUT = "tl_drv_t_big"                # inner taps' ties removed


@pytest.fixture(scope="module")
def runs(work):
    """Every kit run of this module, in one pool: sign-off of the specs (one DRC sheet of their
    benches, an LVS each), functional checks, and the damaged copies."""
    from taperloop.characterise import functional
    for s in SPECS.values():
        register(s)
    root = work / "driver"
    defs = {n: build(n) for n in SPECS}

    def gate_cut():
        n, k = GATE_CUT
        d = root / "damage_gate"
        gds, cdl, top = sandwich(n, d / "tb")
        bad = d / "cut.gds"
        removed = layout.remove_gate_vias(gds, bad, defs[n].gate_vias[k])
        return removed, run_lvs(bad, cdl, top, d / "lvs")

    def tap_cut():
        d = root / "damage_tap"
        gds, cdl, top = sandwich(TAP_CUT, d / "tb")
        bad = d / "no_taps.gds"
        removed = layout.remove_inner_taps(gds, bad, defs[TAP_CUT].taps)
        return removed, run_drc(bad, top, d / "drc")

    jobs = [("check", "all", lambda: {r["cell"]: r for r in check_all(SPECS, root=root, progress=lambda s: None)})]
    jobs += [("func", n, lambda n=n: functional(n, "tt", 27)) for n in FUNCTIONAL]
    jobs += [("damage", "gate", gate_cut), ("damage", "tap", tap_cut)]
    with ThreadPoolExecutor(max_workers=nproc()) as ex:
        futs = {(kind, n): ex.submit(fn) for kind, n, fn in jobs}
        out = {k: f.result() for k, f in futs.items()}
    out.update({("check", n): r for n, r in out.pop(("check", "all")).items()})
    out["defs"] = defs
    return out


@pytest.mark.parametrize("name", list(SPECS))
def test_driver_passes_kit_drc(runs, name):
    r = runs[("check", name)]["drc"]
    assert r.full, f"{name}: DRC did not finish both decks"
    assert r.markers == 0, f"{name}: {r.by_rule}"


@pytest.mark.parametrize("name", list(SPECS))
def test_driver_passes_kit_lvs(runs, name):
    r = runs[("check", name)]["lvs"]
    assert r.match, f"{name}: {r.problems[:20]}"


@pytest.mark.parametrize("name", FUNCTIONAL)
def test_extracted_driver_works(runs, name):
    assert runs[("func", name)] == []


def test_floating_back_stage_gate_fails_lvs(runs):
    n, k = GATE_CUT
    asked = runs["defs"][n].gate_vias[k]
    removed, r = runs[("damage", "gate")]
    assert asked, f"{n} stage {k} has no gate Via1 to remove"
    assert removed == len(asked) and removed >= 3
    assert not r.match


def test_driver_without_its_inner_taps_fails_latchup(runs):
    removed, r = runs[("damage", "tap")]
    assert removed >= 8
    assert r.full and (r.by_rule.get("LU.a", 0) + r.by_rule.get("LU.b", 0)) > 0, r.by_rule


def test_wide_drivers_carry_taps_within_the_pitch(runs):
    for n, c in runs["defs"].items():
        edges = [0.0] + [e for t in c.taps for e in (t, t + TAP_W)] + [c.width]
        runs_ = [b - a for a, b in zip(edges[::2], edges[1::2])]
        assert max(runs_) <= T.tap_pitch_max + 1e-9, (n, runs_)
        assert (c.width > T.tap_pitch_max) == bool(c.taps), n
        sites = c.width / T.site_w
        assert abs(sites - round(sites)) < 1e-9


def test_schematic_from_topology(runs):
    c = runs["defs"]["tl_drv_t_front"]
    nets = {d["d"] for d in c.devices} | {d["g"] for d in c.devices}
    assert nets == {"A", "f1", "f2", "Ab", "n1", "n2", "b1", "Y"}
    assert c.function == {"Y": "~A"} and c.in_domain == "lv" and c.out_domain == "hv" and c.family == "drv"
    assert runs["defs"]["tl_drv_t_tiny"].function == {"Y": "A"}
    hv = runs["defs"]["tl_drv_t_hv"]
    assert hv.in_domain == "hv" and hv.function == {"Y": "~A"}
    big = runs["defs"]["tl_drv_t_big"]
    last = [d for d in big.devices if d["name"] == "MNB2"][0]
    assert last["nf"] == 72 and abs(last["w"] - 72 * 0.60) < 1e-9


def _single_gate_contact(c, k: int) -> bool:
    """The one stage with no gate Via1s: a driver's first stage without a shifter whose single
    finger's gate contact is the input pin itself (nothing to strap)."""
    return k == 0 and c.spec.shifter is None and c.spec.back[0].nf == 1


def test_hv_gates_contacted_every_second_finger(runs):
    for n, c in runs["defs"].items():
        for k, s in enumerate(c.spec.back):
            if _single_gate_contact(c, k):
                assert c.gate_vias[k] == [], (n, k)
            else:
                assert c.gate_vias[k] and len(c.gate_vias[k]) >= s.nf / 2, (n, k)


def test_lv_stages_sit_under_hv_stages(runs):
    c = runs["defs"]["tl_drv_t_front"]
    lv_end = max(c.stage_x[k][1] for k in c.stage_x if k[0] in "FI")
    hv_start = min(c.stage_x[k][0] for k in c.stage_x if k[0] in "NPB")
    assert hv_start < 0.5 < lv_end


@pytest.mark.parametrize("spec, msg", [
    (DriverSpec("d", (), ShifterSize(LV(0.55, 0.8, 1, 0.13), 0.6, 2, 0.3, 0.45), (InvSize("mv", 0.6, 1.2, 1, 0.45),)),
     "neither"),
    (DriverSpec("d", (), ShifterSize(LV(0.55, 0.8, 1, 0.13), 0.6, 2, 0.3, 0.45), (HV(0.6, 1.23, 1, 0.40),)),
     "below the hv minimum"),
    (DriverSpec("d", (), ShifterSize(LV(0.55, 0.8, 1, 0.13), 0.6, 2, 0.3, 0.40), (HV(0.6, 1.23, 1, 0.45),)),
     "below the hv minimum"),
    (DriverSpec("d", (LV(0.9, 1.2, 1, 0.13),), ShifterSize(LV(0.55, 0.8, 1, 0.13), 0.6, 2, 0.3, 0.45),
                (HV(0.6, 1.23, 1, 0.45),)), "outside"),
    (DriverSpec("d", (), ShifterSize(LV(0.55, 0.8, 1, 0.13), 0.6, 2, 1.3, 0.45), (HV(0.6, 1.23, 1, 0.45),)),
     "outside"),
    (DriverSpec("d", (LV(0.5, 0.8, 1, 0.13),), None, (HV(0.6, 1.23, 1, 0.45),)), "front must be empty"),
    (DriverSpec("d", (HV(0.5, 0.8, 1, 0.45),), ShifterSize(LV(0.55, 0.8, 1, 0.13), 0.6, 2, 0.3, 0.45),
                (HV(0.6, 1.23, 1, 0.45),)), "must be an lv stage"),
    (DriverSpec("d", (), ShifterSize(HV(0.55, 0.8, 1, 0.45), 0.6, 2, 0.3, 0.45), (HV(0.6, 1.23, 1, 0.45),)),
     "must be an lv stage"),
    (DriverSpec("d", (), None, (LV(0.6, 1.2, 1, 0.13),)), "must be an hv stage"),
    (DriverSpec("d", (), None, ()), "at least one"),
    (DriverSpec("d", (), None, (HV(0.6, 1.23, 1, 0.452),)), "5 nm grid"),
    (DriverSpec("d", (), None, (HV(0.6, 1.23, 0, 0.45),)), "nf"),
])
def test_bad_specs_are_refused(spec, msg):
    with pytest.raises(ValueError, match=msg):
        validate(spec)
    with pytest.raises(ValueError, match=msg):
        driver(new_layout(), spec)
