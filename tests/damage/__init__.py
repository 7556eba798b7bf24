"""Deliberate test bugs: functions that take a copy of a view (GDS, CDL, SPICE netlist, Liberty,
LEF, Verilog, deck, fit file) or of another input a check reads (the unmet list, a report.json,
CI's JUnit results), damage one thing and write or return the damaged copy.  The tests
run a check on the copy and show that it fails; each function raises ValueError when it finds
nothing to damage (tests/test_damage.py).  Nothing in ``taperloop/`` makes a fault; they all
live here.

Import from a test as ``from damage import layout`` (pytest puts ``tests/`` on the path).

Code faults (a function or constant of ``taperloop/`` replaced by a broken version for one test)
are installed with the test's ``monkeypatch`` through ``install`` below, and undone with it."""
from __future__ import annotations

# the attribute that marks a broken function as a deliberate test bug, so a second installation
# of it is seen
BROKEN = "deliberate_test_bug"


def _name(target) -> str:
    """A module's or class's dotted name (another object: its repr)."""
    if isinstance(target, type):
        return f"{target.__module__}.{target.__qualname__}"
    return getattr(target, "__name__", repr(target))


def replaceable(target, name: str, broken) -> str:
    """``module.name`` when ``target.name`` can be replaced by ``broken``; ValueError naming it
    when there is nothing to damage: ``target`` has no ``name``, or ``target.name`` is a broken
    version already (a function marked BROKEN, or a value equal to ``broken``)."""
    try:
        current = getattr(target, name)
    except AttributeError:
        raise ValueError(f"{_name(target)} has no {name} to replace") from None
    if getattr(current, BROKEN, None):
        raise ValueError(f"{_name(target)}.{name} is a deliberate test bug already: {getattr(current, BROKEN)}")
    if not callable(broken) and current == broken:
        raise ValueError(f"{_name(target)}.{name} is {broken!r} already")
    return f"{_name(target)}.{name}"


def install(monkeypatch, target, name: str, broken, what: str) -> None:
    """Put ``broken`` in place of ``target.name`` for the test (monkeypatch, raising=True), a
    function marked BROKEN with ``what`` (the bug, in words); ValueError when there is nothing to
    damage (``replaceable``)."""
    replaceable(target, name, broken)
    if callable(broken):
        setattr(broken, BROKEN, what)
    monkeypatch.setattr(target, name, broken, raising=True)
