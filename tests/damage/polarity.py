"""Deliberate test bugs in how the sizer keeps a driver's polarity (taperloop.size): the back
end's parity off by one, the polarities' parities swapped, the polarity left out of the cell
name, which tests/test_polarity.py must catch.  Each maker installs its bug with pytest's
``monkeypatch`` (undone with it) and raises ValueError when there is nothing to damage: what it
replaces is not there, or is a broken version already."""
from __future__ import annotations

from damage import install

# size.POLARITIES with the parities of inverting and non-inverting exchanged
SWAPPED = {"inverting": 0, "non-inverting": 1, "either": None}


def back_parity_off_by_one(monkeypatch) -> None:
    """Deliberate test bug: the back end's parity off by one.  Replaces ``size.back_parity`` by
    one that gives 1 less the right parity (None, for "either", stays None), so a cross-domain
    sizing of an inverting spec builds a non-inverting driver; raises ValueError when size has no
    back_parity or it is off by one already."""
    from taperloop import size
    right = size.back_parity
    install(monkeypatch, size, "back_parity",
            lambda pol, n: None if right(pol, n) is None else 1 - right(pol, n),
            "the back end's parity off by one")


def polarities_swapped(monkeypatch) -> None:
    """Deliberate test bug: the polarities' parities swapped.  Replaces ``size.POLARITIES`` by
    SWAPPED (inverting: an even stage count; non-inverting: an odd one); raises ValueError when
    size has no POLARITIES or it is SWAPPED already."""
    from taperloop import size
    install(monkeypatch, size, "POLARITIES", dict(SWAPPED), "the polarities' parities swapped")


def name_suffix_dropped(monkeypatch) -> None:
    """Deliberate test bug: the polarity left out of the cell name.  Replaces
    ``size.NAME_POLARITY`` by one that gives every polarity of ``size.POLARITIES`` an empty
    suffix (no ``_inv`` / ``_buf``); raises ValueError when size has no NAME_POLARITY or every
    suffix is empty already."""
    from taperloop import size
    install(monkeypatch, size, "NAME_POLARITY", {p: "" for p in size.POLARITIES}, "the polarity left out of the name")
