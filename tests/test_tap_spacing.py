"""The row template's tap spacing (docs/template.md: at most ``T.tap_pitch_max`` = 36.5 um of cells
between two tl_tap) at its limit and just past it, and the kit's latch-up rules LU.a / LU.b (a
diffusion at most 20.0 um from a tie, read from the kit's rule values) just inside and just past
theirs.

Each row is ``tl_tap | run | tl_tap``; a run of n sites is a tl_hv_inv_16 centred on the run's
middle (where a diffusion lies farthest from both taps' ties), the rest filled out to both taps with
library cells (``run_cells``).  Our check of the stated spacing is ``signoff.block.runs_past_pitch``
(on the rows' placements, as the routed block's DEF gives them); the kit's is its DRC, all rows on
one sheet (``signoff.sheet``: one kit DRC run, markers counted per row)."""
from __future__ import annotations

import klayout.db as kdb
import pytest
from damage import readers

from taperloop.build import make_row, write_gds
from taperloop.pcells.taps import TAP_W
from taperloop.signoff import sheet as sh
from taperloop.signoff.block import runs_past_pitch
from taperloop.tech import LAYERS, T, kit_rules, um

MIDDLE = "tl_hv_inv_16"
FILL = ("tl_hv_inv_16", "tl_hv_inv_4", "tl_lv_inv_4", "tl_fill_1")     # widest first (16, 5, 3, 1 sites)


# --- the rows -------------------------------------------------------------------------------
def sites(name: str) -> int:
    from taperloop.cells import build
    n = build(name).width / T.site_w
    assert abs(n - round(n)) < 1e-9, name
    return round(n)


def fill(n: int) -> list[str]:
    """n sites of library cells, widest first."""
    out = []
    for c in FILL:
        while n >= sites(c):
            out.append(c)
            n -= sites(c)
    return out


def run_cells(n: int) -> list[str]:
    """A run of n sites: MIDDLE centred (to a site), filled out to both ends."""
    left = (n - sites(MIDDLE)) // 2
    return fill(left) + [MIDDLE] + fill(n - sites(MIDDLE) - left)[::-1]


def row(n: int):
    """``tl_tap | run_cells(n) | tl_tap``, flat: (layout, top cell, [(CellDef, x dbu)])."""
    return make_row(["tl_tap"] + run_cells(n) + ["tl_tap"], f"tl_taps_{n}")


def placements(placed, y: float = 0.0) -> list[tuple]:
    """A row's cells as the DEF reader gives a block's: (instance, master, x um, y um, orientation)."""
    return [(f"i{k}", c.name, x / 1000, y, "N") for k, (c, x) in enumerate(placed)]


def widths(placed) -> dict:
    return {c.name: c.width for c, _ in placed}


def stated_sites() -> int:
    """The longest run of whole sites the stated spacing allows."""
    return int(T.tap_pitch_max / T.site_w + 1e-9)


# --- the geometry: how far a diffusion lies from a tie --------------------------------------
def tie_reaches(ly: kdb.Layout, top: kdb.Cell) -> dict[str, float]:
    """{body: the greatest distance (um, to 5 nm) from any part of a device diffusion in it to the
    nearest tie of that body}, bodies in the order KLayout lists the NWells, then the substrate:
    P+ in an NWell to an N+ tie in the same NWell (LU.a), N+ in the substrate to a P+ substrate
    tie (LU.b); a tie is a diffusion without a gate.  A tie reaches its box grown by the distance,
    an NWell tie inside its own NWell (the kit grows it there step by step, so it never jumps to
    another NWell)."""
    reg = lambda n: kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS[n]))).merged()     # noqa: E731
    act, psd, nw, gat = reg("Activ"), reg("pSD"), reg("NWell"), reg("GatPoly")
    pdev, ntie = (act & psd & nw).interacting(gat), ((act - psd) & nw).not_interacting(gat)
    cases = {f"NWell y {w.bbox().bottom / 1000:g}..{w.bbox().top / 1000:g}": (pdev & w, ntie & w, w)
             for w in (kdb.Region(p) for p in nw.each())}
    outside = kdb.Region(top.bbox().enlarged(um(200), um(200)))
    cases["substrate"] = (((act - psd) - nw).interacting(gat), ((act & psd) - nw).not_interacting(gat), outside)
    return {body: reach(*c) / 1000 for body, c in cases.items() if not c[0].is_empty()}


