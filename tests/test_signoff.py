"""Every cell clean in the kit's DRC and matched by the kit's LVS, in its bench row; the library
sign-off is exactly one kit DRC and one kit LVS run per cell (counted; its wall-clock time is
reported by `make bench`, never asserted here)."""
from collections import Counter
from pathlib import Path

import pytest

from damage import runs as damaged
from taperloop.cells import CELL_NAMES

pytestmark = pytest.mark.kit

# a cell's sign-off: its run folder under <root>/<cell>/ and the kit script that runs there
RUNS = (("drc", "run_drc.py"), ("lvs", "run_lvs.py"))


@pytest.mark.parametrize("name", CELL_NAMES)
def test_drc_clean(signoff, name):
    d = signoff[name]["drc"]
    assert d.full, "the kit DRC did not finish both decks"
    assert d.markers == 0, d.by_rule


@pytest.mark.parametrize("name", CELL_NAMES)
def test_lvs_match(signoff, name):
    lv = signoff[name]["lvs"]
    assert lv.match, "\n".join(lv.problems)


def runs_per_cell(runs) -> Counter:
    """{(cell, run folder, script): how many runs} of kit runs given as (script, run folder
    <root>/<cell>/<drc|lvs>), as signoff.kit.runs_started lists them."""
    return Counter((Path(d).parent.name, Path(d).name, s) for s, d in runs)


def one_run_each(cells) -> Counter:
    """What the library sign-off is: one kit DRC and one kit LVS per cell, each in its folder."""
    return Counter({(c, folder, script): 1 for c in cells for folder, script in RUNS})


def test_library_signoff_is_one_drc_and_one_lvs_per_cell(signoff_run):
    results, runs = signoff_run
    assert sorted(results) == sorted(CELL_NAMES)
    assert len(runs) == len(RUNS) * len(CELL_NAMES), runs
    assert runs_per_cell(runs) == one_run_each(CELL_NAMES)


def _as_listed(cells) -> list[tuple[str, Path]]:
    """The runs of a library sign-off as signoff.kit.runs_started lists them."""
    return [(script, Path("build/signoff") / c / folder) for c in cells for folder, script in RUNS]


@pytest.mark.parametrize("damage", ["a DRC run twice", "an LVS run missing", "a DRC run in the LVS folder"])
def test_the_run_count_catches_one_run_too_many_or_too_few(damage):
    """Just inside: the runs exactly as a sign-off lists them pass.  Just past: one run more, one
    run fewer, or a DRC run in the LVS folder, each fails."""
    exact = _as_listed(CELL_NAMES)
    assert runs_per_cell(exact) == one_run_each(CELL_NAMES)
    bad = {"a DRC run twice": lambda: damaged.doubled(exact, 0),
           "an LVS run missing": lambda: damaged.dropped(exact, 1),
           "a DRC run in the LVS folder": lambda: damaged.refiled(exact, 0, "lvs")}[damage]()
    assert bad != exact
    assert runs_per_cell(bad) != one_run_each(CELL_NAMES)
