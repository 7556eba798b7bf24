"""Deliberate test bugs in the inputs the project's readers and gates read: a DRC report (lyrdb),
an LVS database (lvsdb), a fit file, the unmet list (UNMET.md), a loop's report.json and its
design record, the routed block's DEF and timing reports, the driver case list (drivers.csv),
CI's JUnit results, and the lists and tables other checks read (the abutment check's cell
sequence, the tap check's widths).  Each takes a copy's text (or a record) and returns it with
one thing removed, cut or garbled -- a section, a field, a line, a value, its end -- so that a
test can show the reader or gate refuses it, naming what is missing.  Each raises ValueError
when it finds nothing to damage.

An empty file needs no helper: a test writes it from nothing, it is not a copy."""
from __future__ import annotations

import copy
import re


# --- text ---------------------------------------------------------------------------------------
def drop_xml_section(text: str, tag: str) -> str:
    """Deliberate test bug: an XML report without its top-level ``<tag>`` section (e.g. a lyrdb
    without ``items``)."""
    m = re.search(rf"^ <{tag}(?:/>|>.*?^ </{tag}>)\n", text, re.S | re.M)
    if not m:
        raise ValueError(f"no <{tag}> section to remove")
    return text[:m.start()] + text[m.end():]


def drop_lvsdb_section(text: str, key: str) -> str:
    """Deliberate test bug: an lvsdb (KLayout's short form) without its top-level ``key(...)``
    section: ``J`` the layout netlist, ``H`` the schematic, ``Z`` the cross-reference."""
    m = re.search(rf"^{key}\(\n.*?^\)\n", text, re.S | re.M)
    if not m:
        raise ValueError(f"no {key}( section to remove")
    return text[:m.start()] + text[m.end():]


def garble_line(text: str, pattern: str, junk: str = "?? ((") -> str:
    """Deliberate test bug: the first line matching ``pattern`` gets ``junk`` appended, so that it
    does not parse."""
    lines = text.split("\n")
    for i, line in enumerate(lines):
        if re.search(pattern, line):
            lines[i] = line + " " + junk
            return "\n".join(lines)
    raise ValueError(f"no line matching {pattern!r} to garble")


def drop_lines(text: str, pattern: str) -> str:
    """Deliberate test bug: every line matching ``pattern`` removed."""
    lines = text.split("\n")
    kept = [l for l in lines if not re.search(pattern, l)]
    if len(kept) == len(lines):
        raise ValueError(f"no line matching {pattern!r} to remove")
    return "\n".join(kept)


def cut_short(text: str, at: int | str | None = None) -> str:
    """Deliberate test bug: a file cut short.  ``text`` up to ``at``: its first half when ``at``
    is None, its first ``at`` characters when ``at`` is a number, everything before the first
    ``at`` when ``at`` is a text.  Raises ValueError when the text is empty, when a number ``at``
    would keep it whole, or when a text ``at`` is not in it."""
    if not text:
        raise ValueError("an empty text: nothing to cut")
    if at is None:
        return text[:len(text) // 2]
    if isinstance(at, str):
        if at not in text:
            raise ValueError(f"{at!r} not in the text: nowhere to cut")
        return text[:text.index(at)]
    if not 0 <= at < len(text):
        raise ValueError(f"cutting at {at} leaves a text of {len(text)} characters whole")
    return text[:at]


def line_repeated(text: str, index: int) -> str:
    """Deliberate test bug: a line written twice.  ``text`` with its line ``index`` (counted in
    the text less its trailing newlines; a negative index counts from the end) written again
    after its last line, and one newline at the end."""
    lines = text.rstrip("\n").splitlines()
    if not -len(lines) <= index < len(lines):
        raise ValueError(f"no line {index} in a text of {len(lines)} line(s)")
    return "\n".join(lines + [lines[index]]) + "\n"


def replace_once(text: str, old: str, new: str) -> str:
    """Deliberate test bug: the first ``old`` in ``text`` replaced by ``new``."""
    if old not in text:
        raise ValueError(f"{old!r} not in the text")
    return text.replace(old, new, 1)


# --- records (JSON) -------------------------------------------------------------------------------
def _parent(rec, path: tuple):
    node = rec
    for k in path[:-1]:
        try:
            node = node[k]
        except (KeyError, IndexError, TypeError):
            raise ValueError(f"no field {'.'.join(map(str, path))} to damage") from None
    if not isinstance(node, (dict, list)) or (isinstance(node, dict) and path[-1] not in node) or \
            (isinstance(node, list) and not -len(node) <= path[-1] < len(node)):
        raise ValueError(f"no field {'.'.join(map(str, path))} to damage")
    return node


def without_field(rec, *path):
    """Deliberate test bug: a copy of the record ``rec`` without the field at ``path`` (keys and
    list indices)."""
    out = copy.deepcopy(rec)
    del _parent(out, path)[path[-1]]
    return out


def with_field(rec, value, *path):
    """Deliberate test bug: a copy of the record ``rec`` whose field at ``path`` holds ``value``
    (a wrong type -- a string where a number was -- or another value: a width one grid step
    wider)."""
    out = copy.deepcopy(rec)
    _parent(out, path)[path[-1]] = value
    return out
