"""The row library: every cell's builder, in one ordered registry."""
from __future__ import annotations

import threading

import klayout.db as kdb

from .base import CellDef, POWER
from .logic import buffer, inverter
from .phys import decap, fill, tap
from .shifters import level_dn, level_up_cc, level_up_cm, level_up_iso
from .ties import tie

BUILDERS = {
    "tl_lv_inv_1": lambda ly: inverter(ly, "lv", 1),
    "tl_lv_inv_2": lambda ly: inverter(ly, "lv", 2),
    "tl_lv_inv_4": lambda ly: inverter(ly, "lv", 4),
    "tl_lv_buf_2": lambda ly: buffer(ly, "lv", 2),
    "tl_hv_inv_1": lambda ly: inverter(ly, "hv", 1),
    "tl_hv_inv_2": lambda ly: inverter(ly, "hv", 2),
    "tl_hv_inv_4": lambda ly: inverter(ly, "hv", 4),
    "tl_hv_inv_8": lambda ly: inverter(ly, "hv", 8),
    "tl_hv_inv_16": lambda ly: inverter(ly, "hv", 16),
    "tl_hv_buf_4": lambda ly: buffer(ly, "hv", 4),
    "tl_lv_tiehi": lambda ly: tie(ly, "lv", "hi"),
    "tl_lv_tielo": lambda ly: tie(ly, "lv", "lo"),
    "tl_hv_tiehi": lambda ly: tie(ly, "hv", "hi"),
    "tl_hv_tielo": lambda ly: tie(ly, "hv", "lo"),
    "tl_tap": tap,
    "tl_fill_1": lambda ly: fill(ly, 1),
    "tl_fill_2": lambda ly: fill(ly, 2),
    "tl_fill_4": lambda ly: fill(ly, 4),
    "tl_lv_decap_4": lambda ly: decap(ly, "lv"),
    "tl_hv_decap_4": lambda ly: decap(ly, "hv"),
    "tl_ls_up_cc": level_up_cc,
    "tl_ls_up_cm": level_up_cm,
    "tl_ls_up_iso": level_up_iso,
    "tl_ls_dn": level_dn,
}

CELL_NAMES = list(BUILDERS)


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = 0.001
    return ly


def build(name: str, layout: kdb.Layout | None = None) -> CellDef:
    if name not in BUILDERS:
        raise KeyError(f"unknown cell {name!r}; known: {', '.join(CELL_NAMES)}")
    layout = layout or new_layout()
    c = BUILDERS[name](layout)
    c.layout = layout
    return c


_DEFS: dict = {}
_DEFS_LOCK = threading.Lock()


def cell_def(name: str) -> CellDef:
    """The cell as ``build(name)`` draws it, drawn once per builder and shared by every caller:
    for reading its pins, devices, function and outline, never for changing its layout (a
    driver registered again under its name is drawn again)."""
    if name not in BUILDERS:
        raise KeyError(f"unknown cell {name!r}; known: {', '.join(CELL_NAMES)}")
    key = (name, BUILDERS[name])
    with _DEFS_LOCK:
        if key not in _DEFS:
            _DEFS[key] = build(name)
        return _DEFS[key]


def build_all(layout: kdb.Layout | None = None) -> dict[str, CellDef]:
    layout = layout or new_layout()
    return {n: build(n, layout) for n in CELL_NAMES}


__all__ = ["CellDef", "POWER", "BUILDERS", "CELL_NAMES", "build", "build_all", "cell_def", "new_layout"]
