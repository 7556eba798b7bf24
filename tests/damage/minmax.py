"""Deliberate test bugs of least and greatest: a copy of one module of ``taperloop/`` with one more
``max(`` in one of its functions -- a greatest that no entry of tests/test_minmax_sites.py's
registry accounts for, which its scan must report as unregistered (the module itself is left as
it is); and a least planted for a greatest in the Liberty views (installed with pytest's
``monkeypatch``, undone with it), which tests/test_worst.py must catch."""
from __future__ import annotations

import ast
from pathlib import Path

from damage import install

PLANTED = "_planted = max(0.0, 1.0)"


def plant_max(src: Path, dst: Path, function: str) -> Path:
    """Deliberate test bug: an unregistered greatest.  Writes ``src`` to ``dst`` with
    ``PLANTED`` added after the last statement of the top-level function ``function``; raises
    ValueError if ``src`` has no such function."""
    text = Path(src).read_text()
    defs = [n for n in ast.parse(text).body if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))
            and n.name == function]
    if not defs:
        raise ValueError(f"{src}: no top-level function {function!r} to plant a max( in")
    last = defs[0].body[-1]
    lines = text.splitlines(keepends=True)
    lines.insert(last.end_lineno, " " * last.col_offset + PLANTED + "\n")
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("".join(lines))
    return dst


def least_index_top(monkeypatch) -> None:
    """Deliberate test bug: min planted for max in the Liberty limits.  Replaces
    ``liberty.index_top`` (the greatest value of a table index: an input pin's max_transition,
    an output pin's max_capacitance) by the least value of the index; raises ValueError when
    liberty has no index_top or it gives the least already."""
    from taperloop.views import liberty
    install(monkeypatch, liberty, "index_top", lambda index: min(index), "min planted for max")
