"""Deliberate test bugs in a list of tool runs, (script, run folder), as
taperloop.signoff.kit.runs_started lists them: a run made twice, a run left out, a run made in
another folder, which the run count of tests/test_signoff.py must catch.  Each returns a damaged
copy (the list given is not changed) and raises ValueError when there is no run ``i`` to damage."""
from __future__ import annotations

from pathlib import Path


def _run(runs: list, i: int) -> tuple:
    if not 0 <= i < len(runs):
        raise ValueError(f"no run {i} in a list of {len(runs)} run(s)")
    return runs[i]


def doubled(runs: list, i: int) -> list:
    """Deliberate test bug: a run made twice.  ``runs`` with run ``i`` listed once more, right
    after itself."""
    return list(runs[:i + 1]) + [_run(runs, i)] + list(runs[i + 1:])


def dropped(runs: list, i: int) -> list:
    """Deliberate test bug: a run left out.  ``runs`` without run ``i``."""
    _run(runs, i)
    return list(runs[:i]) + list(runs[i + 1:])


def refiled(runs: list, i: int, folder: str) -> list:
    """Deliberate test bug: a run made in another folder.  ``runs`` with run ``i``'s folder
    replaced by its sibling ``folder`` (e.g. a DRC in 'lvs'); raises ValueError when the run is
    in that folder already."""
    script, d = _run(runs, i)
    moved = Path(d).parent / folder
    if moved == Path(d):
        raise ValueError(f"run {i} is in {folder} already")
    return list(runs[:i]) + [(script, moved)] + list(runs[i + 1:])
