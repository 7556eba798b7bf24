"""A driver's polarity is part of its spec: Y = !A (inverting: an odd number of
inverting stages, the level shifter counted) or Y = A (non-inverting), or "either" (the least
energy of the two).  The sizer sizes only chains of the asked parity (size_chain's ``parity``);
a spec no driver of that polarity meets is refused naming it; two specs differing only in
polarity never share a cell name; in the closed loop a fixed polarity binds every sizing and a
design of the other one is caught, while under "either" a change between iterations is announced and
recorded; the driver cell's Liberty function follows the stage count."""
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from functools import lru_cache
from types import SimpleNamespace

import pytest
from damage import polarity as damaged

from taperloop import loop as loop_mod
from taperloop.cores import nproc
from taperloop.loop import Check
from taperloop.size import (MAX_EVALUATIONS_CV, MAX_EVALUATIONS_HV, POINTS, Design, EvaluationLimit, Models,
                            Opt, PolarityChange, Spec, SpecError, check_unique, lock_polarity, size_cv, size_hv)
from test_size import SPECS

FIXED = ("inverting", "non-inverting")
KINDS = {"cv": size_cv, "hv": size_hv}
LIMITS = {"cv": MAX_EVALUATIONS_CV, "hv": MAX_EVALUATIONS_HV}
# no driver of the polarity meets these (model, committed fits): 200 fF at 10 ns has no cross-domain
# driver at all (tests/test_size.py); a single-3.3 V driver of an even stage count cannot make
# 10 ns on 200 fF or 1 ns on 1 pF from 100 MOhm (the first hv stage's input, R_s C_in, is too slow)
NONE_OF = {("tl_drv_r100meg_c200f_t10n_w30", "cv", "inverting"), ("tl_drv_r100meg_c200f_t10n_w30", "cv", "non-inverting"),
           ("tl_drv_r100meg_c200f_t10n_w30", "hv", "non-inverting"), ("tl_drv_r100meg_c1p_t1n_w30", "hv", "non-inverting")}
FEW = (1, 2, 6)          # 10 kOhm 200 fF 2 ns, 1 MOhm 200 fF 5 ns, 1 kOhm 0.5 pF 5 ns: quick cases


@lru_cache(maxsize=1)
def _models() -> Models:
    return Models()


def _size(job):
    """One sizing in a worker: (design facts) or (None, the error, its evaluations)."""
    i, kind, polarity = job
    try:
        d = KINDS[kind](replace(SPECS[i], polarity=polarity), _models())
    except SpecError as e:
        return job, dict(error=str(e), evaluations=getattr(e, "evaluations", None))
    return job, dict(polarity=d.polarity, stages=d.stages, energy=d.energy, evaluations=d.evaluations)


@pytest.fixture(scope="module")
def sized():
    """Every case under each fixed polarity, both kinds, and the FEW cases under either: {job: facts}."""
    jobs = [(i, k, p) for i in range(len(SPECS)) for k in KINDS for p in FIXED] + \
        [(i, k, "either") for i in FEW for k in KINDS]
    with ProcessPoolExecutor(max_workers=min(nproc(), len(jobs))) as ex:
        return dict(ex.map(_size, jobs))


def test_every_case_sizes_to_its_polarity_within_the_evaluation_limits(sized):
    """Every case of the driver spec's under each fixed polarity: a design of that polarity, or a
    refusal naming the polarity where none exists; within the limits (a count), as "either"."""
    refused = set()
    for (i, kind, pol), r in sized.items():
        name = SPECS[i].cell_name()
        if "error" in r:
            refused.add((name, kind, pol))
            assert f"no {pol} " in r["error"], r
        else:
            assert pol == "either" or r["polarity"] == pol, (name, kind, pol, r)
            assert r["stages"] % 2 == (pol == "inverting") or pol == "either", r
        assert r["evaluations"] is not None and r["evaluations"] <= LIMITS[kind], (name, kind, pol, r)
    assert refused == NONE_OF
    for kind in KINDS:
        for pol in FIXED:
            counts = [r["evaluations"] for (i, k, p), r in sized.items() if (k, p) == (kind, pol)]
            print(f"{kind} {pol}: {min(counts):,}-{max(counts):,} model evaluations (limit {LIMITS[kind]:,})")


