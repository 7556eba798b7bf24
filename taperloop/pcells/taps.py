"""Tie (tap) diffusions: P+ to the substrate, N+ to an NWell, each with a contact column."""
from __future__ import annotations

from ..tech import RULES as R
from .contacts import cont_column
from .geom import Builder


def tie_diffusion(b: Builder, x0: float, x1: float, y0: float, y1: float, p_plus: bool,
                   width: float = 0.0) -> float:
    """A tie diffusion with one contact column in its middle; returns the column's x.
    P+ ties get pSD (pSD.c) reaching the cell's side edges, so that taps abut taps."""
    b.box("Activ", x0, y0, x1, y1)
    if p_plus:
        e = R["pSD_c"]
        b.box("pSD", 0, y0 - e, width, y1 + e)
    x = round((x0 + x1) / 2, 3)
    cont_column(b, x, y0, y1)
    return x
