"""Planted faults in a copy of a Liberty text."""
from __future__ import annotations

import re


def cell_block(text: str, cell: str) -> tuple[int, int]:
    """Start and end offsets of ``cell``'s group in the text (up to the next cell or the end)."""
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{\n", text, re.M)
    if m is None:
        raise KeyError(f"no cell {cell} in the Liberty text")
    nxt = re.compile(r"^  cell \(|^\}", re.M).search(text, m.end())
    return m.start(), nxt.start() if nxt else len(text)


def scale_entry(text: str, cell: str, related: str, kind: str, row: int, col: int, factor: float) -> str:
    """The text with one entry of one table scaled by ``factor``: ``cell``'s ``kind`` table of the
    arc from pin ``related``, values row ``row`` (input slew index) and column ``col`` (load index).
    The scaled value is written to 10 digits, so the factor is what a reader sees."""
    start, end = cell_block(text, cell)
    arc = text.index(f'related_pin : "{related}";', start, end)
    tab = re.compile(rf"^\s*{re.escape(kind)} \(", re.M).search(text, arc, end)
    if tab is None:
        raise KeyError(f"{cell}: no {kind} table after the arc from {related}")
    vals = text.index("values (", tab.end(), end)
    rows = list(re.finditer(r'"([^"]*)"', text[vals:text.index(");", vals)]))
    m = rows[row]
    nums = [x.strip() for x in m.group(1).split(",")]
    nums[col] = f"{float(nums[col]) * factor:.10g}"
    a, b = vals + m.start(1), vals + m.end(1)
    return text[:a] + ", ".join(nums) + text[b:]


def halve_cell_rise(text: str, cell: str) -> str:
    """The text with every value of ``cell``'s first cell_rise table halved."""
    start = text.index(f"cell ({cell})")
    i = text.index("cell_rise", start)
    j = text.index("}", i)
    block = text[i:j]
    vals = block[block.index("values"):]
    new = re.sub(r"\d+\.?\d*(e-?\d+)?", lambda m: f"{float(m.group(0)) / 2:.4g}", vals)
    return text[:i] + block[:block.index("values")] + new + text[j:]
