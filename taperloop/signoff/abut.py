"""The abutment array: every cell beside every other cell and itself, in normal and mirrored
rows, with tl_tap cells no further apart than the template's stated tap spacing."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..cells import CELL_NAMES, build, new_layout
from ..tech import T, um


def euler_sequence(names: list[str]) -> list[str]:
    """A walk that visits every ordered pair (a, b), a == b included, as neighbours
    (Hierholzer on the complete digraph with loops)."""
    out_edges = {a: [b for b in reversed(names)] for a in names}
    stack, walk = [names[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def chunk_with_taps(seq: list[str], widths: dict, pitch: float) -> list[str]:
    """Insert taps so that no run of cells between two taps is wider than ``pitch``.  A run
    ends on a cell that also starts the next run, so no neighbour pair is lost."""
    for a, b in zip(seq, seq[1:]):
        if widths[a] + widths[b] > pitch:
            raise ValueError(f"{a} + {b} ({widths[a] + widths[b]:.2f} um) do not fit between two taps "
                             f"{pitch} um apart")
    row = ["tl_tap"]
    run_w = 0.0
    i = 0
    while i < len(seq):
        w = widths[seq[i]]
        if run_w + w > pitch and run_w > 0:
            row.append("tl_tap")
            row.append(seq[i - 1])          # repeat the last cell: its pair with seq[i] survives
            run_w = widths[seq[i - 1]]
            continue
        row.append(seq[i])
        run_w += w
        i += 1
    row.append("tl_tap")
    return row


def pairs_in(row: list[str]) -> set[tuple[str, str]]:
    return set(zip(row, row[1:]))


def array_rows(names: list[str] | None = None, pitch: float | None = None) -> list[list[str]]:
    names = list(names or CELL_NAMES)
    pitch = T.tap_pitch_max if pitch is None else pitch
    ly = new_layout()
    widths = {n: build(n, ly).width for n in names}
    seq = euler_sequence(names)
    r0 = chunk_with_taps(seq, widths, pitch)
    r1 = chunk_with_taps(seq[::-1], widths, pitch)
    return [r0, r1, r0]


def build_array(path: Path, names: list[str] | None = None, pitch: float | None = None,
                top_name: str = "tl_abut") -> tuple[Path, str, list[list[str]]]:
    """Three rows: R0, MX (meets the first at VDD), R0 (meets the second at VSS)."""
    rows = array_rows(names, pitch)
    ly = new_layout()
    defs = {}
    top = ly.create_cell(top_name)
    h = um(T.height)
    for r, row in enumerate(rows):
        mirrored = r % 2 == 1
        y = (r + 1) * h if mirrored else r * h
        x = 0
        for n in row:
            if n not in defs:
                defs[n] = build(n, ly)
            c = defs[n]
            rot = kdb.Trans.M0 if mirrored else kdb.Trans.R0
            top.insert(kdb.CellInstArray(c.cell.cell_index(), kdb.Trans(rot, kdb.Vector(x, y))))
            x += um(c.width)
    # checked flat: the kit's maximal deck (KLayout 0.30.8, deep mode) crashes with signal 11
    # on this hierarchy; the flat copy holds the same shapes
    top.flatten(True)
    from ..build import write_gds
    write_gds(top, path)
    return path, top_name, rows
