"""Planted fault in how a tool's environment is made: the kit not named to the tool.

``inherited`` is ``taperloop.guards.tool_env`` as it was before the kit was named explicitly:
the parent's environment with only PYTHONHASHSEED fixed, so a PDK the shell exports for another
kit reaches the tool.  A test puts it in place of ``guards.tool_env`` (monkeypatch) and shows the
check fails."""
from __future__ import annotations

import os

from taperloop.guards import HASH_SEED


def inherited(base: dict | None = None, seed: int | str = HASH_SEED) -> dict:
    env = dict(os.environ if base is None else base)
    env["PYTHONHASHSEED"] = str(seed)
    return env
