"""Damaged copies of layouts (bench rows, drivers, the routed block), made to prove that each
check catches what it is for.

Each function reads a GDS, damages one thing and writes the copy to ``out``; the test then runs
the check on the copy.  A function that finds nothing to damage raises ValueError, so a fault
that was never planted cannot pass for one that was caught.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from taperloop.build import gds_options
from taperloop.pcells.taps import TAP_W
from taperloop.tech import LAYERS, T, um

BENCH_X0 = T.site_w * 4          # the cell under test sits right of the bench's first tl_tap


def _load(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def _li(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*LAYERS[name])


def _save(ly: kdb.Layout, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), gds_options())
    return out


def _region(top: kdb.Cell, li: int) -> kdb.Region:
    return kdb.Region(top.begin_shapes_rec(li)).merged()


def _slabs(poly: kdb.Polygon) -> list[kdb.Box]:
    """The (Manhattan) polygon cut at each vertex height into boxes, bottom to top, left to
    right: each spans the polygon's full width in its band, so its left and right edges are
    edges of the polygon."""
    ys = sorted({pt.y for pt in poly.each_point_hull()})
    bbox = poly.bbox()
    out = []
    for y0, y1 in zip(ys, ys[1:]):
        band = kdb.Region(poly) & kdb.Region(kdb.Box(bbox.left, y0, bbox.right, y1))
        out += sorted((p.bbox() for p in band.merged().each()), key=lambda b: b.left)
    return out


def _covered(box: kdb.Box, region: kdb.Region) -> bool:
    return (kdb.Region(box) - region).is_empty()


def _facing(region: kdb.Region, poly: kdb.Polygon, a: kdb.Box) -> tuple[kdb.Polygon, kdb.Box] | None:
    """The nearest shape of ``region`` right of slab ``a`` of ``poly``, with the box between them
    (y: the span where a right edge of ``poly`` looks at a left edge of it, with nothing between)."""
    right = (region - kdb.Region(poly)) & kdb.Region(kdb.Box(a.right, a.bottom, 10**9, a.top))
    if right.is_empty():
        return None
    hit = min(right.each(), key=lambda p: p.bbox().left)
    xn = hit.bbox().left
    y0, y1 = hit.bbox().bottom, hit.bbox().top
    between = kdb.Box(a.right, y0, xn, y1)
    if (not _covered(kdb.Box(a.right - 1, y0, a.right, y1), kdb.Region(poly))
            or not _covered(kdb.Box(xn, y0, xn + 1, y1), region)
            or not (region & kdb.Region(between)).is_empty()):
        return None
    owner = next(p for p in region.each() if p.bbox().contains(hit.bbox().p1) and
                 not (kdb.Region(p) & kdb.Region(hit)).is_empty())
    return owner, between


def _clear_of(piece: kdb.Box, others: kdb.Region, clear: float) -> bool:
    """True when no shape of ``others`` comes closer than ``clear`` um to ``piece``."""
    return (others & kdb.Region(piece.enlarged(um(clear), um(clear)))).is_empty()


def _keep_off(top: kdb.Cell, keep_off: dict[str, float] | None) -> list[tuple[kdb.Region, float]]:
    """(drawing, distance) of each ``keep_off`` layer (name -> um)."""
    ly = top.layout()
    return [(_region(top, _li(ly, name)), d) for name, d in (keep_off or {}).items()]


def _clear_of_all(piece: kdb.Box, keep: list[tuple[kdb.Region, float]]) -> bool:
    return all(_clear_of(piece, r, d) for r, d in keep)


def spacing_cut(gds: Path, out: Path, layer: str, gap: float, clear: float,
                keep_off: dict[str, float] | None = None) -> Path:
    """Grow a ``layer`` shape of the cell under test towards the next ``layer`` shape on its
    right until only ``gap`` um is left between them.  The pair grown is the first (left to
    right, bottom to top) that today stands more than ``clear`` um apart and faces over at
    least ``clear`` um (the grown piece is no narrow part of its own), where the piece stays
    ``clear`` um from every other ``layer`` shape and each ``keep_off`` layer (name -> um) at
    its distance.  Only that last room check sees ``gap`` (a smaller gap, a longer piece), so a
    gap just under a rule and one exactly at it damage the same place wherever there is room
    (tests/test_damage.py checks that they do)."""
    if not 0 < gap <= clear:
        raise ValueError(f"gap {gap} um must be above 0 and at most clear ({clear} um)")
    ly, top = _load(gds)
    li = _li(ly, layer)
    region = _region(top, li)
    keep = _keep_off(top, keep_off)
    rail_free = kdb.Box(um(BENCH_X0), um(T.rail_w), 10**9, um(T.height - T.rail_w))
    polys = [p for p in region.each() if rail_free.contains(p.bbox().p1) and rail_free.contains(p.bbox().p2)]
    for poly in sorted(polys, key=lambda p: (p.bbox().left, p.bbox().bottom)):
        for a in _slabs(poly):
            found = _facing(region, poly, a)
            if found is None or found[1].width() <= um(clear) or found[1].height() < um(clear):
                continue
            near, between = found
            piece = kdb.Box(between.left, between.bottom, between.right - um(gap), between.top)
            others = region - kdb.Region(poly) - kdb.Region(near)
            if _clear_of(piece, others, clear) and _clear_of_all(piece, keep):
                top.shapes(li).insert(piece)
                return _save(ly, out)
    raise ValueError(f"no pair of {layer} shapes {clear} um apart to bring together in {gds}")


def thin_wire(gds: Path, out: Path, layer: str, width: float, length: float, clear: float,
              keep_off: dict[str, float] | None = None) -> Path:
    """Add a lone vertical ``layer`` wire ``width`` x ``length`` um in the cell under test, at
    the lowest, then leftmost, 50 nm-step place where it stays ``clear`` um from every ``layer``
    shape and each ``keep_off`` layer (name -> um) at its distance: it touches nothing, only
    its width is at stake."""
    ly, top = _load(gds)
    li = _li(ly, layer)
    others = _region(top, li)
    keep = _keep_off(top, keep_off)
    bbox = top.bbox()
    w, h, step = um(width), um(length), um(0.05)
    for y in range(um(T.rail_w), bbox.top - h, step):
        for x in range(um(BENCH_X0), bbox.right - um(BENCH_X0) - w, step):
            wire = kdb.Box(x, y, x + w, y + h)
            if _clear_of(wire, others, clear) and _clear_of_all(wire, keep):
                top.shapes(li).insert(wire)
                return _save(ly, out)
    raise ValueError(f"no room for a lone {layer} wire in {gds}")


def remove_gate_contact(gds: Path, out: Path) -> int:
    """Delete the contacts on GatPoly (outside Activ) of the cell under test: the only
    contact of its input node.  Returns how many were removed."""
    ly, top = _load(gds)
    cont, act, poly = _li(ly, "Cont"), _li(ly, "Activ"), _li(ly, "GatPoly")
    on_poly = kdb.Region(top.shapes(cont)) & kdb.Region(top.shapes(poly))
    on_poly -= kdb.Region(top.shapes(act))
    x_min = um(BENCH_X0)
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
    dx = um(BENCH_X0)
    xm = (um(x0) + um(x1)) // 2 + dx
    cut = kdb.Region(kdb.Box(xm - um(0.1), um(y0) - um(0.05), xm + um(0.1), um(y1) + um(0.05)))
    r = kdb.Region(top.shapes(m1)) - cut
    top.shapes(m1).clear()
    top.shapes(m1).insert(r)
    return _save(ly, out)


def remove_gate_vias(gds: Path, out: Path, vias: list[tuple[float, float]]) -> int:
    """Erase the Via1s at the given cell positions (x, y) of a driver in its bench (the cell
    sits right of a tl_tap).  Every position asked for must hold a Via1; returns how many
    were removed."""
    if not vias:
        raise ValueError("no gate Via1 asked for: nothing to remove")
    ly, top = _load(gds)
    li = _li(ly, "Via1")
    want = {(um(x + TAP_W), um(y)) for x, y in vias}
    gone = [s for s in top.shapes(li).each() if (s.bbox().center().x, s.bbox().center().y) in want]
    for s in gone:
        top.shapes(li).erase(s)
    _save(ly, out)
    return len(gone)


def remove_inner_taps(gds: Path, out: Path, taps: list[float]) -> int:
    """Erase the tie diffusions of a driver's inner taps (x of each, in the cell) in its bench.
    Returns how many Activ shapes were removed."""
    if not taps:
        raise ValueError("no inner tap asked for: nothing to remove")
    ly, top = _load(gds)
    li = _li(ly, "Activ")
    n = 0
    for t in taps:
        x0 = um(t + TAP_W)
        span = kdb.Box(x0, um(-1), x0 + um(TAP_W), um(T.height + 1))
        for s in list(top.shapes(li).each_touching(span)):
            if span.contains(s.bbox().p1) and span.contains(s.bbox().p2):
                top.shapes(li).erase(s)
                n += 1
    _save(ly, out)
    return n


def cut_driver_input(gds: Path, out: Path, top: str, master: str, pin: str = "A") -> int:
    """Damaged copy of a routed GDS: every top-level via instance of ``top`` that lands a Via1
    on the ``pin`` shapes of each ``master`` instance is deleted (the router's drop onto the
    driver's input).  Returns how many were removed; the net then reaches the pin no more."""
    ly = kdb.Layout()
    ly.read(str(gds))
    tc = ly.cell(top)
    mc = ly.cell(master)
    li = lambda name: ly.find_layer(*LAYERS[name])      # noqa: E731
    pins = kdb.Region(mc.begin_shapes_rec(li("Metal1.pin")))
    labels = kdb.Texts(mc.begin_shapes_rec(li("Metal1.text"))).with_text(pin, False)
    pins = pins.interacting(labels)
    if pins.is_empty():
        raise ValueError(f"{master} has no Metal1 pin {pin}")
    target = kdb.Region()
    for inst in tc.each_inst():
        if inst.cell_index == mc.cell_index():
            target += pins.transformed(inst.cplx_trans.to_trans() if inst.is_complex() else inst.trans)
    via1 = li("Via1")
    victims = []
    for inst in tc.each_inst():
        sub = ly.cell(inst.cell_index)
        if not sub.name.startswith("VIA") or sub.shapes(via1).is_empty():
            continue
        cuts = kdb.Region(sub.shapes(via1)).transformed(inst.trans)
        if not (cuts & target).is_empty():
            victims.append(inst)
    for inst in victims:
        inst.delete()
    if not victims:
        raise ValueError(f"no Via1 on {master}/{pin} in {gds}")
    _save(ly, out)
    return len(victims)
