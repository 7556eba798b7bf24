"""Cells without logic: well/substrate tap, fillers, decoupling capacitors."""
from __future__ import annotations

from ..pcells import Builder, Stage, draw_bands, draw_rails, place_stages
from ..pcells.contacts import via1
from ..pcells.taps import tie_diffusion
from ..tech import DOMAINS, RULES as R, T
from .base import CellDef

TAP_SITES = 4
DECAP_SITES = 4


def _psd_band_with_hole(b: Builder, w: float, band: tuple, hole: tuple, top: float | None = None) -> None:
    """A pSD band edge to edge, open over an N+ tie (pieces keep pSD.a).  With ``top`` the
    opening stops there and a strip closes the band along its upper edge (a row edge, where
    the mirrored row's band must meet a whole band, never an offset opening)."""
    for x0, x1 in ((0.0, hole[0]), (hole[1], w)):
        if x1 - x0 >= R["pSD_a"] - 1e-9:
            b.box("pSD", x0, band[0], x1, band[1])
        elif x1 - x0 > 1e-9:
            raise ValueError(f"pSD piece {x0}..{x1} narrower than pSD.a")
    if top is not None:
        if band[1] - top < R["pSD_a"] - 1e-9:
            raise ValueError("pSD strip narrower than pSD.a")
        b.box("pSD", hole[0], top, hole[1], band[1])


def tap(layout) -> CellDef:
    """Ties for all three bodies: substrate (twice: next to VSS and between the NWells),
    1.2 V NWell to VDD, 3.3 V NWell to VDDH.  The pSD bands run edge to edge as in every
    cell, opened over the two N+ ties, so that no two cells' bands can meet only at a corner."""
    name = "tl_tap"
    w = TAP_SITES * T.site_w
    b = Builder(layout, name)
    draw_bands(b, w, psd=False)
    draw_rails(b, w)
    k = R["pSD_a"]                 # N+ ties keep this from the pSD openings' edges
    h = 0.08
    rail_lo, rail_hi = T.rail_w / 2, T.height - T.rail_w / 2
    # substrate tie next to VSS, straight into the rail
    # pSD top 1.08 keeps pSD.b to the 1.2 V pSD band; bottom 0.16 keeps pSD.b (0.32) to the
    # mirrored row's tap across the VSS edge, wherever that tap sits
    y = (0.34, 0.90)
    tie_diffusion(b, k, w - k, *y, p_plus=True, width=w)
    b.box("Metal1", k, -rail_lo + 0.01, w - k, y[1] - 0.02)
    # 1.2 V NWell tie (N+), strap up to VDD
    xl = (0.62, 0.92)
    x_vdd = tie_diffusion(b, *xl, *T.lvp, p_plus=False)
    b.box("Metal1", x_vdd - h, T.lvp[0] + 0.02, x_vdd + h, rail_hi + 0.01)
    _psd_band_with_hole(b, w, T.psd_lv, (xl[0] - k, xl[1] + k))
    # substrate tie between the NWells (hv NMOS window), strap down to VSS on the right
    yb = T.hvn                       # NW.f1 to both NWells; pSD.b to the 1.2 V pSD band
    x_vss = tie_diffusion(b, w - 0.31 - 0.40, w - 0.31, *yb, p_plus=True, width=w)
    b.box("Metal1", x_vss - h, -rail_lo + 0.01, x_vss + h, yb[1] - 0.02)
    # 3.3 V NWell tie (N+) to the VDDH Metal2 track; NW.e1 keeps it 0.62 inside the NWell,
    # also where a row (and so the 3.3 V NWell) ends at this cell
    e1 = R["NW_e1"]
    y1 = T.nw_hv[1] - e1
    xh = (1.00, 1.30)
    x_h = tie_diffusion(b, *xh, T.hvp[0], y1, p_plus=False)
    b.box("Metal1", x_h - h, T.hvp[0] + 0.02, x_h + h, y1 - 0.02)
    via1(b, x_h, (T.vddh_y0 + T.vddh_y1) / 2)
    _psd_band_with_hole(b, w, T.psd_hv, (xh[0] - k, xh[1] + k), top=y1 + k)
    return CellDef(name, "tap", None, (), (), {}, [], w, b.cell,
                   note="substrate, 1.2 V NWell and 3.3 V NWell ties")


def fill(layout, sites: int) -> CellDef:
    name = f"tl_fill_{sites}"
    w = sites * T.site_w
    b = Builder(layout, name)
    draw_bands(b, w)
    draw_rails(b, w)
    return CellDef(name, "fill", None, (), (), {}, [], w, b.cell)


def decap(layout, domain: str) -> CellDef:
    """An NMOS gate capacitor between the domain's supply (gate) and VSS (source and drain)."""
    name = f"tl_{domain}_decap_{DECAP_SITES}"
    w = DECAP_SITES * T.site_w
    lo, hi = T.window(domain, "n")
    l = round(w - 2 * T.edge_keep - 2 * (R["Cnt_c"] + R["Cnt_a"] + R["Cnt_f"]), 3)
    sup = DOMAINS[domain].supply
    s = Stage(domain, round(hi - lo, 3), None, nf=1, l=l, drains="rail", gate=sup)
    b = Builder(layout, name)
    draw_bands(b, w)
    draw_rails(b, w)
    (a,) = place_stages(b, [s], w)
    p = a["pad"]
    if domain == "lv":
        b.box("Metal1", p[0], p[1], p[2], T.height - T.rail_w / 2 + 0.01)
    else:
        xc = (p[0] + p[2]) / 2
        b.box("Metal1", p[0], p[1], p[2], T.vddh_y1)
        via1(b, xc, (T.vddh_y0 + T.vddh_y1) / 2)
    return CellDef(name, "decap", domain, (), (), {}, s.devices("0"), w, b.cell,
                   note=f"NMOS gate capacitor W={hi - lo:.2f} L={l:.2f}")
