"""The closed loop's verdict (taperloop.loop.judge, unmet_terms, converged) on a real design from
the sizer on the committed fits and synthetic simulations shaped like
taperloop.spice.drvbench.simulate's output: missing evidence is refused, one point, edge or
stage just outside its window fails alone (naming only itself) while its just-inside twin
passes, and each term of "converged" fails alone."""
import copy

import pytest

from taperloop.loop import converged, judge, model_stage_taus, signature, stage_list, unmet_terms
from taperloop.size import POINTS, Models, Spec, size_cv

SPEC = Spec(100e6, 1e-12, 2e-9, 0.3)
W = SPEC.window


@pytest.fixture(scope="module")
def design():
    return size_cv(SPEC, Models())


def sims_as_assumed(d, out_rise=None, out_fall=None) -> list[dict]:
    """Six simulations as drvbench.simulate returns them: the output at ``out_rise`` / ``out_fall``
    (default: the design's spec transition) at every point, every stage exactly where the sizing
    put it."""
    taus = model_stage_taus(d)
    centre = d.spec.tau_ns
    return [dict(corner=c, temp=t, tau_rise=centre if out_rise is None else out_rise[pi],
                 tau_fall=centre if out_fall is None else out_fall[pi], energy_pj=0.1, delay=1.0,
                 inverting=d.inverting,
                 stages=[dict(kind=k, domain=o.domain if k == "inv" else "ls", inp_rise=0.1, inp_fall=0.1,
                              out_rise=float(r[pi]), out_fall=float(f[pi]))
                         for (k, o), (r, f) in zip(stage_list(d), taus)])
            for pi, (c, t) in enumerate(POINTS)]


def at(p) -> str:
    return f"{p[0]} {p[1]} C"


def stage_name(d, i: int) -> str:
    kind, o = stage_list(d)[i]
    return f"stage {i + 1} ({kind}{' ' + o.domain if kind == 'inv' else ''})"


def test_the_design_has_stages_in_every_kind(design):
    """The subject: front end, shifter and back end, so every kind of stage is judged."""
    assert [k for k, _ in stage_list(design)].count("shifter") == 1
    assert {o.domain for k, o in stage_list(design) if k == "inv"} == {"lv", "hv"}


def test_complete_evidence_in_window_passes(design):
    chk = judge(design, SPEC, sims_as_assumed(design), W)
    assert chk.ok and chk.out_of_window == [], chk.out_of_window


# ---- missing evidence ---------------------------------------------------------------------

def test_five_points_are_refused_naming_the_sixth(design):
    sims = sims_as_assumed(design)[:5]
    chk = judge(design, SPEC, sims, W)
    assert not chk.ok and chk.missing == [f"no simulation at {at(POINTS[5])}"], chk.missing
    assert chk.output == [] and chk.stages == []


def test_a_point_dropped_from_the_middle_is_refused_naming_it(design):
    sims = sims_as_assumed(design)
    del sims[2]
    chk = judge(design, SPEC, sims, W)
    assert chk.missing == [f"no simulation at {at(POINTS[2])}"], chk.missing
    assert chk.output == [] and chk.stages == []


def test_no_points_are_refused_naming_all_six(design):
    chk = judge(design, SPEC, [], W)
    assert not chk.ok and chk.missing == [f"no simulation at {at(p)}" for p in POINTS]


def test_points_out_of_order_a_duplicate_or_an_unnamed_one_are_refused(design):
    sims = sims_as_assumed(design)
    swapped = [sims[1], sims[0]] + sims[2:]
    assert [m for m in judge(design, SPEC, swapped, W).missing if "out of order" in m]
    dup = judge(design, SPEC, sims + [sims[0]], W).missing
    assert dup == [f"2 simulations at {at(POINTS[0])}"], dup
    unnamed = [dict(sims[0], corner=None, temp=None)] + sims[1:]
    got = judge(design, SPEC, unnamed, W).missing
    assert f"no simulation at {at(POINTS[0])}" in got and any("no point of the six" in m for m in got), got


