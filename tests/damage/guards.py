"""Deliberate test bug in how a run folder is held (taperloop.guards): the folder lock removed, so
workers asking for one folder share it, which tests/test_determinism.py must catch.  The maker
installs it with pytest's ``monkeypatch`` (undone with it) and raises ValueError when there is
nothing to damage: own_folder is not there, or is lock-free already."""
from __future__ import annotations

from contextlib import contextmanager
from pathlib import Path

from damage import install


def folder_lock_removed(monkeypatch) -> None:
    """Deliberate test bug: the folder lock removed.  Replaces ``guards.own_folder`` by one that
    makes the folder and yields it, taking no lock (no ``.lock`` file, no flock), so every worker
    asking for the folder gets it at once; raises ValueError when guards has no own_folder or it
    is lock-free already."""
    from taperloop import guards

    @contextmanager
    def no_lock(d):
        Path(d).mkdir(parents=True, exist_ok=True)
        yield Path(d)

    install(monkeypatch, guards, "own_folder", no_lock, "the folder lock removed")