def test_either_is_the_least_energy_of_the_two(sized):
    """"either" picks the least energy of the two polarities: its design is (to the last digit) the
    cheaper fixed one's, and of that polarity."""
    for i in FEW:
        for kind in KINDS:
            e = sized[(i, kind, "either")]
            fixed = {p: sized[(i, kind, p)] for p in FIXED}
            best = min(FIXED, key=lambda p: fixed[p]["energy"])
            assert e["energy"] == pytest.approx(fixed[best]["energy"], rel=1e-12), (i, kind, e, fixed)
            assert e["polarity"] == best and e["energy"] <= min(f["energy"] for f in fixed.values())


def test_the_polarity_the_spec_has_none_of_is_refused_naming_it(sized):
    """100 MOhm, 1 pF, 1 ns: an inverting single-3.3 V driver exists, a non-inverting one does not."""
    i = next(i for i, s in enumerate(SPECS) if s.cell_name() == "tl_drv_r100meg_c1p_t1n_w30")
    assert sized[(i, "hv", "inverting")]["polarity"] == "inverting"
    assert sized[(i, "hv", "non-inverting")]["error"].startswith("no non-inverting single-3.3 V driver meets 1 ns")


def test_a_fixed_polarity_sizing_holds_at_its_count_and_fails_one_below(sized):
    """The evaluation limit binds the polarity-restricted traversal too: at its count it sizes, one
    below it raises EvaluationLimit."""
    i, pol = FEW[0], "non-inverting"
    n = sized[(i, "cv", pol)]["evaluations"]
    spec = replace(SPECS[i], polarity=pol)
    assert size_cv(spec, _models(), max_evaluations=n).evaluations == n
    with pytest.raises(EvaluationLimit, match=f"would exceed the limit of {n - 1:,} "):
        size_cv(spec, _models(), max_evaluations=n - 1)


# --- a swapped parity is caught ---------------------------------------------------------------

def test_a_swapped_back_end_parity_is_caught(monkeypatch):
    """The cross-domain sizer checks what it returns: with the back end's parity off by one (the
    damage, tests/damage/polarity.py), an inverting spec would get a non-inverting driver; it
    raises naming both."""
    spec = replace(SPECS[FEW[0]], polarity="inverting")
    damaged.back_parity_off_by_one(monkeypatch)
    with pytest.raises(PolarityChange, match="a non-inverting design .* fixed to inverting"):
        size_cv(spec, _models())


def test_a_swapped_chain_parity_is_caught(monkeypatch):
    """The single-3.3 V sizer likewise, with the polarities' parities swapped."""
    spec = replace(SPECS[FEW[1]], polarity="non-inverting")
    damaged.polarities_swapped(monkeypatch)
    with pytest.raises(PolarityChange, match="an? inverting design .* fixed to non-inverting"):
        size_hv(spec, _models())


# --- the lock ---------------------------------------------------------------------------------

def _stand_in(n_stages: int) -> Design:
    """A design of ``n_stages`` hv inverters: only its stage count matters here."""
    return Design(SPECS[0], "hv", back=[Opt("hv", 0.44, 1, 0.45)] * n_stages)


@pytest.mark.parametrize("locked,stages,want", [("either", 3, "inverting"), ("either", 2, "non-inverting"),
                                                ("inverting", 1, "inverting"), ("non-inverting", 4, "non-inverting")])
def test_the_lock_takes_or_keeps_the_polarity(locked, stages, want):
    assert lock_polarity(locked, _stand_in(stages), "here") == want


@pytest.mark.parametrize("locked,stages,got", [("inverting", 2, "non-inverting"), ("non-inverting", 3, "inverting")])
def test_the_lock_refuses_the_other_polarity_naming_both(locked, stages, got):
    with pytest.raises(PolarityChange, match=f"here: a {got} design \\({stages} stages\\) where the polarity is "
                                             f"fixed to {locked}"):
        lock_polarity(locked, _stand_in(stages), "here")


def _sims(d: Design) -> list[dict]:
    """Stand-in simulations at the six points: the model's output edges, no stages measured."""
    r, f = d.out_tau
    return [dict(corner=c, temp=t, tau_rise=float(r[i]), tau_fall=float(f[i]), energy_pj=d.energy, delay=1.0,
                 stages=[]) for i, (c, t) in enumerate(POINTS)]


class Reached(Exception):
    """The stand-in loop got past iteration 2's sizing and lock."""


