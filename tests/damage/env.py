"""Deliberate test bug in how a tool's environment is made: the kit not named to the tool, which
tests/test_kit.py must catch.

``inherited`` is ``taperloop.guards.tool_env`` as it was before the kit was named explicitly:
the parent's environment with only PYTHONHASHSEED fixed, so a PDK the shell exports for another
kit reaches the tool.  A test puts it in place of ``guards.tool_env`` (monkeypatch) and shows the
check fails."""
from __future__ import annotations

import os

from taperloop.guards import HASH_SEED


def inherited(base: dict | None = None, seed: int | str = HASH_SEED) -> dict:
    """Deliberate test bug: the parent's PDK passed on to the tool.  ``base`` (default: our
    environment) with PYTHONHASHSEED fixed and nothing else changed; raises ValueError when it
    has no PDK to pass on (then nothing wrong reaches the tool)."""
    env = dict(os.environ if base is None else base)
    if "PDK" not in env:
        raise ValueError("the parent environment has no PDK to pass on")
    env["PYTHONHASHSEED"] = str(seed)
    return env
