"""Deliberate test bugs in our reading of the kit LVS (taperloop.signoff.lvs): our pin check
silenced, the deck's port check silenced, which tests/test_lvs_damage.py uses to show what
catches a port swap.  Each maker installs its bug with pytest's ``monkeypatch`` (undone with it)
and raises ValueError when there is nothing to damage: the function it replaces is not there, or
is silenced already."""
from __future__ import annotations

from damage import install


def silence_pin_check(monkeypatch) -> None:
    """Deliberate test bug: our pin check silenced.  Replaces ``lvs._pin_problems`` (each
    schematic pin not paired with the layout net of its name) by a function that finds no
    problem; raises ValueError when lvs has no _pin_problems or it is silenced already."""
    from taperloop.signoff import lvs
    install(monkeypatch, lvs, "_pin_problems", lambda xref, cp: [], "our pin check silenced")


def silence_port_check(monkeypatch) -> None:
    """Deliberate test bug: the deck's port check silenced.  Replaces ``lvs._port_problems``
    (the deck's ``flag_missing_ports`` on the layout's top circuit) by a function that finds
    no problem; raises ValueError when lvs has no _port_problems or it is silenced already."""
    from taperloop.signoff import lvs
    install(monkeypatch, lvs, "_port_problems", lambda lvs_db: [], "the deck's port check silenced")