def farthest_from_a_tie(ly: kdb.Layout, top: kdb.Cell) -> float:
    """The greatest of ``tie_reaches``: how far the farthest device diffusion lies from a tie."""
    return max(tie_reaches(ly, top).values())


def reach(dev: kdb.Region, ties: kdb.Region, body: kdb.Region) -> int:
    """The least distance (dbu, 5 nm steps) the ties, grown inside ``body``, must reach to cover
    every part of ``dev``."""
    if ties.is_empty():
        raise ValueError(f"diffusion at {dev.bbox()} with no tie in its body")
    covers = lambda d: (dev - (ties.sized(d) & body)).is_empty()     # noqa: E731
    lo, hi = 0, um(100)
    if not covers(hi):
        raise ValueError(f"diffusion at {dev.bbox()} more than 100 um from a tie")
    while hi - lo > 5:
        mid = (lo + hi) // 10 * 5
        lo, hi = (lo, mid) if covers(mid) else (mid, hi)
    return hi


def kit_limit() -> float:
    r = kit_rules()
    assert r["LU_a"] == r["LU_b"], (r["LU_a"], r["LU_b"])
    return r["LU_a"]


def kit_boundary() -> int:
    """Sites of the longest run (from the stated limit on) whose every diffusion lies within the
    kit's latch-up distance of a tie; the run one site longer does not."""
    n = stated_sites()
    assert farthest_from_a_tie(*row(n)[:2]) <= kit_limit()
    while farthest_from_a_tie(*row(n + 1)[:2]) <= kit_limit():
        n += 1
        assert n < 2 * stated_sites(), "no run breaks the latch-up distance"
    return n


# --- our check of the stated spacing ---------------------------------------------------------
def test_the_stated_spacing_holds_at_its_limit_and_fails_one_site_past():
    """76 sites (36.48 um) pass; 77 sites (36.96 um) fail, the run named by its row and ends."""
    n = stated_sites()
    assert n * T.site_w <= T.tap_pitch_max < (n + 1) * T.site_w
    _, _, at = row(n)
    _, _, past = row(n + 1)
    assert runs_past_pitch(placements(at), widths(at)) == []
    bad = runs_past_pitch(placements(past), widths(past))
    ends = f"x {TAP_W:g}..{TAP_W + (n + 1) * T.site_w:g} um"
    assert len(bad) == 1 and bad[0].startswith(f"row y=0 um, {ends}"), bad
    assert f"{(n + 1) * T.site_w:.3f} um between taps" in bad[0], bad


@pytest.mark.parametrize("order", ["long row first", "long row last"])
def test_the_check_names_the_long_run_among_rows_in_either_order(order):
    """Two rows, one at the limit and one a site past it, in both orders: the long one alone is
    named, by its own row."""
    n = stated_sites()
    rows = [(n, row(n)[2]), (n + 1, row(n + 1)[2])]
    if order == "long row first":
        rows.reverse()
    comps = [p for i, (_, placed) in enumerate(rows) for p in placements(placed, y=i * T.height)]
    w = {k: v for _, placed in rows for k, v in widths(placed).items()}
    (long_y,) = [i * T.height for i, (k, _) in enumerate(rows) if k == n + 1]
    bad = runs_past_pitch(comps, w)
    assert len(bad) == 1 and bad[0].startswith(f"row y={long_y:g} um"), bad


def test_the_check_fails_on_a_cell_it_has_no_width_for():
    _, _, placed = row(stated_sites())
    w = readers.without_field(widths(placed), MIDDLE)
    with pytest.raises(ValueError, match=MIDDLE):
        runs_past_pitch(placements(placed), w)


