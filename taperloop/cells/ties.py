"""Tie-high and tie-low cells: one device diode-connected, the other drives Y to a rail."""
from __future__ import annotations

from ..pcells import Builder, Stage, draw_bands, draw_rails, place_stages
from ..pcells.mos import stages_width
from .base import CellDef

TIE_W = {"lv": (0.70, 0.70), "hv": (0.60, 0.70)}   # two contacts: M1.d on the output column


def tie(layout, domain: str, level: str) -> CellDef:
    """level 'hi': NMOS diode holds the gate low, PMOS pulls Y high; 'lo' the mirror."""
    wn, wp = TIE_W[domain]
    drains = "n2gate" if level == "hi" else "p2gate"
    s = Stage(domain, wn, wp, nf=1, drains=drains, gate="n1", out="Y")
    name = f"tl_{domain}_tie{level}"
    b = Builder(layout, name)
    width = stages_width([s])
    draw_bands(b, width)
    draw_rails(b, width)
    (a,) = place_stages(b, [s], width)
    b.pin("Metal1", "Y", *a["out"])
    fn = {"Y": "1'b1" if level == "hi" else "1'b0"}
    return CellDef(name, "tie", domain, (), ("Y",), fn, s.devices("0"), width, b.cell)
