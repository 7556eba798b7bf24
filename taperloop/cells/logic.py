"""Inverters and buffers, lv (1.2 V) and hv (3.3 V): chains of MOS stages."""
from __future__ import annotations

from ..pcells import Builder, Stage, draw_bands, draw_rails, place_stages
from ..pcells.mos import stages_width
from .base import CellDef

# drive -> (wn per finger, wp per finger, fingers); W in um
INV_SIZES = {
    "lv": {1: (0.30, 0.45, 1), 2: (0.55, 0.80, 1), 4: (0.80, 1.20, 1)},
    "hv": {1: (0.30, 0.60, 1), 2: (0.60, 1.23, 1), 4: (0.60, 1.23, 2), 8: (0.60, 1.23, 4),
           16: (0.60, 1.23, 8)},
}
BUF_SIZES = {("lv", 2): (1, 2), ("hv", 4): (1, 4)}   # (first stage drive, second stage drive)


def _stage(domain: str, drive: int, gate: str, out: str) -> Stage:
    wn, wp, nf = INV_SIZES[domain][drive]
    return Stage(domain, wn, wp, nf=nf, gate=gate, out=out)


def _chain(layout, name: str, domain: str, stages: list[Stage], family: str, function: dict) -> CellDef:
    b = Builder(layout, name)
    width = stages_width(stages)
    draw_bands(b, width)
    draw_rails(b, width)
    anchors = place_stages(b, stages, width)
    # inner nets: the previous stage's output column meets the next stage's gate pad
    links = []
    for prev, nxt in zip(anchors, anchors[1:]):
        o, p = prev["out"], nxt["pad"]
        links.append((o[0], p[1], p[2], p[3]))
        b.box("Metal1", *links[-1])
    b.pin("Metal1", "A", *anchors[0]["pad"])
    b.pin("Metal1", "Y", *anchors[-1]["out"])
    devs = []
    for i, s in enumerate(stages):
        devs += s.devices(str(i))
    return CellDef(name, family, domain, ("A",), ("Y",), function, devs, width, b.cell, links=links)


def inverter(layout, domain: str, drive: int) -> CellDef:
    name = f"tl_{domain}_inv_{drive}"
    return _chain(layout, name, domain, [_stage(domain, drive, "A", "Y")], "inv", {"Y": "~A"})


def buffer(layout, domain: str, drive: int) -> CellDef:
    first, second = BUF_SIZES[(domain, drive)]
    name = f"tl_{domain}_buf_{drive}"
    stages = [_stage(domain, first, "A", "n1"), _stage(domain, second, "n1", "Y")]
    return _chain(layout, name, domain, stages, "buf", {"Y": "A"})
