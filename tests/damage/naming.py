"""Deliberate test bugs in the generated drivers' cell names (taperloop.size): the old namer
(C_L and tau rounded to one decimal, R_s and the window left out), a name formatter that rounds
and one that writes ``{v:g}``, which tests/test_cell_names.py must catch.  Each maker installs
its bug with pytest's ``monkeypatch`` (undone with it) and raises ValueError when there is
nothing to damage: the function it replaces is not there, or is a broken version already."""
from __future__ import annotations

from damage import install


def old_cell_name(self, single=False):
    """Deliberate test bug: the namer before names were exact, verbatim -- C_L and tau rounded to
    one decimal (in pF and ns), R_s and the window left out, so 1 MOhm and 100 MOhm at 1 pF / 2 ns
    are both ``tl_drv_c1p0_t2n0``.  Called on a Spec (``self``) it returns that name and changes
    nothing; ``old_namer`` puts it in place of ``Spec.cell_name``."""
    def tag(v, unit):
        return f"{v:.1f}".replace(".", unit)
    return f"tl_drv{'_hv' if single else ''}_c{tag(self.cl * 1e12, 'p')}_t{tag(self.tau * 1e9, 'n')}"


def old_namer(monkeypatch) -> None:
    """Deliberate test bug: the old, rounding namer.  Replaces ``size.Spec.cell_name`` by
    ``old_cell_name``; raises ValueError when Spec has no cell_name or it is old_cell_name
    already."""
    from taperloop.size import Spec
    install(monkeypatch, Spec, "cell_name", old_cell_name, "the old, rounding namer")


def rounding_formatter(monkeypatch) -> None:
    """Deliberate test bug: a name field rounded to one decimal.  Replaces ``size.name_value`` by
    a formatter that writes a value below 1 in pico units (times 1e12), any other as it is, with
    one decimal and ``p`` for the point (750 fF and 800 fF are both ``0p8``); raises ValueError
    when size has no name_value or it is a broken version already."""
    from taperloop import size
    install(monkeypatch, size, "name_value",
            lambda v, what="", prefix=True: f"{v * (1e12 if v < 1 else 1):.1f}".replace(".", "p"),
            "a name field rounded to one decimal")


def g_formatter(monkeypatch) -> None:
    """Deliberate test bug: a name field written ``{v:g}`` (``1e-12``, ``0.3``: a '-' and a '.'
    no cell name may hold).  Replaces ``size.name_value`` by that formatter; raises ValueError
    when size has no name_value or it is a broken version already."""
    from taperloop import size
    install(monkeypatch, size, "name_value", lambda v, what="", prefix=True: f"{v:g}",
            "a name field written {v:g}")
