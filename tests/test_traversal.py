"""The sizer's traversal computed in bulk gives what it gives pair by pair, to the last bit: a
stage driving every next option at once (stage_eval_outer) against stage_eval of the pairs, all
points at once against one point at a time, and the least energy per key without lexsort."""
import numpy as np
import pytest

from taperloop.models.inverter import _gather, tau_terms
from taperloop.size import Models, OptTable, least_per_key, stage_eval, stage_eval_outer

RNG = np.random.default_rng(20261217)


@pytest.fixture(scope="module")
def tables():
    m = Models()
    return {d: OptTable(m, d) for d in ("lv", "hv")}


def lexsort_pick(key, e):
    order = np.lexsort((e, key))
    return order[np.r_[True, key[order][1:] != key[order][:-1]]] if len(order) else order


@pytest.mark.parametrize("n, keys", [(0, 1), (1, 1), (50, 3), (5000, 40), (5000, 4000)])
def test_least_per_key_picks_what_lexsort_picks(n, keys):
    key = RNG.integers(0, keys, n)
    e = RNG.integers(0, 4, n).astype(float)         # many ties: the first index must win
    assert np.array_equal(least_per_key(key, e), lexsort_pick(key, e))
    assert np.array_equal(least_per_key(key[::-1], e[::-1]), lexsort_pick(key[::-1], e[::-1]))


def test_least_per_key_keeps_the_least_not_the_greatest():
    key = np.array([7, 7, 3, 3])
    for e in ([1.0, 2.0, 5.0, 4.0], [2.0, 1.0, 4.0, 5.0]):          # both orders
        got = least_per_key(key, np.array(e))
        assert list(got) == [int(np.argmin(e[2:])) + 2, int(np.argmin(e[:2]))]


def test_least_per_key_with_nan_falls_back_to_lexsort():
    key = np.array([1, 1, 2, 2, 2])
    e = np.array([np.nan, 3.0, 2.0, np.nan, 1.0])
    assert np.array_equal(least_per_key(key, e), lexsort_pick(key, e))


def states(tab, n):
    o = RNG.choice(np.nonzero(tab.ok)[0], n)
    P = len(tab.models)
    tr = 10 ** RNG.uniform(-3.5, 1.5, (n, P))          # ns, across the fitted decades and past them
    tf = 10 ** RNG.uniform(-3.5, 1.5, (n, P))
    return o, tr, tf


@pytest.mark.parametrize("domain", ["lv", "hv"])
def test_a_stage_driving_every_option_at_once_equals_the_pairs(tables, domain):
    tab = tables[domain]
    o, tr, tf = states(tab, 37)
    nxt = RNG.choice(len(tab.opts), 53, replace=False)
    so, no = np.repeat(np.arange(len(o)), len(nxt)), np.tile(nxt, len(o))
    n0 = tab.evals.parts["inverter"]
    got = stage_eval_outer(tab, o, tr, tf, nxt)
    n1 = tab.evals.parts["inverter"]
    want = stage_eval(tab, o[so], tr[so], tf[so], tab.cin[:, no].T)
    for g, w in zip(got, want):
        assert g.shape == w.shape and np.array_equal(g, w), (g.shape, w.shape)
    assert not want[3].all() and want[3].any()          # the case holds valid and invalid pairs
    assert n1 - n0 == tab.evals.parts["inverter"] - n1 == len(so)      # each counts every pair


@pytest.mark.parametrize("domain", ["lv", "hv"])
def test_all_points_at_once_equal_each_point_on_its_own(tables, domain):
    tab = tables[domain]
    o, tr, _ = states(tab, 200)
    c_l = RNG.uniform(0.5, 500.0, tr.shape)
    x = tab.x[o]
    for edge in ("rise", "fall"):
        got = tab.taus(edge, o, tr, c_l, x)
        for p, m in enumerate(tab.models):
            pp = _gather(tab.arr[p][edge], o, m.decade(tr[:, p]))
            assert np.array_equal(got[:, p], tau_terms(pp, tr[:, p], c_l[:, p] / x), equal_nan=True), (edge, p)
