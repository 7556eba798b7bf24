"""The one list of unmet figures (``UNMET.md``): every figure the project has not met and every
row, cell and fault of the specification (the library's and the driver spec's) not built yet.

The list is a Markdown table with the columns ``id | what | target | measured now | evidence``.
``.ci/run`` prints it at the end of every run (``python3 -m taperloop.unmet``), ``make release``
refuses while it holds a row (``python3 -m taperloop.unmet --release-check``), and the tests hold
each row to a probe (``check_row``): a row whose figure is unmet must be listed, a row whose
figure is met must not be (a stale row fails as much as a missing one).

Standard library only, so that CI can print the list even when the set-up failed.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNMET = ROOT / "UNMET.md"
COLUMNS = ("id", "what", "target", "measured now", "evidence")
_ID = re.compile(r"^[a-z0-9]+(-[a-z0-9]+)*$")


class UnmetListError(ValueError):
    """The list is malformed (bad table, duplicate or malformed id, empty field)."""


class RowMismatch(AssertionError):
    """The list and a measurement disagree: an unmet figure not listed, or a met one still listed."""


@dataclass(frozen=True)
class Row:
    id: str
    what: str
    target: str
    measured: str
    evidence: str


def _cells(line: str) -> list[str]:
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        raise UnmetListError(f"not a table row: {line!r}")
    return [c.strip() for c in s[1:-1].split("|")]


def table_lines(text: str) -> list[str]:
    """The lines of the list's table: every line starting with ``|``.  A line that does not start
    with ``|`` yet holds two or more (a row that lost its leading bar) is refused, naming the line:
    no row leaves the list unseen."""
    lines = []
    for k, line in enumerate(text.splitlines(), 1):
        if line.strip().startswith("|"):
            lines.append(line)
        elif line.count("|") >= 2:
            raise UnmetListError(f"line {k} holds table cells but does not start with '|': {line!r}")
    return lines


def parse(text: str) -> list[Row]:
    """The rows of the list's table (``table_lines``)."""
    lines = table_lines(text)
    if len(lines) < 2:
        raise UnmetListError("no table (header and separator) in the unmet list")
    head = [c.lower() for c in _cells(lines[0])]
    if tuple(head) != COLUMNS:
        raise UnmetListError(f"header {head} is not {list(COLUMNS)}")
    if not all(re.fullmatch(r":?-{3,}:?", c) for c in _cells(lines[1])):
        raise UnmetListError(f"second line is not a separator: {lines[1]!r}")
    rows, seen = [], set()
    for line in lines[2:]:
        c = _cells(line)
        if len(c) != len(COLUMNS):
            raise UnmetListError(f"{len(c)} cells where {len(COLUMNS)} are needed: {line!r}")
        rid = c[0].strip("`")
        if not rid:
            raise UnmetListError(f"a row with an empty id: {line!r}")
        if not _ID.match(rid):
            raise UnmetListError(f"malformed id {rid!r} (lower case, digits, hyphens)")
        if rid in seen:
            raise UnmetListError(f"id {rid!r} listed twice")
        if any(not x for x in c):
            raise UnmetListError(f"row {rid!r} has an empty field")
        seen.add(rid)
        rows.append(Row(rid, *c[1:]))
    return rows


def read(path: Path = UNMET) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise UnmetListError(f"no unmet list at {path}")
    return parse(path.read_text())


def ids(path: Path = UNMET) -> list[str]:
    return [r.id for r in read(path)]


def check_row(row_id: str, met: bool, measured: str, path: Path = UNMET) -> None:
    """Hold the list to a measurement: raises RowMismatch when the figure is unmet and the row
    is missing, or when the figure is met and the row is still there."""
    listed = row_id in ids(path)
    if not met and not listed:
        raise RowMismatch(f"unmet figure {row_id!r} ({measured}) is not in {Path(path).name}: "
                          "a row leaves the list only when its figure is met")
    if met and listed:
        raise RowMismatch(f"row {row_id!r} of {Path(path).name} is stale: the figure is met ({measured}); "
                          "remove the row")


def render(rows: list[Row]) -> str:
    """The list as CI prints it."""
    out = [f"UNMET: {len(rows)} row(s) -- figures not met and rows of the specification not built (UNMET.md)"]
    w = max([len(r.id) for r in rows] + [2])
    for r in rows:
        out.append(f"  {r.id:<{w}}  {r.what}")
        out.append(f"  {'':<{w}}    target: {r.target}")
        out.append(f"  {'':<{w}}    now:    {r.measured}")
        out.append(f"  {'':<{w}}    see:    {r.evidence}")
    return "\n".join(out)


def release_check(rows: list[Row]) -> tuple[bool, str]:
    """(may release, message): no release while the list holds a row."""
    if rows:
        return False, (f"release refused: the unmet list holds {len(rows)} row(s): "
                       + ", ".join(r.id for r in rows))
    return True, "the unmet list is empty"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    path = UNMET
    if "--file" in argv:
        if argv.index("--file") + 1 == len(argv):
            print("unmet list: --file needs a path", file=sys.stderr)
            return 2
        path = Path(argv[argv.index("--file") + 1])
    try:
        rows = read(path)
    except (OSError, UnmetListError) as e:
        print(f"unmet list {path}: {e}", file=sys.stderr)
        return 2
    if "--release-check" in argv:
        ok, msg = release_check(rows)
        print(msg, file=sys.stdout if ok else sys.stderr)
        return 0 if ok else 1
    print(render(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
