"""The abutment array: every ordered pair of cells adjacent, in R0 and MX rows, DRC-clean;
and a row with too few taps fires the kit's latch-up rules."""
import itertools

import pytest
from damage import readers

from taperloop.build import gds_options, make_row
from taperloop.cells import CELL_NAMES, build, new_layout
from taperloop.signoff.abut import array_rows, build_array, chunk_with_taps, euler_sequence, pairs_in
from taperloop.signoff.drc import run_drc
from taperloop.tech import T


def test_every_pair_is_adjacent():
    need = set(itertools.product(CELL_NAMES, CELL_NAMES))
    for row in array_rows():
        assert need <= pairs_in(row)


def test_taps_at_the_stated_spacing():
    ly = new_layout()
    w = {n: build(n, ly).width for n in CELL_NAMES}
    for row in array_rows():
        assert row[0] == "tl_tap" and row[-1] == "tl_tap"
        run = 0.0
        for n in row:
            run = 0.0 if n == "tl_tap" else run + w[n]
            assert run <= T.tap_pitch_max + 1e-9


def test_pair_coverage_check_catches_a_lost_pair():
    seq = euler_sequence(CELL_NAMES)
    damaged = readers.without_field(seq, 10)               # one cell of the walk left out
    assert set(itertools.product(CELL_NAMES, CELL_NAMES)) - pairs_in(damaged)


@pytest.mark.kit
def test_array_drc_clean(work, pool):
    gds, top, rows = build_array(work / "abut" / "tl_abut.gds")
    r = run_drc(gds, top, work / "abut" / "drc")
    assert r.full and r.markers == 0, r.by_rule


@pytest.mark.kit
def test_latchup_caught_when_taps_too_far(work):
    names = ["tl_tap"] + ["tl_hv_inv_16"] * 9 + ["tl_lv_inv_4"] * 4 + ["tl_tap"]    # 70 um run
    ly, top, _ = make_row(names, "tl_lu_bad")
    (work / "lu").mkdir(parents=True, exist_ok=True)
    gds = work / "lu" / "tl_lu_bad.gds"
    top.write(str(gds), gds_options())
    r = run_drc(gds, "tl_lu_bad", work / "lu" / "drc")
    assert r.full and r.by_rule.get("LU.a", 0) > 0 and r.by_rule.get("LU.b", 0) > 0, r.by_rule


def test_a_pair_wider_than_the_tap_spacing_is_refused():
    ly = new_layout()
    w = {n: build(n, ly).width for n in ("tl_ls_up_iso", "tl_tap")}
    with pytest.raises(ValueError):
        chunk_with_taps(["tl_ls_up_iso", "tl_ls_up_iso"], w, 30.0)