# --- the geometry ------------------------------------------------------------------------------
def test_the_farthest_diffusion_moves_half_a_site_per_site():
    """The runs keep a diffusion at their middle, the point farthest from both taps' ties: one
    site more puts it half a site farther from each."""
    n = stated_sites()
    d = [farthest_from_a_tie(*row(k)[:2]) for k in range(n, n + 5)]
    assert all(b - a == pytest.approx(T.site_w / 2, abs=0.0051) for a, b in zip(d, d[1:])), d


@pytest.mark.parametrize("mirror", [False, True])
def test_the_farthest_is_the_greatest_of_the_bodies_in_either_order(mirror):
    """The middle tl_hv_inv_16's P+ lies farther from a tie than any 1.2 V NWell or substrate
    diffusion; the row mirrored lists the 3.3 V NWell first instead of after the 1.2 V one."""
    n = stated_sites()
    ly, top, _ = make_row(["tl_tap"] + run_cells(n) + ["tl_tap"], "tl_taps_m", mirror)
    r = tie_reaches(ly, top)
    lo, hi = (T.height - T.nw_hv[1], T.height - T.nw_hv[0]) if mirror else T.nw_hv
    assert len(r) == 3 and len(set(r.values())) == 3, r
    assert list(r).index(f"NWell y {lo:g}..{hi:g}") == (0 if mirror else 1), r
    assert farthest_from_a_tie(ly, top) == r[f"NWell y {lo:g}..{hi:g}"] == max(r.values()) > min(r.values()), r


def test_a_diffusion_without_a_tie_is_refused():
    ly, top, _ = make_row(run_cells(20), "tl_no_taps")
    with pytest.raises(ValueError, match="no tie"):
        farthest_from_a_tie(ly, top)


# --- the kit's DRC: one sheet ------------------------------------------------------------------
@pytest.fixture(scope="module")
def sheet(work):
    """The rows on one kit DRC sheet: at the stated limit, a site past it, the longest run the kit's
    latch-up distance allows and a site past that.  {sites: (the row's DrcResult, farthest
    diffusion from a tie, um)}."""
    d = work / "tap_spacing"
    n, k = stated_sites(), kit_boundary()
    parts, far = [], {}
    for s in sorted({n, n + 1, k, k + 1}):
        ly, top, _ = row(s)
        far[s] = farthest_from_a_tie(ly, top)
        parts.append(sh.Part(top.name, write_gds(top, d / f"{top.name}.gds"), top.name))
    r = sh.run_sheet(parts, d / "drc")
    assert r.sheet.full, f"the kit DRC run did not finish both decks: {r.sheet}"
    return {s: (r.parts[f"tl_taps_{s}"], far[s]) for s in far}


@pytest.mark.kit
def test_the_kit_finds_nothing_at_the_stated_spacing_nor_a_site_past_it(sheet):
    """36.48 um (19.05 um to a tie) and 36.96 um (19.29 um): 0 markers."""
    n = stated_sites()
    for s in (n, n + 1):
        part, far = sheet[s]
        assert far <= kit_limit() and part.clean, (s, far, part.by_rule)


@pytest.mark.kit
def test_the_kit_latch_up_rule_fires_just_past_its_distance_and_not_just_inside(sheet):
    """Measured (kit DRC, one sheet): 79 sites = 37.92 um of cells between the taps, the farthest
    diffusion (the middle tl_hv_inv_16's P+ in the 3.3 V NWell) 19.77 um from a tie: 0 markers;
    80 sites = 38.40 um, 20.01 um: LU.a 1, nothing else.  (LU.b, N+ in the substrate, fires at
    neither: the kit flags an N+ diffusion only when the whole of it lies beyond its distance.)"""
    k = kit_boundary()
    (inside, d_in), (past, d_past) = sheet[k], sheet[k + 1]
    assert d_in <= kit_limit() < d_past, (d_in, d_past)
    assert inside.clean, (k, d_in, inside.by_rule)
    assert past.full and set(past.by_rule) == {"LU.a"} and past.by_rule["LU.a"] >= 1, (k + 1, d_past, past.by_rule)
