"""A sized driver as a row cell: the DriverSpec for the layout generator, and its views
(GDS, CDL, LEF, Verilog, Liberty) written into a run folder.  The design record
(``design_record``: drvreport's record plus the shifter's inner inverter) holds every size the
generator reads, so ``spec_from_design`` draws exactly the same cell from it again."""
from __future__ import annotations

import math
from pathlib import Path

from .cells import build, cell_def
from .cells.driver import DriverSpec, InvSize, ShifterSize, register
from .models.ls_fit import INV as LS_INV
from .size import Design

LS_INV_L = 0.13             # the shifter's inner lv inverter: one finger of LS_INV at L 0.13 um


def ls_inverter() -> InvSize:
    return InvSize("lv", LS_INV[0], LS_INV[1], 1, LS_INV_L)


def to_spec(d: Design, name: str) -> DriverSpec:
    def inv(o):
        return InvSize(o.domain, o.wn, o.wp, o.nf, o.l)

    sh = None
    if d.shifter is not None:
        g = d.shifter.geom
        sh = ShifterSize(inv=ls_inverter(), wn=g["wn"], nfn=g["nfn"], wp=g["wp"], l=g["l"])
    return DriverSpec(name, tuple(inv(o) for o in d.front), sh, tuple(inv(o) for o in d.back))


def _inv_record(s: InvSize) -> dict:
    return dict(domain=s.domain, wn_um=s.wn, wp_um=s.wp, nf=s.nf, l_um=s.l)


def design_record(d: Design, name: str) -> dict:
    """drvreport's record of the design, with what it leaves out that the generator reads (the
    shifter's inner inverter), numbers as plain ints and floats."""
    from .drvreport import as_json
    rec = as_json(d, name, None)
    spec = to_spec(d, name)
    for row in rec["stages"]:
        if row["stage"] == "shifter":
            row["latch_nfn"] = int(row["latch_nfn"])
            row["inv"] = _inv_record(spec.shifter.inv)
        elif "nf" in row:
            row["nf"] = int(row["nf"])
    return rec


class DesignRecordError(ValueError):
    """A design record the generator cannot be given: a field missing or of the wrong type."""


def _field(row: dict, key: str, kind, where: str):
    if not isinstance(row, dict) or key not in row:
        raise DesignRecordError(f"{where}: field {key!r} missing")
    v = row[key]
    if kind is str:
        ok = isinstance(v, str)
    elif kind is int:
        ok = isinstance(v, int) and not isinstance(v, bool)
    else:
        ok = isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
    if not ok:
        what = {str: "a string", int: "an integer"}.get(kind, "a number")
        raise DesignRecordError(f"{where}: field {key!r} is {v!r}, not {what}")
    return v


def _inv_from(row: dict, where: str) -> InvSize:
    return InvSize(_field(row, "domain", str, where), _field(row, "wn_um", float, where),
                   _field(row, "wp_um", float, where), _field(row, "nf", int, where), _field(row, "l_um", float, where))


def spec_from_design(design: dict, name: str | None = None) -> DriverSpec:
    """The DriverSpec of a design record (``design_record``): the same cell ``to_spec`` gives for
    the Design it was written from.  DesignRecordError names a missing or malformed field."""
    if not isinstance(design, dict):
        raise DesignRecordError("design: not a record")
    name = name or _field(design, "cell", str, "design")
    stages = design.get("stages")
    if not isinstance(stages, list) or not stages:
        raise DesignRecordError("design: field 'stages' missing or empty")
    front, back, sh = [], [], None
    for i, row in enumerate(stages):
        where = f"design stage {i + 1}"
        kind = _field(row, "stage", str, where)
        if kind == "shifter":
            if not isinstance(row.get("inv"), dict):
                raise DesignRecordError(f"{where}: field 'inv' (the shifter's inner inverter) missing")
            sh = ShifterSize(_inv_from(row["inv"], f"{where} (shifter inverter)"),
                             _field(row, "latch_wn_um", float, where), _field(row, "latch_nfn", int, where),
                             _field(row, "latch_wp_um", float, where), _field(row, "latch_l_um", float, where))
        elif kind.startswith("front "):
            front.append(_inv_from(row, where))
        elif kind.startswith("back "):
            back.append(_inv_from(row, where))
        else:
            raise DesignRecordError(f"{where}: stage {kind!r} is neither front, shifter nor back")
    return DriverSpec(name, tuple(front), sh, tuple(back))


def generate(d: Design, name: str) -> str:
    """Register the design's cell under ``name`` (buildable, extractable, checkable by name)."""
    return register(to_spec(d, name))


def draw(spec: DriverSpec):
    """The driver of ``spec`` drawn in a layout of its own, without registering its name (a
    DriverDef that keeps its layout alive)."""
    from .cells import new_layout
    from .cells.driver import driver
    ly = new_layout()
    c = driver(ly, spec)
    c.layout = ly
    return c


def write_gds(name: str, path: Path, cell=None) -> Path:
    """The GDS of the registered cell ``name`` (or of the CellDef ``cell``)."""
    from .build import write_gds as _w
    c = cell or cell_def(name)      # keep the CellDef (and its layout) alive while writing
    return _w(c.cell, path)


def write_cdl(name: str, path: Path, cell=None) -> Path:
    from .views import netlist
    path.write_text(netlist.subckt(cell or cell_def(name), "cdl"))
    return path


def write_lef(name: str, path: Path) -> Path:
    from .views.lef import macro_lef, site_lef
    head = ('VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
            "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n")
    path.write_text(head + site_lef() + "\n" + macro_lef(cell_def(name)) + "\nEND LIBRARY\n")
    return path


