"""Deliberate test bug in the simulator's settings (taperloop.spice): the characterisation bench's
transient run put back to the settings this project used before (no truncation-error tightening,
a maximum step of 1/4000 of the run), which the step check of tests/test_char.py must catch.  The
maker installs it with pytest's ``monkeypatch`` (undone with it) and raises ValueError when there
is nothing to damage: a setting it replaces is not there, or both are the old ones already."""
from __future__ import annotations

OLD_TRAN_OPTIONS = ".option reltol=1e-4 method=gear"     # without trtol=1 chgtol=1e-16
OLD_TMAX_DIV = 4000                                      # maximum step: the run's length / 4000


def old_step_settings(monkeypatch) -> None:
    """Deliberate test bug: the coarse step of old.  Replaces ``bench.TRAN_OPTIONS`` (the
    characterisation deck's .option line) by OLD_TRAN_OPTIONS and ``ngspice.TMAX_DIV`` by
    OLD_TMAX_DIV; raises ValueError when either is not there, or when both are the old ones
    already."""
    from taperloop.spice import bench, ngspice
    changes = [(bench, "TRAN_OPTIONS", OLD_TRAN_OPTIONS), (ngspice, "TMAX_DIV", OLD_TMAX_DIV)]
    for target, name, _ in changes:
        if not hasattr(target, name):
            raise ValueError(f"{target.__name__} has no {name} to replace")
    if all(getattr(target, name) == old for target, name, old in changes):
        raise ValueError("bench.TRAN_OPTIONS and ngspice.TMAX_DIV are the old settings already")
    for target, name, old in changes:
        monkeypatch.setattr(target, name, old, raising=True)
