"""Current probes in an extracted netlist: the MOS devices of a subcircuit, and 0 V sources
put between a chosen group of devices and the supply (or VSS) net they sit on.

A probe turns "the energy a supply delivers" into "the charge through *these* devices", which
is what separates short-circuit from switched-capacitance charge: while a node falls, all the
current of the PMOS above it runs straight to ground (short-circuit); while it rises, all the
current of the NMOS below it does.  The probe port is added to the subcircuit's ports so the
bench measures ``i(V...)`` at the top level.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

_MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")


@dataclass
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float          # metres
    l: float
    line: int         # index of the (joined) line in the subckt

    @property
    def domain(self) -> str:
        return _MOS.match(self.model).group(1)

    @property
    def kind(self) -> str:
        return _MOS.match(self.model).group(2)


def joined_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations folded in."""
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


def subckt_blocks(cards: list[str]) -> list:
    """The cards in order, each ``.SUBCKT`` with its body and ``.ENDS`` as one block
    ``(head card, [body cards], ends card)``, every other card as itself (a str).  A ``.SUBCKT``
    without ``.ENDS`` is an error naming it."""
    out: list = []
    head, body = None, None
    for card in cards:
        t = card.split()
        key = t[0].upper() if t else ""
        if key == ".SUBCKT":
            head, body = card, []
        elif key == ".ENDS" and body is not None:
            out.append((head, body, card))
            head, body = None, None
        elif body is not None:
            body.append(card)
        else:
            out.append(card)
    if body is not None:
        raise ValueError(f"{' '.join(head.split()[:2])} has no .ENDS")
    return out


def _param(tokens: list[str], key: str) -> float:
    for t in tokens:
        if t.lower().startswith(key + "="):
            v = t.split("=", 1)[1].lower().rstrip("m")
            mult = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
            if v[-1:] in mult:
                return float(v[:-1]) * mult[v[-1]]
            return float(v)
    raise ValueError(f"no {key}= in {' '.join(tokens)}")


def devices(text: str) -> list[Mos]:
    out = []
    for i, line in enumerate(joined_lines(text)):
        t = line.split()
        if len(t) >= 6 and t[0][:1].upper() in "XM" and _MOS.match(t[5]):
            out.append(Mos(t[0], t[1], t[2], t[3], t[4], t[5], _param(t, "w"), _param(t, "l"), i))
    return out


def add_probes(text: str, groups: dict[str, list[Mos]], rails: dict[str, str]) -> tuple[str, list[str]]:
    """Reroute each group's devices' rail terminals (drain or source, and body, on ``rails[kind]``, e.g.
    {"n": "VSS", "p": "VDDH"}) to a new port ``PR_<group>``; returns (text, new port names).
    The bench connects ``PR_<group>`` to the rail through a 0 V source and integrates its
    current."""
    lines = joined_lines(text)
    ports = []
    for g, devs in groups.items():
        port = f"PR_{g}"
        ports.append(port)
        for m in devs:
            rail = rails[m.kind]
            t = lines[m.line].split()
            if rail not in (t[1], t[3]):
                raise ValueError(f"device {m.name} has no terminal on {rail}")
            for i in (1, 3, 4):          # drain, source, and the body: the body current (impact
                if t[i] == rail:         # ionisation at 3.3 V) is part of the device's current
                    t[i] = port
            lines[m.line] = " ".join(t)
    for i, line in enumerate(lines):
        if re.match(r"\.SUBCKT\s", line, re.I):
            lines[i] = line + " " + " ".join(ports)
            break
    else:
        raise ValueError("no .SUBCKT line")
    return "\n".join(lines) + "\n", ports
