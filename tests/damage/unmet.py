"""Deliberate test bugs in a copy of the unmet list (UNMET.md): a row removed while its figure is
unmet, and a row added -- a made-up stale row, a row listed twice, a malformed id, an empty
field, a row short of cells -- which taperloop.unmet (the list's reader and ``check_row``) must
catch.  Each takes the list's text and returns the damaged text; each raises ValueError when it
finds nothing to damage (no such row, no table to add a row to).

Renaming a header cell is ``readers.replace_once``."""
from __future__ import annotations

from taperloop.unmet import table_lines


def _row_prefix(row_id: str) -> str:
    return f"| {row_id} |"


def without_row(text: str, row_id: str) -> str:
    """Deliberate test bug: a row removed.  ``text`` without the one line that starts with
    ``| <row_id> |``; raises ValueError when no line does, or more than one."""
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(_row_prefix(row_id))]
    if len(kept) != len(lines) - 1:
        raise ValueError(f"{len(lines) - len(kept)} rows {row_id} in the list, not one: no row to remove")
    return "".join(kept)


def with_row(text: str, *cells: str) -> str:
    """Deliberate test bug: a row added.  ``text`` with the row ``| cell | cell | ... |`` (the
    cells as given, however many, empty ones too) written as the line after the table's last
    line; raises ValueError when the text has no table (a header and its separator line)."""
    table = table_lines(text)
    if len(table) < 2:
        raise ValueError("no table (header and separator) in the text to add a row to")
    lines = text.splitlines(keepends=True)
    last = max(i for i, line in enumerate(lines) if line.rstrip("\n") == table[-1])
    row = "| " + " | ".join(cells) + " |\n"
    end = lines[last] if lines[last].endswith("\n") else lines[last] + "\n"
    return "".join(lines[:last] + [end, row] + lines[last + 1:])
