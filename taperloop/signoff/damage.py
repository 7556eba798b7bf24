"""Damaged copies of checked benches, made to prove that each check catches what it is for.

Each function reads a flat bench GDS, damages one thing and writes a copy; the checks are
then run on the copy and must fail.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..tech import LAYERS, T, um


def _load(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def _li(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*LAYERS[name])


def _save(ly: kdb.Layout, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def spacing_cut(gds: Path, out: Path, layer: str, gap: float = 0.10) -> Path:
    """Grow a shape of the cell under test towards its right-hand neighbour on the same
    layer until only ``gap`` um is left (below M1.b / Gat.b, both 0.18)."""
    ly, top = _load(gds)
    li = _li(ly, layer)
    x_min = um(T.site_w * 4)              # past the left tl_tap
    rails = um(T.rail_w)
    boxes = [s.bbox() for s in kdb.Region(top.shapes(li)).merged().each()]
    boxes = [b for b in boxes if b.left >= x_min and b.height() < um(T.height) - rails]
    for a in sorted(boxes, key=lambda b: (b.left, b.bottom)):
        right = [b for b in boxes if b.left >= a.right and b.bottom < a.top and b.top > a.bottom]
        if not right:
            continue
        n = min(right, key=lambda b: b.left)
        y0, y1 = max(a.bottom, n.bottom), min(a.top, n.top)
        top.shapes(li).insert(kdb.Box(a.right - 1, y0, n.left - um(gap), y1))
        return _save(ly, out)
    raise ValueError(f"no pair of {layer} shapes to bring together in {gds}")


def remove_gate_contact(gds: Path, out: Path) -> int:
    """Delete the contacts on GatPoly (outside Activ) of the cell under test: the only
    contact of its input node.  Returns how many were removed."""
    ly, top = _load(gds)
    cont, act, poly = _li(ly, "Cont"), _li(ly, "Activ"), _li(ly, "GatPoly")
    on_poly = kdb.Region(top.shapes(cont)) & kdb.Region(top.shapes(poly))
    on_poly -= kdb.Region(top.shapes(act))
    x_min = um(T.site_w * 4)
    victims = [s for s in top.shapes(cont).each()
               if s.bbox().left >= x_min and not (kdb.Region(s.bbox()) & on_poly).is_empty()]
    if not victims:
        raise ValueError("no gate contact found")
    victims = victims[:1]
    for s in victims:
        top.shapes(cont).erase(s)
    _save(ly, out)
    return len(victims)


def strip_thick_oxide(gds: Path, out: Path) -> Path:
    """Remove ThickGateOx everywhere: the 3.3 V devices are drawn as thin-oxide ones."""
    ly, top = _load(gds)
    top.shapes(_li(ly, "ThickGateOx")).clear()
    return _save(ly, out)


def hv_well_on_lv_rail(gds: Path, out: Path) -> Path:
    """Tie the 3.3 V NWell to the 1.2 V rail instead of VDDH: drop the taps' Via1 from the
    3.3 V NWell tie to the VDDH track and strap the tie up to the VDD rail instead."""
    ly, top = _load(gds)
    via, m1 = _li(ly, "Via1"), _li(ly, "Metal1")
    act = kdb.Region(top.shapes(_li(ly, "Activ")))
    nw = kdb.Region(top.shapes(_li(ly, "NWell")))
    psd = kdb.Region(top.shapes(_li(ly, "pSD")))
    gate = kdb.Region(top.shapes(_li(ly, "GatPoly")))
    ties = (act & nw) - psd - gate.sized(um(0.5))
    ties = ties.select_interacting(kdb.Region(kdb.Box(0, um(T.nw_hv[0]), 10**9, um(T.height))))
    if ties.is_empty():
        raise ValueError("no 3.3 V NWell tie found")
    for t in ties.each():
        b = t.bbox()
        for s in list(top.shapes(via).each_touching(b.enlarged(um(0.2), um(0.2)))):
            top.shapes(via).erase(s)
        xc = b.center().x
        top.shapes(m1).insert(kdb.Box(xc - um(0.08), b.bottom + um(0.1), xc + um(0.08),
                                      um(T.height)))
    return _save(ly, out)


def cut_link(gds: Path, out: Path, cell) -> Path:
    """Cut the Metal1 strap of a multi-stage cell's inner net (e.g. a buffer's middle node),
    in its bench (the cell sits right of the first tl_tap)."""
    if not cell.links:
        raise ValueError(f"{cell.name} has no inner-net strap")
    ly, top = _load(gds)
    m1 = _li(ly, "Metal1")
    x0, y0, x1, y1 = cell.links[0]
    dx = um(T.site_w * 4)                 # tl_tap width
    xm = (um(x0) + um(x1)) // 2 + dx
    cut = kdb.Region(kdb.Box(xm - um(0.1), um(y0) - um(0.05), xm + um(0.1), um(y1) + um(0.05)))
    r = kdb.Region(top.shapes(m1)) - cut
    top.shapes(m1).clear()
    top.shapes(m1).insert(r)
    return _save(ly, out)
