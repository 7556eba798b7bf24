"""Rectilinear wires on Metal1 / Metal2 between points, with Via1 where a wire changes layer."""
from __future__ import annotations

from .contacts import via1
from .geom import Builder

M2_W = 0.29      # as wide as a Via1 landing: no notches where a wire meets its via


def path(b: Builder, layer: str, pts: list[tuple[float, float]], w: float) -> None:
    """Boxes of width w along a rectilinear polyline (each segment extended by w/2 at its ends)."""
    h = w / 2
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
            raise ValueError(f"segment {(x0, y0)}-{(x1, y1)} is not rectilinear")
        b.box(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def m2_link(b: Builder, pts: list[tuple[float, float]]) -> None:
    """Via1 at both ends, Metal2 along the points between."""
    via1(b, *pts[0])
    via1(b, *pts[-1])
    path(b, "Metal2", pts, M2_W)
