"""What every row cell carries: its layout, its schematic (from topology and sizes) and its
logic function (for the Verilog model)."""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

POWER = ("VDD", "VDDH", "VSS")


@dataclass
class CellDef:
    name: str
    family: str                       # inv, buf, tie, tap, fill, decap
    domain: str | None                # lv, hv or None (both)
    inputs: tuple = ()
    outputs: tuple = ()
    function: dict = field(default_factory=dict)   # output -> verilog expression
    devices: list = field(default_factory=list)    # schematic devices (see Stage.devices)
    width: float = 0.0
    cell: kdb.Cell | None = None
    note: str = ""
    layout: kdb.Layout | None = field(default=None, repr=False)   # keeps the cell alive
    links: list = field(default_factory=list, repr=False)         # inner-net straps (x0,y0,x1,y1)
    in_domain: str | None = None      # level shifters: the input's and the output's domain
    out_domain: str | None = None

    def domain_of(self, pin: str) -> str:
        if pin in self.inputs:
            return self.in_domain or self.domain
        return self.out_domain or self.domain

    @property
    def pins(self) -> tuple:
        return tuple(self.inputs) + tuple(self.outputs) + POWER

    @property
    def area(self) -> float:
        from ..tech import T
        return self.width * T.height
