"""Characterisation of the row cells from their extracted netlists: NLDM tables per
(corner, temperature), pin capacitance (leakage: spice.bench.leak_deck, settled)."""
from __future__ import annotations

from ..cells import cell_def
from ..extract import extract_cell
from .bench import Arc, settled_points, window

# index grids (ns, pF): cover a front end (lv) and a back end driving up to 5 pF (hv)
GRIDS = {
    "lv": dict(slews=[0.01, 0.03, 0.08, 0.2, 0.5, 1.2, 3.0],
               loads=[0.001, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3]),
    "hv": dict(slews=[0.02, 0.06, 0.15, 0.4, 1.0, 2.5, 6.0],
               loads=[0.002, 0.01, 0.04, 0.15, 0.5, 1.5, 5.0]),
}
LIB_CORNERS = ("tt", "ss")
LIB_TEMPS = (-40, 27, 125)


ARC_FAMILIES = ("inv", "buf", "ls", "drv")


def cell_domains(c) -> tuple[str, str]:
    """(input domain, output domain)."""
    return c.domain_of(c.inputs[0]), c.domain_of(c.outputs[0])


def template_name(doms: tuple[str, str]) -> str:
    return f"tl_{doms[0]}" if doms[0] == doms[1] else f"tl_{doms[0]}_{doms[1]}"


def logic_arc(c, pin: str | None = None) -> Arc:
    (out,) = c.outputs
    return Arc(pin or c.inputs[0], out, positive=not c.function[out].startswith("~"))


def output_width(c) -> float:
    """Smallest per-finger-summed width of the output stage (for the time window)."""
    last = [d for d in c.devices if d["d"] in c.outputs]
    return min(d["w"] for d in last)


def characterise(name: str, corner: str, temp: float, engine: str = "kpex",
                 slews=None, loads=None, pin: str | None = None, tmax: float | None = None) -> list[dict]:
    """Table points of one arc (list over slews x loads, row-major); other inputs held high.
    One deck per input slew (its loads side by side): the copies in a deck share their input
    edge, so ngspice's steps near it serve them all, and no deck waits on another slew's edges."""
    c = cell_def(name)
    if c.family not in ARC_FAMILIES:
        raise ValueError(f"{name} has no timing arc")
    doms = cell_domains(c)
    slews = slews or GRIDS[doms[0]]["slews"]
    loads = loads or GRIDS[doms[1]]["loads"]
    sub, ports = extract_cell(name, engine)
    arc = logic_arc(c, pin)
    holds = {o: 1.2 if c.domain_of(o) == "lv" else 3.3 for o in c.inputs if o != arc.pin}
    out = []
    for s in slews:
        pts = [(s * 1e-9, l * 1e-12) for l in loads]
        out += _points(sub, ports, name, c, doms, arc, pts, corner, temp, holds, tmax)
    return out


def _points(sub, ports, name, c, doms, arc, pts, corner, temp, holds, tmax) -> list[dict]:
    """One deck of ``pts``; its window tripled until every output settles (at most 3 times)."""
    half = window(doms[1], output_width(c), [p[0] for p in pts], [p[1] for p in pts])
    res = settled_points(sub, ports, f"{name}_x", doms, arc, pts, corner, temp, half, f"{name} {corner} {temp}C",
                         holds=holds, tmax=tmax)
    for r in res:
        r["slew"], r["load"] = r["slew"] * 1e9, r["load"] * 1e12
    return res
