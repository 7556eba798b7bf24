"""The suite's structure, held by count (never by time): what the suite that ran just before
(``make test``'s first pytest run, on one worker per core) made of heavy runs, read from the ledger
every run writes (taperloop.slots): ngspice decks, extractions and kit DRC / LVS runs.

- No heavy job runs twice in one session, but the reruns a test makes on purpose (its deck names
  the test on its title line, or its run folder is the test's own): a duplicated job -- a fixture
  that runs in two workers, a cell signed off twice -- shows as a repeated key.
- On a clean run (``make test`` from empty caches, as CI runs it) the counts are the stated ones;
  a run on warm caches makes fewer (the cache serves the rest) and is held to no more than them.

The numbers were measured on a clean clone (README, "CI").  A change that adds or removes heavy
work changes them: measure again and state the new ones here, with the reason in the commit.
"""
from __future__ import annotations

import json
import re
from collections import Counter

import pytest

from taperloop import slots

# a clean run's heavy runs, by kind: (all runs, distinct jobs); measured on a clean clone (make bench-ci,
# 2026-12-17) of the commit that put the library's, the test drivers' and the planted rule cases' kit DRC
# each on one sheet (kit runs 154 -> 119) after parallel fingers were folded for simulation (the loop of
# tl_drv_r100k_c500f_t1n_w30 converges in 9 iterations instead of 8: +12 decks, +1 extraction;
# tests/test_fold.py: +2 decks); the reruns are the tests' own (six decks, one extraction).  Kit runs
# 119 -> 106: the 15 converged loops' cells on one DRC sheet (drivers_report.run_loops) instead of one
# DRC run each, and test_drivers' sheet with one damaged driver bench (+1).  Restated on a clean clone
# (.ci/run, 8 cores, 2026-12-18) of the commit that made checks refuse what they cannot read: ngspice
# 1841 -> 2188 (225 of them the settled DC leakage decks of the library's and the drivers' Liberty;
# the rest the two single-3.3 V loops beside the cross-domain ones, the generated drivers' arc and
# slow-corner Verilog checks, the shifters' rise/fall balance and the measure tests' two decks),
# extraction 125 -> 131 (the single-3.3 V loops' cells), kit 106 -> 111 (the single-3.3 V loops' LVS,
# the tap-spacing sheet, the LVS of an hv stage stripped of ThickGateOx); this count was not broken
# down run by run.  One clean run counted 112 kit runs: two threads wrote the same bench at once, and
# the untouched case's LVS, hashed on a half-written file, missed the kit cache (the fixture now writes
# each bench before its pool: tests/test_lvs_damage.py thin_oxide); make bench-ci's two runs, 8 cores
# and pinned to 2, counted 111
STATED = {"ngspice": (2188, 2182), "extraction": (131, 130), "kit": (111, 111)}


def session() -> dict:
    assert slots.SESSION.exists(), "no ledger: run the suite with `make test` (it starts one)"
    return json.loads(slots.SESSION.read_text())


def intentional(kind: str, key: str) -> bool:
    """A rerun a test makes on purpose: a deck whose title line names the test (* tests/test_x.py),
    an extraction or kit run in a folder of a test's own (under a pytest tmp folder)."""
    if kind == "ngspice":
        return bool(re.search(r"\* tests/test_\w+\.py\b", key))
    return "/pytest-" in key or "_cache_test" in key


def repeated(kind: str, keys: list[str]) -> dict[str, int]:
    """Keys run more than once that no test reran on purpose."""
    return {k: n for k, n in Counter(keys).items() if n > 1 and not intentional(kind, k)}


@pytest.mark.parametrize("kind", slots.KINDS)
def test_no_heavy_job_runs_twice(kind):
    keys = slots.ledger(kind)
    assert keys, f"the ledger holds no {kind} run: did the suite run (make test)?"
    rep = repeated(kind, keys)
    assert not rep, f"{kind} jobs run more than once in one session: {dict(list(rep.items())[:5])}"


@pytest.mark.parametrize("kind", slots.KINDS)
def test_counts_are_the_stated_ones(kind):
    keys = slots.ledger(kind)
    got = (len(keys), len(set(keys)))
    want = STATED[kind]
    print(f"{kind}: {got[0]} runs, {got[1]} distinct (clean run: {session()['clean']}); stated {want}")
    assert want is not None, f"no stated count for {kind}: measured {got} on this run"
    if session()["clean"]:
        assert got == want, f"{kind}: {got} (runs, distinct) on a clean run; stated {want}"
    else:
        assert got[1] <= want[1], f"{kind}: {got[1]} distinct jobs on warm caches, more than a clean run's {want[1]}"


# --- the check itself, on made-up ledgers ------------------------------------------------------
def test_a_duplicated_job_is_caught_and_a_test_s_own_rerun_is_not():
    deck = "0123abcd * characterisation of tl_lv_inv_1 (A->Y) tt 27C"
    own = "4567cdef * tests/test_char.py::test_cached_reruns_run_nothing"
    assert repeated("ngspice", [deck, own, own]) == {}
    assert repeated("ngspice", [deck, own, deck]) == {deck: 2}
    ext = "kpex tl_lv_inv_1_x /build/pex/tl_lv_inv_1_x/abc"
    assert repeated("extraction", [ext, ext]) == {ext: 2}
    assert repeated("extraction", ["kpex t /tmp/pytest-of-root/pytest-3/x/run"] * 2) == {}
    kit = "run_lvs.py /build/test/signoff/tl_lv_inv_1/lvs"
    assert repeated("kit", [kit, kit.replace("lvs", "drc")]) == {}
    assert repeated("kit", [kit, kit]) == {kit: 2}
