"""Every cell clean in the kit's DRC and matched by the kit's LVS, in its bench row; the library
sign-off is exactly one kit DRC run, of the sheet that holds every cell's bench (signoff.sheet),
and one kit LVS run per cell (counted; its wall-clock time is reported by `make bench`, never
asserted here)."""
from collections import Counter
from pathlib import Path

import pytest

from damage import runs as damaged
from taperloop.cells import CELL_NAMES

pytestmark = pytest.mark.kit

# the library sign-off's runs: the sheet's DRC under <root>/sheet/drc, each cell's LVS under <root>/<cell>/lvs
SHEET_RUN = ("sheet", "drc", "run_drc.py")
CELL_RUN = ("lvs", "run_lvs.py")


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
    """{(folder, run folder, script): how many runs} of kit runs given as (script, run folder
    <root>/<folder>/<drc|lvs>), as signoff.kit.runs_started lists them."""
    return Counter((Path(d).parent.name, Path(d).name, s) for s, d in runs)


def one_run_each(cells) -> Counter:
    """What the library sign-off is: one DRC of the sheet, one kit LVS per cell, each in its folder."""
    return Counter({SHEET_RUN: 1} | {(c, *CELL_RUN): 1 for c in cells})


def test_library_signoff_is_one_drc_sheet_and_one_lvs_per_cell(signoff_run):
    results, runs = signoff_run
    assert sorted(results) == sorted(CELL_NAMES)
    assert len(runs) == 1 + len(CELL_NAMES), runs
    assert runs_per_cell(runs) == one_run_each(CELL_NAMES)


def _as_listed(cells) -> list[tuple[str, Path]]:
    """The runs of a library sign-off as signoff.kit.runs_started lists them."""
    return [(SHEET_RUN[2], Path("build/signoff") / SHEET_RUN[0] / SHEET_RUN[1])] + \
        [(CELL_RUN[1], Path("build/signoff") / c / CELL_RUN[0]) for c in cells]


@pytest.mark.parametrize("damage", ["the DRC run twice", "an LVS run missing", "an LVS run in a DRC folder"])
def test_the_run_count_catches_one_run_too_many_or_too_few(damage):
    """Just inside: the runs exactly as a sign-off lists them pass.  Just past: one run more, one
    run fewer, or a cell's LVS run in a DRC folder, each fails."""
    exact = _as_listed(CELL_NAMES)
    assert runs_per_cell(exact) == one_run_each(CELL_NAMES)
    bad = {"the DRC run twice": lambda: damaged.doubled(exact, 0),
           "an LVS run missing": lambda: damaged.dropped(exact, 1),
           "an LVS run in a DRC folder": lambda: damaged.refiled(exact, 1, "drc")}[damage]()
    assert bad != exact
    assert runs_per_cell(bad) != one_run_each(CELL_NAMES)
