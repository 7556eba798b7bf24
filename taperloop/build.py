"""Build cells from source into build/: GDS per cell, a library GDS, schematics, Verilog,
and the tap-sandwich test benches used by DRC and LVS.

``BUILD`` is ``build/`` in the checkout unless the environment variable ``TAPERLOOP_BUILD``
names another folder (read once, at import): a process started with it keeps its caches
(build/pex, ...) and runs apart from a shared build/, e.g. ``make bench`` from empty caches.
(Not ``TL_BUILD``: that names the block's views folder in the OpenROAD flow's make call.)  The
simulation cache, ``spice.ngspice.SIM``, is set on its own (``build/sim`` of the checkout)."""
from __future__ import annotations

import os
import threading
from pathlib import Path

import klayout.db as kdb

from .cells import CELL_NAMES, CellDef, build, build_all, new_layout
from .tech import T, um
from .views import netlist, verilog

ROOT = Path(__file__).resolve().parent.parent
BUILD_ENV = "TAPERLOOP_BUILD"
BUILD = Path(os.environ[BUILD_ENV]).absolute() if os.environ.get(BUILD_ENV) else ROOT / "build"


def gds_options() -> kdb.SaveLayoutOptions:
    """GDS without timestamps: the same source writes the same bytes (cache keys hash them)."""
    o = kdb.SaveLayoutOptions()
    o.format = "GDS2"
    o.gds2_write_timestamps = False
    return o


def write_whole(path: Path, write) -> Path:
    """``write(tmp)`` into a file of this process and thread beside ``path``, then moved onto
    ``path`` at once: a reader (a cache key hashing the file, a tool) sees the old file or the new
    one, never half of one, however many threads write the same bench."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    write(tmp)
    os.replace(tmp, path)
    return path


def write_gds(cell: kdb.Cell, path: Path) -> Path:
    return write_whole(path, lambda tmp: cell.write(str(tmp), gds_options()))


def write_cell_gds(c: CellDef, path: Path) -> Path:
    return write_gds(c.cell, path)


def bench_cells(name: str) -> list[str]:
    """The row a cell is checked in.  A cell with devices sits between two taps.  A cell
    without devices is checked next to an lv and an hv inverter whose bodies it must not
    disturb; the tap's bench has no other tap, so the inverters' bodies hang on its ties."""
    from .cells import cell_def
    if name == "tl_tap":
        return ["tl_fill_2", "tl_lv_inv_1", "tl_tap", "tl_hv_inv_1", "tl_fill_2"]
    if not cell_def(name).devices:
        return ["tl_tap", name, "tl_lv_inv_1", name, "tl_hv_inv_1", name, "tl_tap"]
    return ["tl_tap", name, "tl_tap"]


def make_row(names: list[str], top_name: str, mirror: bool = False, flat: bool = True):
    """Abut cells left to right in one row; returns (layout, top cell, [(CellDef, x)])."""
    ly = new_layout()
    defs: dict[str, CellDef] = {}
    top = ly.create_cell(top_name)
    x, placed = 0, []
    for n in names:
        if n not in defs:
            defs[n] = build(n, ly)
        c = defs[n]
        t = kdb.Trans(kdb.Trans.M0 if mirror else kdb.Trans.R0, kdb.Vector(x, um(T.height) if mirror else 0))
        top.insert(kdb.CellInstArray(c.cell.cell_index(), t))
        placed.append((c, x))
        x += um(c.width)
    if flat:
        top.flatten(True)
    return ly, top, placed


def _suffix_labels(ly: kdb.Layout, top: kdb.Cell, placed, nets_of) -> None:
    """In a flat row, give the signal labels of the k-th device cell the suffix _k."""
    count = 0
    for c, x in placed:
        if not c.devices:
            continue
        if count:
            x0, x1 = x, x + um(c.width)
            for li in ly.layer_indexes():
                for sh in top.shapes(li).each():
                    if sh.is_text() and x0 <= sh.text.x < x1 and sh.text.string in nets_of(c):
                        sh.text = kdb.Text(f"{sh.text.string}_{count}", sh.text.trans)
        count += 1


def sandwich(name: str, out_dir: Path, mirror: bool = False) -> tuple[Path, Path, str]:
    """The cell's bench row (see bench_cells) as flat GDS and CDL, topcell ``<cell>_tb``."""
    names = bench_cells(name)
    ly, top, placed = make_row(names, f"{name}_tb", mirror)
    sig = lambda c: set(c.inputs) | set(c.outputs)
    _suffix_labels(ly, top, placed, sig)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{top.name}.gds"
    write_gds(top, gds)
    text = netlist.bench(top.name, [c for c, _ in placed])
    cdl = write_whole(out_dir / f"{top.name}.cdl", lambda tmp: tmp.write_text(text))
    return gds, cdl, top.name


def build_library(out: Path = BUILD) -> dict[str, CellDef]:
    ly = new_layout()
    cells = build_all(ly)
    gdir = out / "gds"
    for c in cells.values():
        write_cell_gds(c, gdir / f"{c.name}.gds")
    lib = ly.create_cell("tl_lib")
    x = 0
    for c in cells.values():
        lib.insert(kdb.CellInstArray(c.cell.cell_index(), kdb.Trans(x, 0)))
        x += um(c.width) + um(T.site_w) * 2
    write_gds(lib, gdir / "tl_lib.gds")
    ndir = out / "netlist"
    ndir.mkdir(parents=True, exist_ok=True)
    for c in cells.values():
        (ndir / f"{c.name}.cdl").write_text(netlist.subckt(c, "cdl"))
    (ndir / "tl.cdl").write_text(netlist.library(list(cells.values()), "cdl"))
    (ndir / "tl.spice").write_text(netlist.library(list(cells.values()), "spice"))
    (ndir / "tl.v").write_text(verilog.library(list(cells.values())))
    return cells


__all__ = ["build_library", "sandwich", "CELL_NAMES", "BUILD", "ROOT"]
