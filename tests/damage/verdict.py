"""Deliberate test bugs in the closed loop's verdict (taperloop.xcheck): a verdict that does not
look at the second extractor, which tests/test_xcheck.py must catch.  Each is installed with
pytest's ``monkeypatch`` and undone with it; each raises ValueError when there is nothing to
damage: the function it replaces is not there, or is a broken version already."""
from __future__ import annotations

from damage import install


def blind_to_second_extractor(monkeypatch) -> None:
    """Deliberate test bug: the second extractor ignored.  Replaces ``xcheck.judge_second`` by
    a function that finds nothing, whatever the second extractor's simulations say: the verdict
    is klayout-pex's alone (what the loop did before it asked Magic).  Raises ValueError when
    xcheck has no judge_second or it is blind already."""
    from taperloop import xcheck
    from taperloop.loop import Check
    install(monkeypatch, xcheck, "judge_second", lambda *a, **k: Check(), "the second extractor ignored")
