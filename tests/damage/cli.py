"""Deliberate test bug in the command line (taperloop.cli): the --out check bypassed, so a file
given as the output folder is found only when the first write into it fails, after the sizing,
which tests/test_size_input.py must catch.  The maker installs it with pytest's ``monkeypatch``
(undone with it) and raises ValueError when there is nothing to damage: check_out is not there,
or is bypassed already."""
from __future__ import annotations

from damage import install


def out_check_bypassed(monkeypatch) -> None:
    """Deliberate test bug: the --out check bypassed.  Replaces ``cli.check_out`` by one that
    gives back the path it is given, refusing nothing; raises ValueError when cli has no
    check_out or it is bypassed already."""
    from taperloop import cli
    install(monkeypatch, cli, "check_out", lambda out: out, "the --out check bypassed")
