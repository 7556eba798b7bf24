"""Planted faults in a klayout-pex netlist's text (as taperloop.extract.canonical_kpex reads it):
each returns a damaged copy of ``text``.

Two kinds: a renumbering (``nets_swapped``, ``caps_reversed``: what KLayout's LVS step does from
run to run, which the byte comparison must catch and the canonical form must absorb), and real
changes of the circuit (``cap_value``, ``gate_moved``, ``width``, ``cap_added``, ``nets_merged``:
which the canonical form must keep)."""
from __future__ import annotations

import re

NET = re.compile(r"(?<!\S)\\\$\d+\b")            # an unnamed net as kpex writes it: \$12


def internal_nets(text: str) -> list[str]:
    """The unnamed nets of ``text``, sorted."""
    return sorted(set(NET.findall(text)))


def nets_swapped(text: str, a: str, b: str) -> str:
    """Nets ``a`` and ``b`` (e.g. ``\\$3``) trade numbers everywhere."""
    return NET.sub(lambda m: {a: b, b: a}.get(m.group(0), m.group(0)), text)


def caps_reversed(text: str) -> str:
    """The coupling capacitors' cards listed in reverse order (each card keeps its values, the
    names ``Cext_<n>`` stay where they were)."""
    lines = text.splitlines()
    at = [i for i, l in enumerate(lines) if l.startswith("Cext_")]
    cards = [lines[i].split(" ", 1)[1] for i in at]
    for i, card in zip(at, reversed(cards)):
        lines[i] = lines[i].split(" ", 1)[0] + " " + card
    return "\n".join(lines) + "\n"


def _card(text: str, name: str) -> str:
    line = next((l for l in text.splitlines() if l.split(" ", 1)[0] == name), None)
    if line is None:
        raise ValueError(f"no card {name} in the netlist")
    return line


def cap_value(text: str, name: str = "Cext_1", value: str = "0.5f") -> str:
    """Capacitor ``name`` given another value."""
    line = _card(text, name)
    return text.replace(line, " ".join(line.split()[:3] + [value]), 1)


def gate_moved(text: str, device: str = "X$2") -> str:
    """``device``'s gate (its second node) moved to an unnamed net it was not on."""
    line = _card(text, device)
    t = line.split()
    other = next(n for n in internal_nets(text) if n != t[2])
    return text.replace(line, " ".join(t[:2] + [other] + t[3:]), 1)


def width(text: str, device: str = "X$2", w: str = "7e-07") -> str:
    """``device`` drawn at another width."""
    line = _card(text, device)
    return text.replace(line, re.sub(r"\bw=\S+", f"w={w}", line), 1)


def cap_added(text: str, value: str = "0.01f") -> str:
    """One more capacitor, from the first unnamed net to VSS, before the subcircuit's end."""
    return text.replace(".ENDS", f"Cext_99 {internal_nets(text)[0]} VSS {value}\n.ENDS", 1)


def nets_merged(text: str) -> str:
    """The second unnamed net joined to the first."""
    a, b = internal_nets(text)[:2]
    return NET.sub(lambda m: a if m.group(0) == b else m.group(0), text)
