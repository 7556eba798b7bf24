"""Power rails of the row template: VSS and VDD on Metal1 at the row edges, VDDH on Metal2."""
from __future__ import annotations

from ..tech import T
from .geom import Builder


def draw_rails(b: Builder, width: float) -> None:
    h = T.rail_w / 2
    b.pin("Metal1", "VSS", 0, -h, width, h)
    b.pin("Metal1", "VDD", 0, T.height - h, width, T.height + h)
    b.pin("Metal2", "VDDH", 0, T.vddh_y0, width, T.vddh_y1)