def test_a_stage_missing_from_the_list_is_refused(design):
    n = len(stage_list(design))
    sims = sims_as_assumed(design)
    sims[1]["stages"] = sims[1]["stages"][:-1]
    chk = judge(design, SPEC, sims, W)
    assert chk.missing == [f"{stage_name(design, n - 1)} not measured at {at(POINTS[1])}"], chk.missing


def test_an_empty_stage_list_is_refused_naming_every_stage(design):
    sims = sims_as_assumed(design)
    sims[4]["stages"] = []
    chk = judge(design, SPEC, sims, W)
    assert len(chk.missing) == len(stage_list(design)), chk.missing
    assert all(m.endswith(f"not measured at {at(POINTS[4])}") for m in chk.missing), chk.missing


def test_an_extra_or_misplaced_stage_is_refused(design):
    sims = sims_as_assumed(design)
    sims[0]["stages"].append(dict(sims[0]["stages"][-1]))
    assert judge(design, SPEC, sims, W).missing == [
        f"{len(stage_list(design)) + 1} stages measured at {at(POINTS[0])}, the design has {len(stage_list(design))}"]
    sims = sims_as_assumed(design)
    k = [kind for kind, _ in stage_list(design)].index("shifter")
    sims[0]["stages"][k]["kind"] = "inv"
    assert judge(design, SPEC, sims, W).missing == [f"{stage_name(design, k)} measured as a inv at {at(POINTS[0])}"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("how", ["None", "absent", "nan"])
def test_a_stage_unmeasured_is_refused(design, edge, how):
    sims = sims_as_assumed(design)
    st = sims[3]["stages"][2]
    if how == "absent":
        del st[f"out_{edge}"]
    else:
        st[f"out_{edge}"] = None if how == "None" else float("nan")
    chk = judge(design, SPEC, sims, W)
    assert chk.missing == [f"{stage_name(design, 2)} {edge} unmeasured at {at(POINTS[3])}"], chk.missing
    assert chk.output == [] and chk.stages == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("how", ["None", "absent"])
def test_an_output_edge_missing_is_refused(design, edge, how):
    sims = sims_as_assumed(design)
    if how == "absent":
        del sims[5][f"tau_{edge}"]
    else:
        sims[5][f"tau_{edge}"] = None
    chk = judge(design, SPEC, sims, W)
    assert chk.missing == [f"output {edge} not measured at {at(POINTS[5])}"], chk.missing
    assert chk.output == [] and chk.stages == []


# ---- one item just outside its window fails alone; its just-inside twin passes -----------

OUTPUT_CASES = [  # (point, edge, side)
    (("ss", 125), "rise", "above"), (("tt", -40), "fall", "below"),
    (("tt", 27), "rise", "below"), (("ss", -40), "fall", "above")]


def output_at(lo, hi, side, outside):
    if side == "above":
        return hi * (1.001 if outside else 0.999)
    return lo * (0.999 if outside else 1.001)


@pytest.mark.parametrize("point,edge,side", OUTPUT_CASES)
def test_one_output_edge_just_outside_the_window_fails_alone(design, point, edge, side):
    lo, hi = SPEC.band
    sims = sims_as_assumed(design)
    sims[POINTS.index(point)][f"tau_{edge}"] = output_at(lo, hi, side, outside=True)
    chk = judge(design, SPEC, sims, W)
    assert len(chk.output) == 1 and chk.missing == [] and chk.stages == [], chk.out_of_window
    (msg,) = chk.output
    assert msg.startswith(f"output {edge} ") and f" {side} the window" in msg and msg.endswith(f"at {at(point)}"), msg


@pytest.mark.parametrize("point,edge,side", OUTPUT_CASES)
def test_one_output_edge_just_inside_the_window_passes(design, point, edge, side):
    lo, hi = SPEC.band
    sims = sims_as_assumed(design)
    sims[POINTS.index(point)][f"tau_{edge}"] = output_at(lo, hi, side, outside=False)
    chk = judge(design, SPEC, sims, W)
    assert chk.ok, chk.out_of_window


STAGE_CASES = [  # (stage index, point, edge, side): an lv, the shifter and an hv stage, each side
    (1, ("tt", 27), "fall", "above"), (2, ("ss", 27), "rise", "below"), (4, ("tt", 125), "rise", "above"),
    (4, ("ss", -40), "fall", "below"), (6, ("ss", 125), "rise", "below"), (5, ("tt", -40), "fall", "above")]


def stage_at(assumed, side, outside):
    if side == "above":
        return assumed * (1 + W) * (1.001 if outside else 0.999)
    return assumed * (1 - W) * (0.999 if outside else 1.001)


def with_stage(design, i, point, edge, side, outside):
    sims = sims_as_assumed(design)
    st = sims[POINTS.index(point)]["stages"][i]
    st[f"out_{edge}"] = stage_at(st[f"out_{edge}"], side, outside)
    return sims


@pytest.mark.parametrize("i,point,edge,side", STAGE_CASES)
def test_one_stage_just_outside_its_window_fails_alone(design, i, point, edge, side):
    chk = judge(design, SPEC, with_stage(design, i, point, edge, side, outside=True), W)
    assert len(chk.stages) == 1 and chk.missing == [] and chk.output == [], chk.out_of_window
    (msg,) = chk.stages
    assert msg.startswith(f"{stage_name(design, i)} {edge} ") and f" {side} the window" in msg and msg.endswith(f"at {at(point)}"), msg


@pytest.mark.parametrize("i,point,edge,side", STAGE_CASES)
def test_one_stage_just_inside_its_window_passes(design, i, point, edge, side):
    chk = judge(design, SPEC, with_stage(design, i, point, edge, side, outside=False), W)
    assert chk.ok, chk.out_of_window


# ---- each term of "converged" fails alone ---------------------------------------------------

def other_sizes(sig: tuple) -> tuple:
    """The signature with the last back-end stage one finger wider."""
    dom, wn, nf, l = sig[2][-1]
    return sig[0], sig[1], sig[2][:-1] + ((dom, wn, nf + 1, l),)


def test_same_sizes_and_everything_in_window_converge(design):
    sig = signature(design)
    chk = judge(design, SPEC, sims_as_assumed(design), W)
    assert unmet_terms(chk, sig, copy.deepcopy(sig)) == [] and converged(chk, sig, sig)


def test_changed_sizes_alone_do_not_converge(design):
    sig = signature(design)
    chk = judge(design, SPEC, sims_as_assumed(design), W)
    assert unmet_terms(chk, sig, other_sizes(sig)) == ["sizes changed"]
    assert unmet_terms(chk, sig, None) == ["sizes changed"]          # the first iteration
    assert not converged(chk, sig, other_sizes(sig))


def test_a_stage_out_alone_does_not_converge(design):
    sig = signature(design)
    chk = judge(design, SPEC, with_stage(design, 4, ("tt", 27), "rise", "above", outside=True), W)
    assert unmet_terms(chk, sig, sig) == ["a stage out of its window"] and not converged(chk, sig, sig)


def test_the_output_out_alone_does_not_converge(design):
    sig = signature(design)
    lo, hi = SPEC.band
    sims = sims_as_assumed(design)
    sims[5]["tau_rise"] = hi * 1.001
    chk = judge(design, SPEC, sims, W)
    assert unmet_terms(chk, sig, sig) == ["the output out of the spec window"] and not converged(chk, sig, sig)


def test_missing_evidence_alone_does_not_converge(design):
    sig = signature(design)
    chk = judge(design, SPEC, sims_as_assumed(design)[:5], W)
    assert unmet_terms(chk, sig, sig) == ["evidence incomplete"] and not converged(chk, sig, sig)
