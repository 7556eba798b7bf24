"""Behavioural Verilog models of the row cells (power pins under USE_POWER_PINS, or none)."""
from __future__ import annotations

from ..cells.base import CellDef


def header(what: str = "behavioural models") -> str:
    return f"// ig-taperloop row library: {what}\n`timescale 1ns/1ps\n\n"


def module(c: CellDef, power_pins: bool = True) -> str:
    """One cell's module; its power pins (VDD, VDDH, VSS) under `ifdef USE_POWER_PINS, or
    (``power_pins=False``) left out."""
    ports = list(c.inputs) + list(c.outputs)
    lines = [f"module {c.name} ("]
    decl = ["`ifdef USE_POWER_PINS", "  inout VDD,", "  inout VDDH,", "  inout VSS" + ("," if ports else ""),
            "`endif"] if power_pins else []
    body = [f"  input {p}" for p in c.inputs] + [f"  output {p}" for p in c.outputs]
    lines += decl + [",\n".join(body)] if body else decl
    lines.append(");")
    for o, expr in c.function.items():
        lines.append(f"  assign {o} = {expr};")
    lines.append("endmodule")
    return "\n".join(l for l in lines if l != "") + "\n"


def library(cells: list[CellDef]) -> str:
    return header() + "\n".join(module(c) for c in cells)
