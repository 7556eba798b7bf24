"""LEF view of the row library (abstracts taken from the layout) and a checker for it.

Pins come from the ``.pin`` shapes whose ``.text`` label names the net, plus (signal pins) the
Metal1/Metal2 joined to them through Via1; obstructions are all remaining Metal1/Metal2 drawing.  All coordinates are printed in um with 3 decimals,
so a regeneration is byte-identical.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from ..cells.base import CellDef
from ..tech import LAYERS, T

SITE = "tl_site"
METALS = ("Metal1", "Metal2")
POWER_USE = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
RAILS = ("VDD", "VSS")


# --- numbers -------------------------------------------------------------------------
def _f(v: float) -> str:
    s = f"{v:.3f}"
    return "0.000" if s == "-0.000" else s


def _dbu(ly: kdb.Layout, v: int) -> str:
    return _f(v * ly.dbu)


# --- layout extraction ------------------------------------------------------------------
def _li(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*LAYERS[name])


def drawn(c: CellDef, metal: str) -> kdb.Region:
    """Merged drawing of ``metal`` in the cell (hierarchy flattened)."""
    ly = c.cell.layout()
    return kdb.Region(c.cell.begin_shapes_rec(_li(ly, metal))).merged()


def pin_region(c: CellDef, metal: str, net: str) -> kdb.Region:
    """Union of the ``metal.pin`` shapes holding a ``metal.text`` label ``net``."""
    ly = c.cell.layout()
    pins = kdb.Region(c.cell.begin_shapes_rec(_li(ly, f"{metal}.pin")))
    pins.merged_semantics = False
    texts = kdb.Texts(c.cell.begin_shapes_rec(_li(ly, f"{metal}.text")))
    labels = texts.with_text(net, False)
    hit = pins.interacting(labels)
    hit.merged_semantics = True
    return hit.merged()


def pin_metal(c: CellDef, net: str) -> dict[str, kdb.Region]:
    """Per metal: the pin shapes of ``net`` and, for a signal pin, all Metal1/Metal2 joined to
    them through Via1.  That metal is the pin's own net: written as OBS it can cover the only
    access to the pin (the shifters' inputs are reached by a Metal2 of their own net right
    over the Metal1 pin, and OpenROAD found no access point, DRT-0073).  Supply pins stay
    as drawn with labels (rails and the VDDH track)."""
    out = {m: pin_region(c, m, net) for m in METALS}
    if net in POWER_USE:
        return out
    ly = c.cell.layout()
    metal = {m: drawn(c, m) for m in METALS}
    via = kdb.Region(c.cell.begin_shapes_rec(_li(ly, "Via1")))
    m1, m2 = metal["Metal1"].interacting(out["Metal1"]), metal["Metal2"].interacting(out["Metal2"])
    while True:
        v = via.interacting(m1) + via.interacting(m2)
        n1, n2 = m1 + metal["Metal1"].interacting(v), m2 + metal["Metal2"].interacting(v)
        n1.merge()
        n2.merge()
        if n1.area() == m1.area() and n2.area() == m2.area():
            break
        m1, m2 = n1, n2
    return {"Metal1": (out["Metal1"] + m1).merged(), "Metal2": (out["Metal2"] + m2).merged()}


def all_pins(c: CellDef, metal: str) -> kdb.Region:
    out = kdb.Region()
    for net in c.pins:
        out += pin_metal(c, net)[metal]
    return out.merged()


def boxes(region: kdb.Region) -> list[kdb.Box]:
    """Exact decomposition of a Manhattan region into boxes, sorted."""
    parts = region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    out = []
    for p in parts.each():
        if not p.is_box():
            raise ValueError(f"non-Manhattan piece {p} cannot be written as RECT")
        out.append(p.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


# --- writers -------------------------------------------------------------------------
def site_lef() -> str:
    return (f"SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
            f"  SIZE {_f(T.site_w)} BY {_f(T.height)} ;\nEND {SITE}\n")


def macro_class(name: str) -> str:
    if name.startswith("tl_fill_"):
        return "CORE SPACER"
    if name == "tl_tap":
        return "CORE WELLTAP"
    if "tiehi" in name:
        return "CORE TIEHIGH"
    if "tielo" in name:
        return "CORE TIELOW"
    return "CORE"


def direction(c: CellDef, pin: str) -> str:
    if pin in c.inputs:
        return "INPUT"
    if pin in c.outputs:
        return "OUTPUT"
    return "INOUT"


def _rects(ly: kdb.Layout, region: kdb.Region, indent: str) -> list[str]:
    return [f"{indent}RECT {_dbu(ly, b.left)} {_dbu(ly, b.bottom)} "
            f"{_dbu(ly, b.right)} {_dbu(ly, b.top)} ;" for b in boxes(region)]


def pin_lef(c: CellDef, pin: str) -> str:
    """One PIN block, or "" when the cell has no shape for it."""
    ly = c.cell.layout()
    port = []
    shapes = pin_metal(c, pin)
    for metal in METALS:
        r = shapes[metal]
        if not r.is_empty():
            port += [f"      LAYER {metal} ;"] + _rects(ly, r, "        ")
    if not port:
        return ""
    head = [f"  PIN {pin}", f"    DIRECTION {direction(c, pin)} ;",
            f"    USE {POWER_USE.get(pin, 'SIGNAL')} ;"]
    if pin in RAILS:
        head.append("    SHAPE ABUTMENT ;")
    return "\n".join(head + ["    PORT"] + port + ["    END", f"  END {pin}"]) + "\n"


def obs_lef(c: CellDef) -> str:
    ly = c.cell.layout()
    body = []
    for metal in METALS:
        r = drawn(c, metal) - all_pins(c, metal)
        if not r.is_empty():
            body += [f"    LAYER {metal} ;"] + _rects(ly, r, "      ")
    return "\n".join(["  OBS"] + body + ["  END"]) + "\n" if body else ""


def macro_lef(c: CellDef) -> str:
    head = (f"MACRO {c.name}\n  CLASS {macro_class(c.name)} ;\n  FOREIGN {c.name} 0 0 ;\n"
            f"  ORIGIN 0 0 ;\n  SIZE {_f(c.width)} BY {_f(T.height)} ;\n"
            f"  SYMMETRY X Y ;\n  SITE {SITE} ;\n")
    pins = "".join(pin_lef(c, p) for p in c.pins)
    return head + pins + obs_lef(c) + f"END {c.name}\n"


def library_lef(defs: dict[str, CellDef]) -> str:
    head = ('VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
            "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n")
    macros = "\n".join(macro_lef(c) for c in defs.values())
    return head + site_lef() + "\n" + macros + "\nEND LIBRARY\n"


def write_lef(path: str | Path) -> Path:
    from ..cells import build_all
    p = Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(library_lef(build_all()))
    return p


# --- reader --------------------------------------------------------------------------
_TOKEN = re.compile(r"[^\s;]+|;")


_OWN_LINE = ("MACRO", "PIN", "PORT", "OBS", "END", "SITE", "UNITS")      # closed by the line's end


class LefError(ValueError):
    """LEF text that does not read as this module writes it: a statement that does not parse,
    a block without its END, a MACRO or PIN given twice, text after END LIBRARY or none."""


def _statements(text: str) -> list[tuple[int, list[str]]]:
    """LEF text as (line, tokens) statements; comments dropped, ';' closes one, and so does the
    end of a line that a MACRO, PIN, PORT, OBS, END, SITE or UNITS statement opens.  A statement
    still open at the end of the text (cut short) is an error naming its line."""
    stmts, cur, first = [], [], 0
    for n, line in enumerate(text.splitlines(), 1):
        for tok in _TOKEN.findall(line.split("#", 1)[0]):
            if not cur:
                first = n
            if tok == ";":
                stmts.append((first, cur))
                cur = []
            else:
                cur.append(tok)
        if cur and cur[0] in _OWN_LINE:
            stmts.append((first, cur))
            cur = []
    if cur:
        raise LefError(f"lef: line {first}: {' '.join(cur)!r} is not closed by ';' (the text ends there)")
    return stmts


class _Reader:
    """A cursor over the statements of a LEF text; each fault names the line it is at.  A block
    reader starts on its opening statement and leaves the cursor on its END."""

    def __init__(self, text: str):
        self.st, self.k = _statements(text), 0

    def fault(self, what: str) -> LefError:
        where = f"line {self.st[self.k][0]}" if self.k < len(self.st) else "the end of the text"
        return LefError(f"lef: {what} at {where}")

    def peek(self, inside: str) -> list[str]:
        if self.k >= len(self.st):
            raise self.fault(f"the text ends inside {inside} (cut short?)")
        return self.st[self.k][1] or [";"]

    def numbers(self, s: list[str], at: list[int], form: str) -> list[float]:
        """The numbers at positions ``at`` of statement ``s``, which must read as ``form``."""
        try:
            if len(s) != len(form.split()) or any(a != b for a, b in zip(s, form.split()) if b.isupper()):
                raise ValueError
            return [float(s[i]) for i in at]
        except ValueError:
            raise self.fault(f"{' '.join(s)!r} is not {form}") from None

    def block(self, end: list[str], inside: str, statement) -> None:
        """The statements after the cursor's through ``end``, each handed to ``statement`` (the
        cursor on it), which reads it (and any block it opens) and returns False for a statement
        it does not know."""
        self.k += 1
        while (s := self.peek(inside)) != end:
            if not statement(s):
                raise self.fault(f"{' '.join(s)!r} in {inside}, which ends with {' '.join(end)}")
            self.k += 1

    def shapes(self, inside: str) -> list[tuple]:
        """A PORT's or OBS's LAYER and RECT statements."""
        rects, layer = [], []

        def statement(s):
            if s[0] == "LAYER" and len(s) == 2:
                layer[:] = [s[1]]
            elif s[0] == "RECT" and layer:
                rects.append((layer[0], *self.numbers(s, [1, 2, 3, 4], "RECT x0 y0 x1 y1")))
            else:
                return False
            return True
        self.block(["END"], inside, statement)
        return rects

    def pin(self, macro: str, name: str) -> list[tuple]:
        rects = []

        def statement(s):
            if s == ["PORT"]:
                rects.extend(self.shapes(f"a PORT of PIN {name} of MACRO {macro}"))
            return s == ["PORT"] or s[0] in ("DIRECTION", "USE", "SHAPE")
        self.block(["END", name], f"PIN {name} of MACRO {macro}", statement)
        return rects

    def macro(self, name: str) -> dict:
        out = {"size": None, "pins": {}}

        def statement(s):
            if s[0] == "SIZE":
                out["size"] = tuple(self.numbers(s, [1, 3], "SIZE w BY h"))
            elif s[0] == "PIN" and len(s) == 2:
                if s[1] in out["pins"]:
                    raise self.fault(f"PIN {s[1]} of MACRO {name} given twice")
                out["pins"][s[1]] = self.pin(name, s[1])
            elif s == ["OBS"]:
                self.shapes(f"the OBS of MACRO {name}")
            else:
                return s[0] in ("CLASS", "FOREIGN", "ORIGIN", "SYMMETRY", "SITE")
            return True
        self.block(["END", name], f"MACRO {name}", statement)
        return out

    def library(self) -> dict:
        out: dict = {}

        def statement(s):
            if s[0] == "MACRO" and len(s) == 2:
                if s[1] in out:
                    raise self.fault(f"MACRO {s[1]} given twice")
                out[s[1]] = self.macro(s[1])
            elif s == ["UNITS"]:
                self.block(["END", "UNITS"], "UNITS", lambda u: u[0] == "DATABASE")
            elif s[0] == "SITE" and len(s) == 2:
                self.block(["END", s[1]], f"SITE {s[1]}", lambda u: u[0] in ("CLASS", "SYMMETRY", "SIZE"))
            else:
                return s[0] in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR")
            return True
        self.k -= 1                                      # the library opens with no statement
        self.block(["END", "LIBRARY"], "the library", statement)
        self.k += 1
        if self.k < len(self.st):
            raise self.fault("text after END LIBRARY")
        return out


def read_lef(text: str) -> dict:
    """macro -> {"size": (w, h) or None, "pins": {pin: [(layer, x0, y0, x1, y1), ...]}} of a LEF
    text as this module writes it (library_lef), read strictly: a statement that does not parse
    where it stands, a number that is not one, a block (MACRO, PIN, PORT, OBS, SITE, UNITS)
    without its END, a MACRO or PIN given twice, no END LIBRARY (a text cut short or empty) is a
    LefError naming the line and the block."""
    return _Reader(text).library()


def read_lef_file(path) -> dict:
    """read_lef of the LEF file at ``path``; a file that is not there is an error naming it."""
    p = Path(path)
    if not p.is_file():
        raise LefError(f"lef: no file {p}")
    return read_lef(p.read_text())


def read_lef_pins(text: str) -> dict[str, dict[str, list[tuple]]]:
    return {m: d["pins"] for m, d in read_lef(text).items()}


# --- checker -------------------------------------------------------------------------
def _rect_region(rects: list[tuple], layer: str) -> kdb.Region:
    r = kdb.Region()
    for lay, x0, y0, x1, y1 in rects:
        if lay == layer:
            r.insert(kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return r.merged()


def _check_size(c: CellDef, size) -> list[str]:
    if size is None:
        return [f"{c.name}: no SIZE"]
    if abs(size[0] - c.width) > 5e-4 or abs(size[1] - T.height) > 5e-4:
        return [f"{c.name}: SIZE {size[0]} BY {size[1]} != {c.width} BY {T.height}"]
    return []


def _check_pin(c: CellDef, pin: str, rects: list[tuple] | None) -> list[str]:
    bad = []
    for layer in sorted({r[0] for r in rects or []} - set(METALS)):
        bad.append(f"{c.name}/{pin}: LEF rect on unexpected layer {layer}")
    shapes = pin_metal(c, pin)
    for metal in METALS:
        lay = shapes[metal]
        if rects is None:
            if not lay.is_empty():
                bad.append(f"{c.name}/{pin}: pin missing from LEF ({metal} shape in layout)")
            continue
        lef = _rect_region(rects, metal)
        if not (lef ^ lay).is_empty():
            bad.append(f"{c.name}/{pin}: {metal} LEF rects differ from layout pin shapes")
        if not (lef - drawn(c, metal)).is_empty():
            bad.append(f"{c.name}/{pin}: {metal} LEF rect not on drawn {metal}")
    return bad


def check_lef_against_layout(lef_text: str, defs: dict[str, CellDef]) -> list[str]:
    lef = read_lef(lef_text)
    bad = []
    for name, c in defs.items():
        if name not in lef:
            bad.append(f"{name}: no MACRO in LEF")
            continue
        bad += _check_size(c, lef[name]["size"])
        pins = lef[name]["pins"]
        for pin in c.pins:
            bad += _check_pin(c, pin, pins.get(pin))
        for pin in sorted(set(pins) - set(c.pins)):
            bad.append(f"{name}/{pin}: LEF pin not a pin of the cell")
    for name in sorted(set(lef) - set(defs)):
        bad.append(f"{name}: MACRO in LEF not a cell of the library")
    return bad