def _run_loop(monkeypatch, tmp_path, second_polarity: str | None, iterations: int = 2, polarity: str = "either",
              progress=lambda s: None):
    """loop() on stand-ins (no layout, extraction or simulation), single-3.3 V, of spec polarity
    ``polarity``: the sizer returns an inverting design first; at iteration 2 (the local resize finds
    nothing) the design ``second_polarity`` asks for (None: the polarity it is given, inverting
    under "either").  Every sizing call's polarity is recorded; the run stops (Reached) when
    iteration ``iterations + 1`` would simulate."""
    spec = replace(SPECS[FEW[1]], polarity=polarity)
    designs = {p: size_hv(replace(spec, polarity=p), _models()) for p in FIXED}
    calls, simulated = [], []

    def fake_sizer(s, models, guard=None, polarity=None, **kw):
        calls.append(polarity)
        asked = second_polarity or (polarity if polarity != "either" else "inverting")
        return designs["inverting" if len(calls) == 1 else asked]

    def fake_simulation(d, name, s, pool, **kw):
        simulated.append(d.polarity)
        if len(simulated) > iterations:
            raise Reached
        return _sims(d), 1e-8

    monkeypatch.setattr(loop_mod, "size_hv", fake_sizer)
    monkeypatch.setattr(loop_mod, "resize_local", lambda d, models, g=0.0: None)
    monkeypatch.setattr(loop_mod.drvcell, "generate", lambda d, name: name)
    monkeypatch.setattr(loop_mod, "build", lambda name: SimpleNamespace(area=1.0, width=1.0))
    monkeypatch.setattr(loop_mod, "simulate_design", fake_simulation)
    monkeypatch.setattr(loop_mod, "judge", lambda d, s, sims, w: Check(output=["stand-in: out of the window"]))
    monkeypatch.setattr(loop_mod, "refit_all", lambda d, m, sims, src, dst, tag: loop_mod.seed_fits(src, dst))
    run = lambda: loop_mod.loop(spec, tmp_path / "loop", None, max_iter=iterations + 1, kind="hv",
                                progress=progress)
    return run, calls, simulated


def test_a_fixed_polarity_binds_every_sizing_of_the_loop(monkeypatch, tmp_path):
    """Twin of the next: a sizer that honours the polarity it is given -- the spec's (inverting)
    at every sizing; every iteration simulates."""
    run, calls, simulated = _run_loop(monkeypatch, tmp_path, None, polarity="inverting")
    with pytest.raises(Reached):
        run()
    assert calls and set(calls) == {"inverting"}, calls
    assert simulated == ["inverting"] * 3


def test_a_polarity_change_against_a_fixed_polarity_is_caught(monkeypatch, tmp_path):
    """The damage: a sizer that returns the other polarity at iteration 2 of an inverting spec --
    the loop stops with an error naming both, before drawing or simulating it."""
    run, calls, simulated = _run_loop(monkeypatch, tmp_path, "non-inverting", polarity="inverting")
    with pytest.raises(PolarityChange, match="iteration 2: a non-inverting design .* inverting"):
        run()
    assert calls[:2] == ["inverting", "inverting"] and simulated == ["inverting"]


def test_under_either_a_change_of_polarity_is_announced_and_recorded(monkeypatch, tmp_path, no_handover):
    """"either" leaves the polarity to the sizer at every iteration, but a change between two
    iterations is never silent: a progress line names it and loop.json records it; its twin (no
    change) announces and records nothing."""
    said = []
    run, calls, simulated = _run_loop(monkeypatch, tmp_path, "non-inverting", progress=said.append)
    with pytest.raises(Reached):
        run()
    assert set(calls) == {"either"} and simulated == ["inverting", "non-inverting", "non-inverting"]
    changed = [s for s in said if "polarity changed" in s]
    assert len(changed) == 1 and "iteration 2: polarity changed from inverting to non-inverting" in changed[0]
    _run_loop(monkeypatch, tmp_path / "record", "non-inverting")     # fresh stand-ins: two iterations, no more
    rec = loop_mod.loop(SPECS[FEW[1]], tmp_path / "loop2", None, max_iter=2, kind="hv", progress=lambda s: None)
    assert rec["polarity_changes"] == [dict(iteration=2, **{"from": "inverting", "to": "non-inverting"},
                                            stages_from=rec["polarity_changes"][0]["stages_from"],
                                            stages_to=rec["polarity_changes"][0]["stages_to"])]
    assert rec["polarity"] == "non-inverting"
    said.clear()
    run, calls, simulated = _run_loop(monkeypatch, tmp_path / "twin", None, progress=said.append)
    with pytest.raises(Reached):
        run()
    assert not [s for s in said if "polarity" in s] and simulated == ["inverting"] * 3


