"""Deliberate test bugs in a copy of a LEF text, for the pin check of tests/test_lef.py: one
pin's RECT moved, one of its edges moved, or the pin deleted; a MACRO a line short (its SIZE, or
the END of a PIN or of the MACRO); and a twin that redraws a RECT as two without changing its
shape.  Each raises ValueError, naming what it looked for, when the macro, the pin, the RECT or
the line is not there."""
from __future__ import annotations

import re

_RECT = re.compile(r"^([ \t]*)RECT (\S+) (\S+) (\S+) (\S+) ;$", re.M)


def rect_line(indent: str, x0: float, y0: float, x1: float, y1: float) -> str:
    """A RECT statement as the writer prints it (um, 3 decimals)."""
    return f"{indent}RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"


def macro_span(text: str, macro: str) -> tuple[int, int]:
    """Start and end offsets of the ``MACRO macro`` block (up to its END line)."""
    start = text.find(f"MACRO {macro}\n")
    end = text.find(f"END {macro}\n", max(start, 0))
    if start < 0 or end < 0:
        raise ValueError(f"no MACRO {macro} in the LEF text")
    return start, end


def pin_span(text: str, macro: str, pin: str) -> tuple[int, int]:
    """Start and end offsets of ``macro``'s PIN ``pin`` block (through its END line)."""
    m0, m1 = macro_span(text, macro)
    start = text.find(f"  PIN {pin}\n", m0, m1)
    if start < 0:
        raise ValueError(f"no PIN {pin} in MACRO {macro} of the LEF text")
    end = text.index(f"  END {pin}\n", start) + len(f"  END {pin}\n")
    return start, end


def _pin_rect(text: str, macro: str, pin: str, index: int) -> re.Match:
    p0, p1 = pin_span(text, macro, pin)
    rects = list(_RECT.finditer(text, p0, p1))
    if not rects[index:]:
        raise ValueError(f"{macro}/{pin} has {len(rects)} RECT(s), none at index {index}")
    return rects[index]


def _replace_rect(text: str, m: re.Match, new: str) -> str:
    return text[:m.start()] + new + text[m.end():]


def move_pin_rect(text: str, macro: str, pin: str, dx: float = 0.0, dy: float = 0.0,
                  index: int = 0) -> str:
    """Deliberate test bug: a pin shape moved.  The text with RECT ``index`` of ``macro``/``pin``
    shifted by (dx, dy) um (by (0, 0): the text as it was, the twin that passes)."""
    m = _pin_rect(text, macro, pin, index)
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    return _replace_rect(text, m, rect_line(m.group(1), x0 + dx, y0 + dy, x1 + dx, y1 + dy))


EDGES = ("left", "bottom", "right", "top")


def move_pin_edge(text: str, macro: str, pin: str, edge: str, d: float, index: int = 0) -> str:
    """Deliberate test bug: a pin shape grown or shrunk.  The text with one edge (left, bottom,
    right or top) of RECT ``index`` of ``macro``/``pin`` moved by ``d`` um outwards (d > 0: the
    pin grows; d < 0: it shrinks)."""
    m = _pin_rect(text, macro, pin, index)
    c = [float(v) for v in m.groups()[1:]]
    k = EDGES.index(edge)
    c[k] += d if k >= 2 else -d
    return _replace_rect(text, m, rect_line(m.group(1), *c))


def split_pin_rect(text: str, macro: str, pin: str, index: int = 0) -> str:
    """Not a fault: the twin that passes.  The text with RECT ``index`` of ``macro``/``pin``
    written as two RECTs, its left and right halves (split on a 1 nm step): the same shape in
    other words."""
    m = _pin_rect(text, macro, pin, index)
    x0, y0, x1, y1 = (float(v) for v in m.groups()[1:])
    xm = round((x0 + x1) / 2, 3)
    ind = m.group(1)
    return _replace_rect(text, m, rect_line(ind, x0, y0, xm, y1) + "\n" + rect_line(ind, xm, y0, x1, y1))


def delete_pin(text: str, macro: str, pin: str) -> str:
    """Deliberate test bug: a pin missing.  The text without ``macro``'s PIN ``pin`` block."""
    p0, p1 = pin_span(text, macro, pin)
    return text[:p0] + text[p1:]


def drop_macro_line(text: str, macro: str, start: str) -> str:
    """Deliberate test bug: a MACRO a line short.  The text without the first line of
    ``macro``'s block (its own END line included) that reads ``start``, or opens with it, once
    its indent is stripped: ``SIZE`` (no SIZE), ``END A`` (PIN A not closed), ``END <macro>``
    (the MACRO not closed)."""
    m0, m1 = macro_span(text, macro)
    m1 += len(f"END {macro}\n")
    for m in re.finditer(r"^[ \t]*(.*)\n", text[m0:m1], re.M):
        if m.group(1) == start or m.group(1).startswith(start + " "):
            return text[:m0 + m.start()] + text[m0 + m.end():]
    raise ValueError(f"no line {start!r} in MACRO {macro} of the LEF text")
