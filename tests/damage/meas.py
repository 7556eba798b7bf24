"""Deliberate test bugs in a copy of what ngspice printed for a deck (its stdout or stderr text) or
in a copy of the measures read from it (taperloop.spice.ngspice.Measures): a measure's value
garbled, its line cut short, gone or printed twice, a failure reported for another measure, a
measure left out of a cached result or turned into one ngspice reported failed.  The measure
reader and the measures' consumers must fail on each, naming the measure.  Each returns the
damaged copy and raises ValueError (KeyError for a result without the measure) when there is
nothing to damage."""
from __future__ import annotations

import re

from taperloop.spice.ngspice import Measures


def _lines_of(text: str, name: str, failures: bool = True) -> list[int]:
    """Indices of the lines of ``text`` that print measure ``name``: its value (``name = ...``) or,
    with ``failures``, ngspice's report that it failed (``.meas tran name ... failed!``)."""
    value = re.compile(rf"^\s*{re.escape(name)}\s*=", re.I)
    failed = re.compile(rf"^\s*\.meas(ure)?\s+\S+\s+{re.escape(name)}\s.*failed!", re.I)
    idx = [i for i, line in enumerate(text.splitlines()) if value.match(line) or (failures and failed.match(line))]
    if not idx:
        raise ValueError(f"no line of the text prints measure {name}{' or its failure' if failures else ''}")
    return idx


def garbled_value(text: str, name: str, value: str) -> str:
    """Deliberate test bug: measure ``name``'s printed value replaced by ``value`` (e.g. '1.2.3e'),
    the rest of its line kept."""
    lines = text.splitlines()
    for i in _lines_of(text, name, failures=False):
        lines[i] = re.sub(r"=\s*\S+", f"=  {value}", lines[i], count=1)
    return "\n".join(lines) + "\n"


def truncated(text: str, name: str) -> str:
    """Deliberate test bug: measure ``name``'s line cut right after its '=' (a log cut short)."""
    lines = text.splitlines()
    for i in _lines_of(text, name, failures=False):
        lines[i] = lines[i][:lines[i].index("=") + 1]
    return "\n".join(lines) + "\n"


def dropped(text: str, name: str) -> str:
    """Deliberate test bug: every line that prints measure ``name`` (value or failure) removed."""
    gone = set(_lines_of(text, name))
    return "\n".join(line for i, line in enumerate(text.splitlines()) if i not in gone) + "\n"


def doubled(text: str, name: str) -> str:
    """Deliberate test bug: measure ``name``'s first line printed once more, right after itself."""
    lines = text.splitlines()
    i = _lines_of(text, name)[0]
    return "\n".join(lines[:i + 1] + [lines[i]] + lines[i + 1:]) + "\n"


def failure_added(stderr: str, name: str) -> str:
    """Deliberate test bug: ngspice's report that a measure failed (the first such line of
    ``stderr``, its measure's name replaced) for measure ``name`` too; ValueError when ``stderr``
    reports no failure to copy."""
    report = re.compile(r"^(\s*\.meas(?:ure)?\s+\S+\s+)(\S+)(\s.*failed!\s*)$", re.I)
    for line in stderr.splitlines():
        m = report.match(line)
        if m:
            return stderr.rstrip("\n") + "\n" + m.group(1) + name + m.group(3) + "\n"
    raise ValueError("no failure report in the text to copy")


def left_out(meas: dict, name: str) -> dict:
    """Deliberate test bug: a copy of the measures (as cached: a plain dict) without measure
    ``name``; KeyError when they hold no such measure."""
    if name not in meas:
        raise KeyError(f"no measure {name} to leave out")
    return {k: v for k, v in meas.items() if k != name}


def failed(meas: Measures, name: str) -> Measures:
    """Deliberate test bug: a copy of ``meas`` with measure ``name`` as one ngspice reported failed
    (None); KeyError when ``meas`` holds no such measure, ValueError when it failed already."""
    if dict.get(meas, name, 0) is None:
        raise ValueError(f"measure {name} of {meas.deck} failed already")
    meas.get(name)                                  # KeyError naming the deck if not declared
    return Measures({**meas, name: None}, meas.deck)