def write_verilog(name: str, path: Path, power_pins: bool = True) -> Path:
    """The cell's behavioural model: power pins under USE_POWER_PINS as the library's ``tl.v``,
    or (``power_pins=False``) none at all."""
    from .views import verilog
    what = "generated driver, behavioural model" + ("" if power_pins else " without power pins")
    path.write_text(verilog.header(what) + verilog.module(cell_def(name), power_pins))
    return path


# --- Liberty -------------------------------------------------------------------------------
FAST_SLEW_NS = 0.05                 # a logic cell's edge at the driver's input
DEFAULT_SLEWS = (0.05, 0.3, 2.0)    # a driver whose input edge is not known (the block's, hand-sized)


def round_up(x: float, digits: int = 2) -> float:
    """``x`` rounded up to ``digits`` significant digits (474.3 -> 480)."""
    step = 10.0 ** (math.floor(math.log10(x)) - digits + 1)
    return float(f"{math.ceil(x / step - 1e-9) * step:.{digits}g}")


def input_edge_ns(d) -> float | None:
    """The model's 10-90 % edge at A (2.2 R_s C_in with the fit's source factor), the greatest of
    rise and fall at the six points; None for a design without the sizing's transitions."""
    trs = getattr(d, "tau_front", None)
    trs = trs if trs is not None else getattr(d, "tau_back", None)
    if trs is None:
        return None
    return float(max(max(trs[0][0]), max(trs[1][0])))


def slews_covering(edge_ns: float) -> list[float]:
    """Three input slews (ns) that reach the driver's real input edge: a logic cell's edge, the
    real edge rounded up, and twice that (sorted; doubled again where two coincide)."""
    e = round_up(edge_ns)
    pts = {FAST_SLEW_NS, e, 2 * e}
    top = 2 * e
    while len(pts) < 3:
        top *= 2
        pts.add(top)
    return sorted(pts)


def lib_grid(d, edge_ns: float | None = None) -> tuple[list[float], list[float]]:
    """Input slews (ns) and loads (pF) where the driver is used: the slews reach its input edge
    (``edge_ns`` if given, else the model's), the loads are C_L / 2, C_L and 2 C_L."""
    cl = d.spec.cl * 1e12
    edge = edge_ns if edge_ns is not None else input_edge_ns(d)
    slews = list(DEFAULT_SLEWS) if edge is None else slews_covering(edge)
    return slews, [round(cl / 2, 4), round(cl, 4), round(cl * 2, 4)]


def lib_points() -> list[tuple[str, float]]:
    """The (corner, temperature) points the library's Liberty ships (lib/tl_<corner>_<T>.lib)."""
    from .spice.char import LIB_CORNERS, LIB_TEMPS
    return [(c, t) for c in LIB_CORNERS for t in LIB_TEMPS]


def lib_stem(name: str, corner: str, temp: float) -> str:
    from .spice.ngspice import temp_tag
    return f"{name}_{corner}_{temp_tag(temp)}"


def lib_text(name: str, corner: str, temp: float, slews, loads, pts: list[dict], leakage: dict) -> str:
    """One corner's Liberty of the driver from its table points (slews x loads, row-major) and its
    leakage at each input state (characterise.cell_leakage)."""
    from .spice.char import cell_domains, template_name
    from .views import liberty
    c = cell_def(name)
    tmpl = f"{template_name(cell_domains(c))}_{name}"
    text = liberty.header(lib_stem(name, corner, temp), corner, temp, {tmpl: (slews, loads)})
    text += liberty.logic_cell(c, pts, slews, loads, tmpl, corner=corner, temp=temp, leakage=leakage) + "}\n"
    liberty.parse(text)
    return text


def write_lib(name: str, d, path: Path, corner: str = "tt", temp: float = 27, grid=None) -> Path:
    """Liberty at one corner, characterised from the extracted cell (``grid``: (slews, loads),
    default ``lib_grid(d)``)."""
    from .characterise import cell_leakage
    from .spice.char import characterise
    slews, loads = grid or lib_grid(d)
    pts = characterise(name, corner, temp, slews=slews, loads=loads)
    path.write_text(lib_text(name, corner, temp, slews, loads, pts, cell_leakage(name, corner, temp)))
    return path


def write_libs(name: str, grid, out: Path, pool) -> dict[str, Path]:
    """Liberty at every point the library ships, ``<name>_<corner>_<T>.lib``: one deck per
    (corner, temperature, slew), all through ``pool`` at once, then a leakage deck per (corner,
    temperature); {stem: path}."""
    from .characterise import cell_leakage
    from .extract import extract_cell
    from .spice.char import characterise
    slews, loads = grid
    extract_cell(name)              # once, before the decks ask for it
    tasks = [(c, t, s) for c, t in lib_points() for s in slews]
    pts = dict(zip(tasks, pool(lambda x: characterise(name, x[0], x[1], slews=[x[2]], loads=loads), tasks)))
    leaks = dict(zip(lib_points(), pool(lambda x: cell_leakage(name, *x), lib_points())))
    files = {}
    for c, t in lib_points():
        stem = lib_stem(name, c, t)
        text = lib_text(name, c, t, slews, loads, [p for s in slews for p in pts[(c, t, s)]], leaks[(c, t)])
        files[stem] = out / f"{stem}.lib"
        files[stem].write_text(text)
    return files


def views(d: Design, name: str, out: Path, lib: bool = True) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    files = dict(gds=write_gds(name, out / f"{name}.gds"), cdl=write_cdl(name, out / f"{name}.cdl"),
                 lef=write_lef(name, out / f"{name}.lef"))
    if lib:
        files["lib"] = write_lib(name, d, out / f"{name}.lib")
    return files


__all__ = ["to_spec", "generate", "views", "design_record", "spec_from_design", "draw", "lib_grid",
           "write_libs", "write_verilog"]
