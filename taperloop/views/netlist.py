"""Schematic netlists (CDL for LVS, SPICE for simulation) written from each cell's devices.

The devices come from the cell's topology and sizes (``CellDef.devices``), never from its
layout.
"""
from __future__ import annotations

from ..cells.base import CellDef


def _fmt_um(x: float) -> str:
    return f"{x:.3f}u"


def subckt(c: CellDef, style: str = "cdl") -> str:
    lines = []
    if style == "cdl":
        lines.append(f"* {c.name}: {c.family}{' ' + c.domain if c.domain else ''}")
    lines.append(f".SUBCKT {c.name} {' '.join(c.pins)}")
    if style == "cdl":
        pinfo = " ".join([f"{p}:I" for p in c.inputs] + [f"{p}:O" for p in c.outputs] +
                         [f"{p}:B" for p in ("VDD", "VDDH", "VSS")])
        lines.append(f"*.PININFO {pinfo}")
    for d in c.devices:
        lines.append(f"{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} "
                     f"W={_fmt_um(d['w'])} L={_fmt_um(d['l'])} ng={d['nf']} m=1"
                     if style == "cdl" else
                     f"X{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} "
                     f"w={_fmt_um(d['w'])} l={_fmt_um(d['l'])} ng={d['nf']}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def library(cells: list[CellDef], style: str = "cdl") -> str:
    head = "* ig-taperloop row library schematics, written from topology and sizes\n"
    return head + "\n".join(subckt(c, style) for c in cells)


def bench(name: str, row: list[CellDef], style: str = "cdl") -> str:
    """Schematic of a checked row: one instance of every cell with devices, the k-th one's
    signal nets suffixed _k (as the bench layout's labels are); cells without devices add
    nothing.  The bench's pins are those nets and the three supplies."""
    seen, subs, inst, pins = set(), [], [], []
    k = 0
    for c in row:
        if not c.devices:
            continue
        if c.name not in seen:
            seen.add(c.name)
            subs.append(subckt(c, style))
        sfx = f"_{k}" if k else ""
        nets = [f"{p}{sfx}" for p in list(c.inputs) + list(c.outputs)] + ["VDD", "VDDH", "VSS"]
        pins += [n for n in nets if n not in pins]
        inst.append(f"X{k} {' '.join(nets)} {c.name}")
        k += 1
    pins = [p for p in pins if p not in ("VDD", "VDDH", "VSS")] + ["VDD", "VDDH", "VSS"]
    body = [f".SUBCKT {name} {' '.join(pins)}"] + inst + [".ENDS"]
    return "".join(subs) + "\n".join(body) + "\n"
