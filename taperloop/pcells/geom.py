"""A thin drawing layer over klayout.db: boxes in micrometres on the kit's named layers."""
from __future__ import annotations

import klayout.db as kdb

from ..tech import LAYERS, um


class Builder:
    """Draws into one cell of a layout; all coordinates in um."""

    def __init__(self, layout: kdb.Layout, name: str):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name: str) -> int:
        ln, dt = LAYERS[name]
        return self.layout.layer(ln, dt)

    def box(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
        b = kdb.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        if b.width() <= 0 or b.height() <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {x0},{y0},{x1},{y1}")
        self.cell.shapes(self.layer(layer)).insert(b)
        return b

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        self.cell.shapes(self.layer(layer)).insert(kdb.Text(text, kdb.Trans(um(x), um(y))))

    def pin(self, metal: str, net: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """A pin: drawn metal, the .pin shape and a .text label at its centre."""
        self.box(metal, x0, y0, x1, y1)
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        self.label(f"{metal}.text", net, (x0 + x1) / 2, (y0 + y1) / 2)

    def boundary(self, width: float, height: float) -> None:
        self.box("prBoundary", 0, 0, width, height)
