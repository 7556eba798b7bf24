"""Parallel fingers folded into one device with a multiplier, for simulation.

An extractor writes a device per finger: a generated driver's last stage is a hundred or more
``sg13_hv_nmos`` / ``sg13_hv_pmos`` cards with the same nets and the same parameters.  The kit's
MOS subcircuits take ``m`` and pass it to the PSP model as ``mult``, which scales every current and
charge of the device: ``m`` identical devices in parallel and one device with ``m=<m>`` are the
same circuit.  ngspice evaluates the model once instead of ``m`` times (measured on a generated
driver's Liberty deck: 278 fingers folded to 42 devices, 32 s to 6.7 s, delays within 1e-5).

Only cards that are identical but for their name are folded: the same terminals in the same order,
the same model, the same parameters written the same way (an edge finger, whose source area
differs, stays apart).  Only the kit's MOS models in ``FOLDABLE`` are folded (a model's
subcircuit must take ``m`` as the device multiplier; tests/test_fold.py reads it from the kit).
Every other card keeps its place; the folded device takes the first finger's name and place.
"""
from __future__ import annotations

import re

from .probe import joined_lines, subckt_blocks

FOLDABLE = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
_M = re.compile(r"^m=(\S+)$", re.I)


def _device(card: str) -> tuple[str, str, float] | None:
    """(name, the card without its name and multiplier, multiplier) of a foldable MOS card."""
    t = card.split()
    if len(t) < 6 or t[0][:1].upper() != "X":
        return None
    k = next((i for i, x in enumerate(t) if "=" in x), len(t))
    if t[k - 1] not in FOLDABLE:
        return None
    ms = [x for x in t[k:] if _M.match(x)]
    if len(ms) > 1:
        raise ValueError(f"a device card with two multipliers: {card}")
    m = float(_M.match(ms[0]).group(1)) if ms else 1.0
    return t[0], " ".join(x for x in t[1:] if not _M.match(x)), m


def _card(name: str, rest: str, m: float) -> str:
    return f"{name} {rest}" + (f" m={m:g}" if m != 1 else "")


def _fold_body(cards: list[str]) -> list[str]:
    slot: dict[str, int] = {}          # the card's key -> its index in ``out``
    out: list = []
    for card in cards:
        dev = _device(card)
        if dev is None:
            out.append(card)
            continue
        name, rest, m = dev
        if rest in slot:
            i = slot[rest]
            out[i] = (out[i][0], rest, out[i][2] + m)
        else:
            slot[rest] = len(out)
            out.append((name, rest, m))
    return [c if isinstance(c, str) else _card(*c) for c in out]


def fold_parallel(text: str) -> str:
    """``text`` (a SPICE netlist) with the identical parallel fingers of each ``.SUBCKT`` folded."""
    out: list[str] = []
    for b in subckt_blocks(joined_lines(text)):
        out += [b] if isinstance(b, str) else [b[0], *_fold_body(b[1]), b[2]]
    return "\n".join(out) + "\n"


def device_count(text: str) -> float:
    """The number of foldable devices ``text`` describes, multipliers counted."""
    return sum(d[2] for d in map(_device, joined_lines(text)) if d)
