"""Deliberate test bugs in a klayout-pex netlist's text (as taperloop.extract.canonical_kpex
reads it): each returns a damaged copy of ``text`` and raises ValueError, naming what it looked
for, when the text has nothing of that kind to change.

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
    """Deliberate test bug: a renumbering.  Unnamed nets ``a`` and ``b`` (e.g. ``\\$3``) trade
    numbers everywhere."""
    nets = internal_nets(text)
    if a == b or a not in nets or b not in nets:
        raise ValueError(f"no two unnamed nets {a} and {b} to swap in the netlist")
    return NET.sub(lambda m: {a: b, b: a}.get(m.group(0), m.group(0)), text)


def caps_reversed(text: str) -> str:
    """Deliberate test bug: a reordering.  The coupling capacitors' cards listed in reverse
    order (each card keeps its values, the names ``Cext_<n>`` stay where they were)."""
    lines = text.splitlines()
    at = [i for i, l in enumerate(lines) if l.startswith("Cext_")]
    cards = [lines[i].split(" ", 1)[1] for i in at]
    if cards == cards[::-1]:
        raise ValueError(f"{len(cards)} Cext_ card(s) in the netlist: reversing them changes nothing")
    for i, card in zip(at, reversed(cards)):
        lines[i] = lines[i].split(" ", 1)[0] + " " + card
    return "\n".join(lines) + "\n"


def _card(text: str, name: str) -> str:
    line = next((l for l in text.splitlines() if l.split(" ", 1)[0] == name), None)
    if line is None:
        raise ValueError(f"no card {name} in the netlist")
    return line


def cap_value(text: str, name: str = "Cext_1", value: str = "0.5f") -> str:
    """Deliberate test bug: a capacitor of another value.  Capacitor ``name`` given ``value``
    (raises if it has that value already)."""
    line = _card(text, name)
    if line.split()[3:] == [value]:
        raise ValueError(f"{name} is {value} already")
    return text.replace(line, " ".join(line.split()[:3] + [value]), 1)


def gate_moved(text: str, device: str = "X$2") -> str:
    """Deliberate test bug: a gate on the wrong net.  ``device``'s gate (its second node) moved
    to the first unnamed net (in sorted order) it was not on."""
    line = _card(text, device)
    t = line.split()
    other = next((n for n in internal_nets(text) if n != t[2]), None)
    if other is None:
        raise ValueError(f"no unnamed net other than {t[2]} to move {device}'s gate to")
    return text.replace(line, " ".join(t[:2] + [other] + t[3:]), 1)


def width(text: str, device: str = "X$2", w: str = "7e-07") -> str:
    """Deliberate test bug: a device of another width.  ``device``'s ``w=`` made ``w``."""
    line = _card(text, device)
    if not re.search(r"\bw=\S+", line) or re.search(rf"\bw={re.escape(w)}(\s|$)", line):
        raise ValueError(f"{device} has no w= other than {w}")
    return text.replace(line, re.sub(r"\bw=\S+", f"w={w}", line), 1)


def cap_added(text: str, value: str = "0.01f") -> str:
    """Deliberate test bug: a capacitor too many.  One more card, ``Cext_99`` of ``value`` from
    the first unnamed net (in sorted order) to VSS, before the first ``.ENDS``."""
    if not internal_nets(text) or ".ENDS" not in text or "Cext_99 " in text:
        raise ValueError("no unnamed net and .ENDS (or a Cext_99 already) to add a capacitor to")
    return text.replace(".ENDS", f"Cext_99 {internal_nets(text)[0]} VSS {value}\n.ENDS", 1)


def nets_merged(text: str) -> str:
    """Deliberate test bug: a short.  The second unnamed net (in sorted order) joined to the
    first."""
    nets = internal_nets(text)
    if len(nets) < 2:
        raise ValueError(f"{len(nets)} unnamed net(s) in the netlist: none to merge")
    a, b = nets[:2]
    return NET.sub(lambda m: a if m.group(0) == b else m.group(0), text)
