"""Well, implant and thick-oxide bands, the same in every cell so that all cells abut."""
from __future__ import annotations

from ..tech import T
from .geom import Builder


def draw_bands(b: Builder, width: float, psd: bool = True) -> None:
    b.box("NWell", 0, T.nw_lv[0], width, T.nw_lv[1])
    b.box("NWell", 0, T.nw_hv[0], width, T.nw_hv[1])
    b.box("ThickGateOx", 0, T.tgo[0], width, T.tgo[1])
    if psd:
        b.box("pSD", 0, T.psd_lv[0], width, T.psd_lv[1])
        b.box("pSD", 0, T.psd_hv[0], width, T.psd_hv[1])
    b.boundary(width, T.height)
