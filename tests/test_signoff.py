"""Every cell clean in the kit's DRC and matched by the kit's LVS, in its bench row."""
import pytest

from taperloop.cells import CELL_NAMES

pytestmark = pytest.mark.kit


@pytest.mark.parametrize("name", CELL_NAMES)
def test_drc_clean(signoff, name):
    d = signoff[name]["drc"]
    assert d.full, "the kit DRC did not finish both decks"
    assert d.markers == 0, d.by_rule


@pytest.mark.parametrize("name", CELL_NAMES)
def test_lvs_match(signoff, name):
    lv = signoff[name]["lvs"]
    assert lv.match, "\n".join(lv.problems)


def test_library_signoff_time(signoff):
    import os
    total = sum(r["drc"].seconds + r["lvs"].seconds for r in signoff.values())
    jobs = os.cpu_count() or 2
    # the figure: whole library under 5 minutes on 8 cores (a lower bound from summed times)
    assert total / jobs < 300, f"{total:.0f} s of checks over {jobs} cores"
