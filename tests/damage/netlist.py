"""Deliberate test bugs in a CDL / SPICE netlist: one device's W or L scaled, or two ports of
one subcircuit swapped.  Each reads ``src`` and writes the damaged copy to ``out``; everything
else in the netlist stays as it was.  Each raises ValueError, naming what it looked for, when
the netlist has nothing of that kind to change."""
from __future__ import annotations

import re
from pathlib import Path

from taperloop.spice.probe import devices, joined_lines

_PARAM = {"W": "w", "L": "l"}


def _write(out: Path, lines: list[str]) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def scale_device(src: Path, out: Path, device: str, param: str, factor: float) -> tuple[float, float]:
    """Deliberate test bug: one device of another size.  Multiplies ``param`` ("W" or "L") of
    the one device named ``device`` by ``factor`` (not 1).  The new value is written in metres with every digit a float holds (repr), so a change of a
    part per million is not rounded away by the 0.001u of the source.  Returns (old, new),
    metres."""
    lines = joined_lines(Path(src).read_text())
    hits = [m for m in devices("\n".join(lines)) if m.name == device]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} devices named {device} in {src}")
    old = getattr(hits[0], _PARAM[param])
    new = old * factor
    if new == old:
        raise ValueError(f"{param} of {device} times {factor} is {old!r} still: nothing changes")
    key = re.compile(rf"^{param}=", re.IGNORECASE)
    tokens = lines[hits[0].line].split()
    tokens = [f"{param}={new!r}" if key.match(t) else t for t in tokens]
    lines[hits[0].line] = " ".join(tokens)
    _write(out, lines)
    return old, new


def swap_ports(src: Path, out: Path, subckt: str, a: str, b: str) -> Path:
    """Deliberate test bug: two ports exchanged.  Swaps the ports ``a`` and ``b`` on the
    ``.SUBCKT subckt`` line; its body and every instance of it stay as they were, so the
    instances now connect each net to the other port."""
    lines = joined_lines(Path(src).read_text())
    heads = [i for i, s in enumerate(lines) if s.split()[:2] and s.split()[0].upper() == ".SUBCKT"
             and s.split()[1] == subckt]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} .SUBCKT {subckt} lines in {src}")
    tokens = lines[heads[0]].split()
    if a == b or a not in tokens[2:] or b not in tokens[2:]:
        raise ValueError(f"no two ports {a} and {b} on .SUBCKT {subckt} in {src}")
    ia, ib = tokens.index(a, 2), tokens.index(b, 2)
    tokens[ia], tokens[ib] = tokens[ib], tokens[ia]
    lines[heads[0]] = " ".join(tokens)
    return _write(out, lines)
