"""Deliberate test bugs in a Liberty text that OpenSTA reads without an error (at most a
warning): one statement's semicolon dropped, one timing arc's related pin renamed, one table
row one value short.  Each returns a damaged copy of ``text`` and raises ValueError, naming what
it looked for, when the text has nothing of that kind to damage; taperloop.views.liberty.parse
must refuse every one (tests/test_block.py)."""
from __future__ import annotations

import re

_VALUES_ROW = re.compile(r'values \( \\\n\s+"([^"]+)"')


def drop_semicolon(text: str, statement: str) -> str:
    """Deliberate test bug: a statement left unterminated.  The first line that is exactly
    ``statement`` (which ends with ``;``) written without its semicolon; nothing else changes."""
    if not statement.endswith(";"):
        raise ValueError(f"{statement!r} has no semicolon to drop")
    m = re.search(rf"^{re.escape(statement)}$", text, re.M)
    if m is None:
        raise ValueError(f"no line {statement!r} in the Liberty text")
    return text[:m.end() - 1] + text[m.end():]


def rename_related_pin(text: str, old: str, new: str) -> str:
    """Deliberate test bug: a timing arc from a pin that is not its own.  The first
    ``related_pin : "<old>";`` made ``related_pin : "<new>";``; nothing else changes."""
    stmt = f'related_pin : "{old}";'
    if old == new or stmt not in text:
        raise ValueError(f"no {stmt} to rename to {new!r} in the Liberty text")
    return text.replace(stmt, f'related_pin : "{new}";', 1)


def short_values_row(text: str) -> str:
    """Deliberate test bug: a table with a short row.  The first row of the first
    ``values ( \\`` table written without its last value; nothing else changes."""
    m = _VALUES_ROW.search(text)
    if m is None or "," not in m.group(1):
        raise ValueError("no values row of two or more values in the Liberty text")
    short = ", ".join(m.group(1).split(", ")[:-1])
    return text[:m.start(1)] + short + text[m.end(1):]