def test_the_loop_record_states_the_polarity(monkeypatch, tmp_path, no_handover):
    """loop.json: the design's polarity, the spec's, and the design record's (the hand-over of
    the cell stood in: nothing is drawn here)."""
    _run_loop(monkeypatch, tmp_path, None)                     # its stand-ins, but simulating to the end
    monkeypatch.setattr(loop_mod, "simulate_design", lambda d, name, s, pool, **kw: (_sims(d), 1e-8))
    rec = loop_mod.loop(SPECS[FEW[1]], tmp_path / "loop1", None, max_iter=1, kind="hv", progress=lambda s: None)
    assert (rec["polarity"], rec["spec"]["polarity"], rec["design"]["polarity"]) == ("inverting", "either", "inverting")


# --- names ------------------------------------------------------------------------------------

def test_polarity_is_in_the_name_and_the_uniqueness_check_sees_it(monkeypatch):
    """Two specs differing only in polarity never share a cell name ("either" keeps today's name);
    without the suffix (the damage) check_unique refuses them, naming both."""
    base = SPECS[0]
    trio = [replace(base, polarity=p) for p in ("either", *FIXED)]
    assert [s.cell_name() for s in trio] == ["tl_drv_r1k_c200f_t1n_w30", "tl_drv_r1k_c200f_t1n_w30_inv",
                                             "tl_drv_r1k_c200f_t1n_w30_buf"]
    assert trio[1].cell_name(single=True) == "tl_drv_hv_r1k_c200f_t1n_w30_inv"
    assert len(check_unique(trio)) == 6
    damaged.name_suffix_dropped(monkeypatch)
    with pytest.raises(SpecError, match="share the cell name tl_drv_r1k_c200f_t1n_w30: .*30 % and .*30 %, inverting"):
        check_unique(trio)


def test_an_unknown_polarity_is_refused():
    with pytest.raises(SpecError, match="polarity 'inverted' is none of inverting, non-inverting, either"):
        Spec(1e3, 1e-12, 2e-9, 0.3, "inverted")


# --- the cell's Liberty function --------------------------------------------------------------

def _liberty(d: Design, name: str) -> dict:
    """The driver cell of ``d`` and its Liberty text (synthetic table values: only the function and
    the timing sense are read), parsed."""
    from taperloop import drvcell
    from taperloop.cells import build
    from taperloop.spice.char import cell_domains, template_name
    from taperloop.views import liberty
    drvcell.generate(d, name)
    c = build(name)
    slews, loads = drvcell.lib_grid(d)
    pts = [dict(cin=1e-15, cell_rise=1e-10, cell_fall=1e-10,
                rise_transition=1e-10, fall_transition=1e-10, e_rise=1e-13, e_fall=1e-13)
           for _ in slews for _ in loads]
    tmpl = f"{template_name(cell_domains(c))}_{name}"
    text = liberty.header(f"{name}_tt_27C", "tt", 27, {tmpl: (slews, loads)}) + \
        liberty.logic_cell(c, pts, slews, loads, tmpl, corner="tt", temp=27,
                           leakage={(0,): dict(vdd=1e-12, vddh=1e-12), (1,): dict(vdd=1e-12, vddh=1e-12)}) + "}\n"
    liberty.parse(text)
    return dict(cell=c, text=text)


@pytest.mark.parametrize("polarity,function,sense", [("inverting", "!A", "negative_unate"),
                                                     ("non-inverting", "A", "positive_unate")])
def test_the_liberty_function_follows_the_polarity(polarity, function, sense):
    """One cross-domain design of each polarity: its cell says Y = !A (inverting) or Y = A."""
    spec = replace(SPECS[FEW[0]], polarity=polarity)
    d = size_cv(spec, _models())
    assert d.polarity == polarity
    lib = _liberty(d, spec.cell_name())
    assert lib["cell"].function == {"Y": "~A" if polarity == "inverting" else "A"}
    assert f'function : "{function}";' in lib["text"] and f"timing_sense : {sense};" in lib["text"]
