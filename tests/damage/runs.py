"""Planted faults in a list of tool runs, (script, run folder), as taperloop.signoff.kit.runs_started
lists them: a run made twice, a run left out, a run made in another folder.  Each returns a
damaged copy; the list given is not changed."""
from __future__ import annotations

from pathlib import Path


def doubled(runs: list, i: int) -> list:
    """``runs`` with run ``i`` made twice."""
    return list(runs[:i + 1]) + [runs[i]] + list(runs[i + 1:])


def dropped(runs: list, i: int) -> list:
    """``runs`` without run ``i``."""
    return list(runs[:i]) + list(runs[i + 1:])


def refiled(runs: list, i: int, folder: str) -> list:
    """``runs`` with run ``i`` made in the sibling folder ``folder`` (e.g. a DRC in 'lvs')."""
    script, d = runs[i]
    return list(runs[:i]) + [(script, Path(d).parent / folder)] + list(runs[i + 1:])
