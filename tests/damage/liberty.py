"""Deliberate test bugs in a copy of a Liberty text: table entries moved, a table removed, a
table a row short or without its values, a timing arc removed, for the Liberty checks to catch.
Each returns the damaged text and raises ValueError, naming what it looked for, when the text has
nothing of that kind to damage."""
from __future__ import annotations

import re


def cell_block(text: str, cell: str) -> tuple[int, int]:
    """Start and end offsets of ``cell``'s group in the text (up to the next cell or the end)."""
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{\n", text, re.M)
    if m is None:
        raise ValueError(f"no cell {cell} in the Liberty text")
    nxt = re.compile(r"^  cell \(|^\}", re.M).search(text, m.end())
    return m.start(), nxt.start() if nxt else len(text)


def _arc(text: str, start: int, end: int, cell: str, related: str) -> int:
    """Offset of the first arc from pin ``related`` in ``cell``'s group (start, end)."""
    arc = text.find(f'related_pin : "{related}";', start, end)
    if arc < 0:
        raise ValueError(f"{cell}: no arc from {related} in the Liberty text")
    return arc


def scale_entry(text: str, cell: str, related: str, kind: str, row: int, col: int, factor: float) -> str:
    """Deliberate test bug: one table entry off.  The text with one entry of one table scaled by
    ``factor``: ``cell``'s ``kind`` table of the arc from pin ``related``, values row ``row``
    (input slew index) and column ``col`` (load index).  The scaled value is written to 10
    digits, so the factor is what a reader sees."""
    start, end = cell_block(text, cell)
    arc = _arc(text, start, end, cell, related)
    tab = re.compile(rf"^\s*{re.escape(kind)} \(", re.M).search(text, arc, end)
    if tab is None:
        raise ValueError(f"{cell}: no {kind} table after the arc from {related}")
    vals = text.index("values (", tab.end(), end)
    rows = list(re.finditer(r'"([^"]*)"', text[vals:text.index(");", vals)]))
    if not 0 <= row < len(rows) or not 0 <= col < len(rows[row].group(1).split(",")):
        raise ValueError(f"{cell} {kind} from {related}: no entry at row {row}, column {col}")
    m = rows[row]
    nums = [x.strip() for x in m.group(1).split(",")]
    nums[col] = f"{float(nums[col]) * factor:.10g}"
    a, b = vals + m.start(1), vals + m.end(1)
    return text[:a] + ", ".join(nums) + text[b:]


def halve_cell_rise(text: str, cell: str) -> str:
    """Deliberate test bug: a table half as slow.  The text with every value of ``cell``'s
    first cell_rise table halved."""
    if f"cell ({cell})" not in text or "cell_rise" not in text[text.index(f"cell ({cell})"):]:
        raise ValueError(f"no cell_rise table of {cell} in the Liberty text")
    start = text.index(f"cell ({cell})")
    i = text.index("cell_rise", start)
    j = text.index("}", i)
    block = text[i:j]
    vals = block[block.index("values"):]
    new = re.sub(r"\d+\.?\d*(e-?\d+)?", lambda m: f"{float(m.group(0)) / 2:.4g}", vals)
    return text[:i] + block[:block.index("values")] + new + text[j:]


def scale_table(text: str, cell: str, related: str, kind: str, factor: float) -> str:
    """Deliberate test bug: one whole table off.  The text with every entry of one table scaled
    by ``factor`` (``scale_entry`` on each): ``cell``'s ``kind`` table of the arc from
    ``related``.  Bilinear interpolation is linear in the
    entries, so the table's value anywhere on its grid moves by ``factor`` too."""
    from taperloop.views import liberty
    _arc(text, *cell_block(text, cell), cell, related)
    tables = liberty.arc_tables(liberty.parse(text), cell, related)
    if kind not in tables:
        raise ValueError(f"{cell}: no {kind} table of the arc from {related}")
    i1, i2, _ = tables[kind]
    for row in range(len(i1)):
        for col in range(len(i2)):
            text = scale_entry(text, cell, related, kind, row, col, factor)
    return text


def _table(text: str, cell: str, related: str, kind: str) -> tuple[int, int]:
    """Start and end offsets of ``cell``'s ``kind`` table of the arc from ``related``, from its
    name's line through its closing brace's."""
    start, end = cell_block(text, cell)
    arc = _arc(text, start, end, cell, related)
    tab = re.compile(rf"^[ \t]*{re.escape(kind)} \([^)]*\) \{{\n", re.M).search(text, arc, end)
    if tab is None:
        raise ValueError(f"{cell}: no {kind} table after the arc from {related}")
    close = re.compile(r"^[ \t]*\}\n", re.M).search(text, tab.end(), end)
    return tab.start(), close.end()


def remove_table(text: str, cell: str, related: str, kind: str) -> str:
    """Deliberate test bug: a table missing.  The text without one table: ``cell``'s ``kind``
    group of the arc from ``related``, from its name to its closing brace."""
    a, b = _table(text, cell, related, kind)
    return text[:a] + text[b:]


def drop_values_row(text: str, cell: str, related: str, kind: str, row: int) -> str:
    """Deliberate test bug: a table a row short.  The text with row ``row`` of the values of
    ``cell``'s ``kind`` table of the arc from ``related`` removed, the rows left written as
    before: one row fewer than its index_1 has values."""
    a, b = _table(text, cell, related, kind)
    lines = text[a:b].split("\n")
    rows = [i for i, line in enumerate(lines) if re.fullmatch(r'\s*"[^"]*",? \\', line)]
    if not 0 <= row < len(rows) or len(rows) < 2:
        raise ValueError(f"{cell} {kind} from {related}: no row {row} to remove of {len(rows)}")
    if row == len(rows) - 1:
        lines[rows[row - 1]] = lines[rows[row - 1]].replace('", \\', '" \\')
    del lines[rows[row]]
    return text[:a] + "\n".join(lines) + text[b:]


def drop_values(text: str, cell: str, related: str, kind: str) -> str:
    """Deliberate test bug: a table without its values.  The text with the ``values (...);``
    statement of ``cell``'s ``kind`` table of the arc from ``related`` removed; its name and
    indices stay."""
    a, b = _table(text, cell, related, kind)
    m = re.search(r"^[ \t]*values \(.*?\);\n", text[a:b], re.M | re.S)
    if m is None:
        raise ValueError(f"{cell} {kind} from {related}: no values in the table")
    return text[:a + m.start()] + text[a + m.end():]


def remove_arc(text: str, cell: str, related: str) -> str:
    """Deliberate test bug: a timing arc missing.  The text without ``cell``'s ``timing``
    group from pin ``related`` (from its opening line through its closing brace); its
    internal_power group stays."""
    start, end = cell_block(text, cell)
    m = re.compile(rf'^([ \t]*)timing \(\) \{{\n[ \t]*related_pin : "{re.escape(related)}";\n', re.M).search(
        text, start, end)
    if m is None:
        raise ValueError(f"{cell}: no timing arc from {related} in the Liberty text")
    close = text.index(f"\n{m.group(1)}}}\n", m.end()) + len(f"\n{m.group(1)}}}\n")
    return text[:m.start()] + text[close:]
