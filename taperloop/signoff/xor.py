"""XOR of Activ, GatPoly and Metal1 of our cells against every cell of the kit's
sg13g2_stdcell.gds: no cell of ours may equal a kit cell (nor carry a kit cell's name)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..tech import LAYERS, kit_root

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


def kit_gds() -> Path:
    return kit_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def _signature(layout: kdb.Layout, cell: kdb.Cell) -> dict:
    """Per layer: the cell's merged flat region moved so its layers' joint bbox starts at 0,0."""
    regs = {}
    bbox = kdb.Box()
    for name in XOR_LAYERS:
        li = layout.find_layer(*LAYERS[name])
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        r.merge()
        regs[name] = r
        bbox += r.bbox()
    if bbox.empty():
        return {}
    d = kdb.Vector(-bbox.left, -bbox.bottom)
    return {n: r.moved(d) for n, r in regs.items()}


def load_cells(path: Path) -> tuple[kdb.Layout, dict]:
    ly = kdb.Layout()
    ly.read(str(path))
    return ly, {c.name: c for c in ly.each_cell()}


def equal_cells(ours: Path, theirs: Path | None = None) -> list[tuple[str, str, str]]:
    """(our cell, kit cell, why) for each of our cells equal to, or named as, a kit cell."""
    ly_a, cells_a = load_cells(ours)
    ly_b, cells_b = load_cells(theirs or kit_gds())
    if abs(ly_a.dbu - ly_b.dbu) > 1e-12:
        raise ValueError("database units differ")
    sig_b = {n: _signature(ly_b, c) for n, c in cells_b.items()}
    hits = []
    for na, ca in cells_a.items():
        if na in cells_b:
            hits.append((na, na, "kit cell name"))
        sa = _signature(ly_a, ca)
        if not sa:
            continue
        for nb, sb in sig_b.items():
            if not sb or any(sa[l].bbox() != sb[l].bbox() for l in XOR_LAYERS):
                continue
            if all((sa[l] ^ sb[l]).is_empty() for l in XOR_LAYERS):
                hits.append((na, nb, "Activ, GatPoly and Metal1 XOR empty"))
    return hits
