"""Deliberate test bugs in layouts: each function plants one fault into a COPY of a GDS (a
bench row, a driver, the routed block, a kit cell) that a check exists to catch.

Each reads a GDS, damages one thing and writes the copy to ``out``; the test then runs the check
on the copy.  A function that finds nothing to damage raises ValueError naming what it looked
for, so a fault that was never planted cannot pass for one that was caught
(tests/test_damage.py applies each to an already damaged or an empty copy and expects that).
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
    """Deliberate test bug: one ``layer`` space under its rule.  Adds one box that grows a
    ``layer`` shape of the cell under test towards the next ``layer`` shape on its right until
    only ``gap`` um is left between them.  The pair grown is the first (left to
    right, bottom to top) that today stands more than ``clear`` um apart and faces over at
    least ``clear`` um (the grown piece is no narrow part of its own), where the piece stays
    ``clear`` um from every other ``layer`` shape and each ``keep_off`` layer (name -> um) at
    its distance.  Only that last room check sees ``gap`` (a smaller gap, a longer piece), so a
    gap just under a rule and one exactly at it damage the same place wherever there is room
    (tests/test_damage.py checks that they do).  Raises ValueError when there is no such
    pair."""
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
    """Deliberate test bug: one ``layer`` wire narrower than its rule.  Adds one lone vertical
    ``layer`` box ``width`` x ``length`` um in the cell under test, at the lowest, then leftmost,
    50 nm-step place where it stays ``clear`` um from every ``layer`` shape and each
    ``keep_off`` layer (name -> um) at its distance: it touches nothing, only its width is at
    stake.  Raises ValueError when there is no such place."""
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
    """Deliberate test bug: the cell under test's leftmost gate left unconnected.  Deletes one
    Cont: of the contacts on GatPoly outside Activ right of the bench's first tl_tap, the
    leftmost (then lowest).  In a one-gate cell (an inverter) it is the only contact of the
    input node.  Returns 1; raises ValueError when there is no such contact."""
    ly, top = _load(gds)
    cont, act, poly = _li(ly, "Cont"), _li(ly, "Activ"), _li(ly, "GatPoly")
    on_poly = kdb.Region(top.shapes(cont)) & kdb.Region(top.shapes(poly))
    on_poly -= kdb.Region(top.shapes(act))
    x_min = um(BENCH_X0)
    found = [s for s in top.shapes(cont).each()
             if s.bbox().left >= x_min and not (kdb.Region(s.bbox()) & on_poly).is_empty()]
    if not found:
        raise ValueError(f"no contact on GatPoly outside Activ right of x = {BENCH_X0} um in {gds}")
    top.shapes(cont).erase(min(found, key=lambda s: (s.bbox().left, s.bbox().bottom)))
    _save(ly, out)
    return 1


def strip_thick_oxide(gds: Path, out: Path, x_span: tuple[float, float] | None = None) -> Path:
    """Deliberate test bug: 3.3 V devices drawn as thin-oxide (1.2 V) ones.  Deletes the
    ThickGateOx of the layout: all of it, or with ``x_span`` = (x0, x1) um (top-cell
    coordinates) only what lies between x0 and x1, over the layout's whole height; what is left
    of the layer is redrawn merged in the top cell.  Raises ValueError when there is no
    ThickGateOx there (e.g. on a copy already stripped)."""
    ly, top = _load(gds)
    li = _li(ly, "ThickGateOx")
    tgo = _region(top, li)
    cut = kdb.Region(top.bbox() if x_span is None else
                     kdb.Box(um(x_span[0]), top.bbox().bottom, um(x_span[1]), top.bbox().top))
    if (tgo & cut).is_empty():
        where = "" if x_span is None else f" between x = {x_span[0]} and {x_span[1]} um"
        raise ValueError(f"no ThickGateOx{where} in {gds}")
    ly.clear_layer(li)
    top.shapes(li).insert(tgo - cut)
    return _save(ly, out)


def hv_well_on_lv_rail(gds: Path, out: Path) -> Path:
    """Deliberate test bug: the 3.3 V NWell tied to the 1.2 V rail instead of VDDH.  For each
    N+ tie in the 3.3 V NWell, deletes the Via1s within 0.2 um of it (its link up to the VDDH
    track) and adds one Metal1 strap, 0.16 um wide, from 0.1 um above its bottom up to the top
    edge of the row (the VDD rail).  Raises ValueError when there is no such tie, or a tie has
    no Via1 to delete."""
    ly, top = _load(gds)
    via, m1 = _li(ly, "Via1"), _li(ly, "Metal1")
    act = kdb.Region(top.shapes(_li(ly, "Activ")))
    nw = kdb.Region(top.shapes(_li(ly, "NWell")))
    psd = kdb.Region(top.shapes(_li(ly, "pSD")))
    gate = kdb.Region(top.shapes(_li(ly, "GatPoly")))
    ties = (act & nw) - psd - gate.sized(um(0.5))
    ties = ties.select_interacting(kdb.Region(kdb.Box(0, um(T.nw_hv[0]), 10**9, um(T.height))))
    if ties.is_empty():
        raise ValueError(f"no 3.3 V NWell tie found in {gds}")
    for t in ties.each():
        b = t.bbox()
        vias = list(top.shapes(via).each_touching(b.enlarged(um(0.2), um(0.2))))
        if not vias:
            raise ValueError(f"no Via1 on the 3.3 V NWell tie at {b} (dbu) in {gds}")
        for s in vias:
            top.shapes(via).erase(s)
        xc = b.center().x
        top.shapes(m1).insert(kdb.Box(xc - um(0.08), b.bottom + um(0.1), xc + um(0.08),
                                      um(T.height)))
    return _save(ly, out)


def cut_link(gds: Path, out: Path, cell) -> Path:
    """Deliberate test bug: a multi-stage cell's inner net (e.g. a buffer's middle node) cut.
    Deletes the Metal1 in one slot, 0.2 um wide, across the middle of the cell's first
    inner-net strap (``cell.links[0]``; the cell sits right of the bench's first tl_tap), from
    0.05 um below the strap to 0.05 um above it; the rest of Metal1 is redrawn merged.
    Raises ValueError when the cell has no strap or there is no Metal1 in the slot."""
    if not cell.links:
        raise ValueError(f"{cell.name} has no inner-net strap")
    ly, top = _load(gds)
    m1 = _li(ly, "Metal1")
    x0, y0, x1, y1 = cell.links[0]
    dx = um(BENCH_X0)
    xm = (um(x0) + um(x1)) // 2 + dx
    cut = kdb.Region(kdb.Box(xm - um(0.1), um(y0) - um(0.05), xm + um(0.1), um(y1) + um(0.05)))
    metal = kdb.Region(top.shapes(m1))
    if (metal & cut).is_empty():
        raise ValueError(f"no Metal1 across {cell.name}'s inner-net strap in {gds}")
    top.shapes(m1).clear()
    top.shapes(m1).insert(metal - cut)
    return _save(ly, out)


def remove_gate_vias(gds: Path, out: Path, vias: list[tuple[float, float]]) -> int:
    """Deliberate test bug: a driver stage's gate strap cut from its gate fingers.  Deletes
    every Via1 centred on one of the given cell positions (x, y) of a driver in its bench (the
    cell sits right of a tl_tap).  Returns how many were deleted; raises ValueError when no
    position is asked for or a position asked for holds no Via1."""
    if not vias:
        raise ValueError("no gate Via1 asked for: nothing to remove")
    ly, top = _load(gds)
    li = _li(ly, "Via1")
    want = {(um(x + TAP_W), um(y)): (x, y) for x, y in vias}
    gone = [s for s in top.shapes(li).each() if (s.bbox().center().x, s.bbox().center().y) in want]
    missing = set(want) - {(s.bbox().center().x, s.bbox().center().y) for s in gone}
    if missing:
        raise ValueError(f"no Via1 at cell position(s) {sorted(want[m] for m in missing)} in {gds}")
    for s in gone:
        top.shapes(li).erase(s)
    _save(ly, out)
    return len(gone)


def remove_inner_taps(gds: Path, out: Path, taps: list[float]) -> int:
    """Deliberate test bug: a wide driver without its inner substrate and well ties.  Deletes
    every Activ shape lying wholly within the span of an inner tap (x of each, cell
    coordinates, its TAP_W width) of a driver in its bench (the cell sits right of a tl_tap).
    Returns how many Activ shapes were deleted; raises ValueError when no tap is asked for or a
    tap asked for holds no Activ."""
    if not taps:
        raise ValueError("no inner tap asked for: nothing to remove")
    ly, top = _load(gds)
    li = _li(ly, "Activ")
    n = 0
    for t in taps:
        x0 = um(t + TAP_W)
        span = kdb.Box(x0, um(-1), x0 + um(TAP_W), um(T.height + 1))
        ties = [s for s in top.shapes(li).each_touching(span)
                if span.contains(s.bbox().p1) and span.contains(s.bbox().p2)]
        if not ties:
            raise ValueError(f"no Activ within the inner tap at x = {t} um (cell) in {gds}")
        for s in ties:
            top.shapes(li).erase(s)
        n += len(ties)
    _save(ly, out)
    return n


def cut_driver_input(gds: Path, out: Path, top: str, master: str, pin: str = "A") -> int:
    """Deliberate test bug: a routed net that no longer reaches a master's input pin.  Deletes
    every top-level via instance of ``top`` (a cell named VIA*) that lands a Via1 on the
    Metal1 ``pin`` shapes of a ``master`` instance (the router's drop onto the driver's input).
    Returns how many were deleted; raises ValueError when ``master`` has no such pin or no via
    lands on it."""
    ly = kdb.Layout()
    ly.read(str(gds))
    tc = ly.cell(top)
    mc = ly.cell(master)
    if tc is None or mc is None:
        raise ValueError(f"no cell {top if tc is None else master} in {gds}")
    li = lambda name: ly.find_layer(*LAYERS[name])      # noqa: E731
    pins = kdb.Region(mc.begin_shapes_rec(li("Metal1.pin")))
    labels = kdb.Texts(mc.begin_shapes_rec(li("Metal1.text"))).with_text(pin, False)
    pins = pins.interacting(labels)
    if pins.is_empty():
        raise ValueError(f"{master} has no Metal1 pin {pin} in {gds}")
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


def swap_labels(gds: Path, out: Path, a: str, b: str) -> int:
    """Deliberate test bug: two pins' names exchanged.  Every text label ``a`` of the top cell
    (on any layer) is renamed ``b`` and every ``b`` renamed ``a``; the pin shapes stay where
    they are.  Returns how many labels were renamed; raises ValueError when ``a`` or ``b`` has
    no label."""
    ly, top = _load(gds)
    texts = [sh for li in ly.layer_indexes() for sh in top.shapes(li).each()
             if sh.is_text() and sh.text.string in (a, b)]
    for name in (a, b):
        if not any(sh.text.string == name for sh in texts):
            raise ValueError(f"no label {name} in {gds}")
    for sh in texts:
        sh.text = kdb.Text(b if sh.text.string == a else a, sh.text.trans)
    _save(ly, out)
    return len(texts)


def wire_at(gds: Path, out: Path, layer: str, box: kdb.DBox) -> Path:
    """Deliberate test bug: one lone ``layer`` box drawn where the layout has none.  Adds
    ``box`` (um, top-cell coordinates, rounded to the database unit, not to the kit's grid) on
    ``layer`` in the top cell.  Raises ValueError when the box touches a ``layer`` shape already
    there (it would not be lone)."""
    ly, top = _load(gds)
    li = _li(ly, layer)
    b = box.to_itype(ly.dbu)
    if not _region(top, li).interacting(kdb.Region(b)).is_empty():
        raise ValueError(f"{layer} already drawn at {box} in {gds}: no lone wire to add there")
    top.shapes(li).insert(b)
    return _save(ly, out)


def replace_cell(gds: Path, out: Path, victim: str, donor_gds: Path, donor: str) -> Path:
    """Deliberate test bug: a cell of ours that is a copy of another library's cell.  Empties
    cell ``victim`` of ``gds`` and fills it with cell ``donor`` of ``donor_gds`` (its whole
    tree, flattened into it); ``victim`` keeps its name and every instance of it.  Raises
    ValueError when either cell is missing."""
    ly = kdb.Layout()
    ly.read(str(gds))
    src = kdb.Layout()
    src.read(str(donor_gds))
    for lay, name, f in ((ly, victim, gds), (src, donor, donor_gds)):
        if lay.cell(name) is None:
            raise ValueError(f"no cell {name} in {f}")
    cell = ly.cell(victim)
    cell.clear()
    cell.copy_tree(src.cell(donor))
    cell.flatten(True)
    return _save(ly, out)


# the kit layers that make an rppd: its body is GatPoly under SalBlock, EXTBlock and pSD; the
# LVS decks recognise it by PolyRes (GDS layer, datatype)
RPPD_BODY = ((5, 0), (28, 0), (111, 0), (14, 0))
POLYRES = (128, 0)


def kit_cell_as_drawn(src_gds: Path, cell: str, out: Path) -> Path:
    """Not a fault maker: ``cell`` of ``src_gds`` (its whole tree) copied unchanged, for a test whose
    subject is the kit's own drawing of an rppd, which carries no PolyRes marker (so the LVS decks
    extract the resistor as a poly wire shorting its two ends).  Raises ValueError when the cell is
    missing, draws no rppd body (GatPoly & SalBlock & EXTBlock & pSD), or does carry PolyRes (then
    the test's premise no longer holds)."""
    src = kdb.Layout()
    src.read(str(src_gds))
    if src.cell(cell) is None:
        raise ValueError(f"no cell {cell} in {src_gds}")
    ly = kdb.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(cell)
    top.copy_tree(src.cell(cell))
    body = None
    for k in RPPD_BODY:
        r = kdb.Region(top.begin_shapes_rec(ly.layer(*k)))
        body = r if body is None else body & r
    if body.is_empty():
        raise ValueError(f"no rppd body (GatPoly & SalBlock & EXTBlock & pSD) in {cell} of {src_gds}")
    if not kdb.Region(top.begin_shapes_rec(ly.layer(*POLYRES))).is_empty():
        raise ValueError(f"{cell} of {src_gds} carries a PolyRes marker: not the unmarked rppd the test is about")
    return _save(ly, out)
