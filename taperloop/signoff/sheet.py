"""One kit DRC run for many layouts: a sheet.

A kit DRC run of a small cell spends most of its time starting KLayout and working through the
rule decks, whatever the layout holds (measured: 24 s for an inverter's bench, main deck 9.4 s,
maximal deck 7.1 s, the rest start-up).  A sheet holds many parts -- each a layout's top cell,
flattened -- stacked ``GAP_UM`` apart, and is checked in one run; each marker belongs to the part
whose outline, grown by half the gap, holds it.

- ``GAP_UM``: the kit's rules that reach farthest are LU.a / LU.b (a device at most 20 um from a
  tie: NOTES-rules); parts three times that apart cannot meet or satisfy a rule for each other
  (density, the one rule over whole windows, is not run: ``--no_density``).
- A part is the same geometry as its own layout: flattened, moved, nothing else.
- A marker on no part (between parts, or in a cell other than the sheet's top) counts against
  every part (``<rule> (on no part)`` in each part's rules; ``SheetResult.unplaced``): no part
  is clean while the sheet has one.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .drc import DrcResult, each_marker, incomplete, run_drc

GAP_UM = 60.0
TOP = "tl_sheet"


@dataclass(frozen=True)
class Part:
    label: str          # the part's name in the results (a cell, a planted case)
    gds: Path
    top: str            # the layout's top cell


@dataclass
class SheetResult:
    sheet: DrcResult                                   # the run, all markers
    parts: dict[str, DrcResult] = field(default_factory=dict)
    unplaced: dict[str, int] = field(default_factory=dict)   # rule -> markers on no part



def write_sheet(parts: list[Part], path: Path, top: str = TOP) -> dict[str, kdb.DBox]:
    """The sheet's GDS at ``path``; {label: the part's outline on the sheet (um)}."""
    from ..build import gds_options
    labels = [p.label for p in parts]
    if len(set(labels)) != len(labels):
        raise ValueError(f"two parts of one sheet share a label: {sorted(labels)}")
    ly = kdb.Layout()
    ly.dbu = 0.001
    sheet = ly.create_cell(top)
    boxes, y = {}, 0.0
    for p in parts:
        src = kdb.Layout()
        src.read(str(p.gds))
        if abs(src.dbu - ly.dbu) > 1e-12:
            raise ValueError(f"{p.gds}: database unit {src.dbu}, the sheet's is {ly.dbu}")
        cell = src.cell(p.top)
        if cell is None:
            raise ValueError(f"{p.gds} has no cell {p.top}")
        holder = ly.create_cell(f"{top}_part")
        holder.copy_tree(cell)
        holder.flatten(True)
        b = holder.dbbox()
        if b.empty():
            raise ValueError(f"{p.gds}: {p.top} is empty")
        shift = kdb.DVector(-b.left, y - b.bottom)
        sheet.insert(kdb.DCellInstArray(holder.cell_index(), kdb.DTrans(shift)))
        boxes[p.label] = b.moved(shift)
        y += b.height() + GAP_UM
    sheet.flatten(True)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path), gds_options())
    return boxes


def marker_box(v) -> kdb.DBox | None:
    """The extent of one marker value (um); None for a value without geometry."""
    for test, get in (("is_box", lambda: v.box()), ("is_polygon", lambda: v.polygon().bbox()),
                      ("is_edge_pair", lambda: v.edge_pair().bbox()), ("is_edge", lambda: v.edge().bbox()),
                      ("is_path", lambda: v.path().bbox()), ("is_text", lambda: v.text().bbox())):
        if getattr(v, test)():
            return get()
    return None


def owner(box: kdb.DBox | None, boxes: dict[str, kdb.DBox]) -> str | None:
    """The part whose outline grown by half the gap holds ``box`` (None: no part)."""
    if box is None:
        return None
    for label, b in boxes.items():
        if b.enlarged(GAP_UM / 2, GAP_UM / 2).contains(box.p1) and \
                b.enlarged(GAP_UM / 2, GAP_UM / 2).contains(box.p2):
            return label
    return None


def attribute(run_dir: Path, boxes: dict[str, kdb.DBox], top: str = TOP) -> tuple[dict[str, Counter], Counter]:
    """Markers of the run's merged report by part: ({label: Counter(rule)}, Counter(rule) of
    markers on no part)."""
    by_part = {label: Counter() for label in boxes}
    unplaced: Counter = Counter()
    for rule, cell, values in each_marker(run_dir):
        places = {owner(marker_box(v), boxes) for v in values} if cell == top else {None}
        if len(places) != 1 or None in places:
            unplaced[rule] += 1
        else:
            by_part[places.pop()][rule] += 1
    return by_part, unplaced


def run_sheet(parts: list[Part], run_dir: Path, top: str = TOP) -> SheetResult:
    """Kit DRC of every part in one run: the sheet written beside ``run_dir``, then checked."""
    gds = run_dir.parent / f"{run_dir.name}_{top}.gds"
    return check_sheet(gds, parts, write_sheet(parts, gds, top), run_dir, top)


def check_sheet(gds: Path, parts: list[Part], boxes: dict[str, kdb.DBox], run_dir: Path,
                top: str = TOP) -> SheetResult:
    """Kit DRC of the sheet ``gds`` (``signoff.drc.run_drc``), its markers counted to ``parts``
    by their outlines ``boxes`` (write_sheet's)."""
    sheet = run_drc(gds, top, run_dir)
    if not sheet.full:              # no report of both decks: no part has a count, none is clean
        return SheetResult(sheet, {p.label: incomplete(p.top, f"its sheet's DRC: {sheet.missing}", sheet.seconds,
                                                       sheet.exit_code) for p in parts})
    by_part, unplaced = attribute(run_dir, boxes, top)
    out = SheetResult(sheet, unplaced=dict(sorted(unplaced.items())))
    for p in parts:
        c = by_part[p.label] + Counter({f"{r} (on no part)": n for r, n in unplaced.items()})
        out.parts[p.label] = DrcResult(p.top, sum(c.values()), dict(sorted(c.items())), sheet.seconds,
                                       sheet.exit_code, sheet.reports, sheet.full)
    return out
