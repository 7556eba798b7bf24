"""Planted faults in the closed loop's verdict (taperloop.xcheck): a verdict that does not look at
the second extractor.  Each is installed with pytest's ``monkeypatch`` and undone with it."""
from __future__ import annotations


def blind_to_second_extractor(monkeypatch) -> None:
    """``xcheck.judge_second`` finds nothing, whatever the second extractor's simulations say:
    the verdict is klayout-pex's alone (what the loop did before it asked Magic)."""
    from taperloop import xcheck
    from taperloop.loop import Check
    monkeypatch.setattr(xcheck, "judge_second", lambda *a, **k: Check())
