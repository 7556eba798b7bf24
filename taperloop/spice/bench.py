"""Characterisation benches: many copies of one extracted cell in one deck, one copy per
(input slew, load) point, each with its own supply sources so energies can be told apart; and the
leakage bench, a DC operating point per input state (leak_deck)."""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from .ngspice import TRAN_OPTIONS, model_lines, run_deck, tran_card

# rough on-resistance x um of width, only to size the simulated time window
R_UM = {"lv": 4.0e3, "hv": 12.0e3}


@dataclass(frozen=True)
class Arc:
    pin: str          # input pin
    out: str          # output pin
    positive: bool    # positive unate (buffer) or negative (inverter)


def window(domain: str, w_out: float, slews: list[float], loads: list[float]) -> float:
    """Half period (s): long enough for the slowest edge to settle; doubled on retry."""
    r = R_UM[domain] / max(w_out, 0.15) * 2.5        # PMOS, slow corner margin
    return max(4e-9, 4 * max(slews) + 8 * r * max(loads))


def pwl(t0: float, slew: float, half: float, v: float) -> str:
    ramp = slew / 0.8                                 # 10-90 % slew -> 0-100 % ramp
    pts = [(0, 0), (t0, 0), (t0 + ramp, v), (t0 + half, v), (t0 + half + ramp, 0)]
    return "PWL(" + " ".join(f"{t:.6g} {x:.6g}" for t, x in pts) + ")"


def _doms(domain) -> tuple[str, str]:
    """(input domain, output domain) from "lv", "hv" or a pair (level shifters)."""
    return (domain, domain) if isinstance(domain, str) else tuple(domain)


def char_deck(sub: str, ports: list[str], name: str, domain, arc: Arc, points: list[tuple],
              corner: str, temp: float, half: float, vdd: float = 1.2, vddh: float = 3.3,
              holds: dict | None = None, tmax: float | None = None) -> str:
    """One deck, one copy per (slew s, load F) point; .meas names end in _<k>.  Energy, and the
    supply current of each input state's window that the energy is corrected by (l0, l1), are
    measured on both supplies (a level shifter draws from both).  Liberty's leakage is not read
    here but settled, on leak_deck."""
    din, dout = _doms(domain)
    volts = {"lv": vdd, "hv": vddh}
    vin, vout = volts[din], volts[dout]
    t0 = 0.2e-9 + max(s for s, _ in points)
    lines = [f"* characterisation of {name} ({arc.pin}->{arc.out}) {corner} {temp}C", model_lines(corner),
             f".temp {temp}", TRAN_OPTIONS, sub]
    tstop = t0 + 2 * half + 0.1e-9
    for k, (slew, load) in enumerate(points):
        nets = {p: f"{p.lower()}_{k}" for p in ports}
        nets["VSS"] = "0"
        lines.append(f"X{k} " + " ".join(nets[p] for p in ports) + f" {name}")
        sources = [(f"Vdd_{k}", "VDD", vdd), (f"Vddh_{k}", "VDDH", vddh)]
        sources = [x for x in sources if x[1] in nets]            # kit cells have no VDDH
        for sname, pin, v in sources:
            lines.append(f"{sname} {nets[pin]} 0 {v}")
        lines.append(f"Vin_{k} {nets[arc.pin]} 0 {pwl(t0, slew, half, vin)}")
        for pin, v in (holds or {}).items():       # the other inputs, held (e.g. EN high)
            lines.append(f"Vh{pin.lower()}_{k} {nets[pin]} 0 {v}")
        lines.append(f"Cl_{k} {nets[arc.out]} 0 {load:.6g}")
        a, y = nets[arc.pin], nets[arc.out]
        ramp = slew / 0.8
        e1, e2 = t0, t0 + half
        oe_r = "RISE" if arc.positive else "FALL"     # output edge for the input's rising edge
        oe_f = "FALL" if arc.positive else "RISE"
        for tag, ie, oe, ts in (("a", "RISE", oe_r, e1), ("b", "FALL", oe_f, e2)):
            lines.append(f".meas tran d{tag}_{k} TRIG v({a}) VAL={vin / 2} {ie}=1 TARG v({y}) VAL={vout / 2} {oe}=1")
            lo, hi = (0.1 * vout, 0.9 * vout) if oe == "RISE" else (0.9 * vout, 0.1 * vout)
            lines.append(f".meas tran t{tag}_{k} TRIG v({y}) VAL={lo} {oe}=1 TARG v({y}) VAL={hi} {oe}=1")
            for sname, pin, _ in sources:
                lines.append(f".meas tran q{tag}{pin.lower()}_{k} INTEG i({sname}) FROM={ts:.6g} "
                             f"TO={ts + 0.95 * half:.6g}")
            lines.append(f".meas tran y{tag}_{k} FIND v({y}) AT={ts + 0.95 * half:.6g}")
        lines.append(f".meas tran qin_{k} INTEG i(Vin_{k}) FROM={e1:.6g} TO={e1 + ramp + 0.5 * half:.6g}")
        for sname, pin, _ in sources:
            lines.append(f".meas tran l0{pin.lower()}_{k} AVG i({sname}) FROM={0.2 * t0:.6g} TO={0.9 * t0:.6g}")
            lines.append(f".meas tran l1{pin.lower()}_{k} AVG i({sname}) FROM={e1 + 0.7 * half:.6g} "
                         f"TO={e1 + 0.9 * half:.6g}")
    lines.append(tran_card(tstop, tmax))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# The measures of char_deck that a window too short leaves without a value (an edge that did not
# happen in it): their None is "not settled", and the caller runs the deck again on a longer window
# (settle).  Every other measure (FIND at a time, INTEG and AVG over a stretch of the run) is read
# as it must be there: one that ngspice reports failed is an error naming the deck and the measure.
EDGES = ("da", "db", "ta", "tb")


def settle(attempt, half: float, what: str, tries: int = 4) -> tuple:
    """``attempt(half)`` -> (measures, result): result None while an output has not settled in the
    window ``half``.  The window tripled and the deck run again, at most ``tries`` runs; returns
    (result, half), else an error naming ``what``, the last deck and the measures that failed in it."""
    for _ in range(tries):
        meas, res = attempt(half)
        if res is not None:
            return res, half
        last, half = half, half * 3
    failed = ", ".join(meas.failed) or "none (an output short of its rail)"
    raise RuntimeError(f"{what}: outputs did not settle in {tries} runs, the last with a {last * 1e9:.3g} ns "
                       f"window ({meas.deck}: failed measures {failed})")


def settled_points(sub: str, ports: list[str], name: str, domain, arc: Arc, points: list[tuple], corner: str,
                   temp: float, half: float, what: str, holds: dict | None = None, tmax: float | None = None,
                   edit=None) -> list[dict]:
    """char_results of the char_deck of ``points``, run (``edit``: a change to the deck text first, e.g.
    another input level) with its window grown until every output settles (settle, naming ``what``)."""
    def attempt(h):
        deck = char_deck(sub, ports, name, domain, arc, points, corner, temp, h, holds=holds, tmax=tmax)
        m = run_deck(edit(deck) if edit else deck)
        return m, char_results(m, points, domain, arc, h)
    return settle(attempt, half, what)[0]


def char_results(meas: dict, points: list[tuple], domain, arc: Arc, half: float,
                 vdd: float = 1.2, vddh: float = 3.3) -> list[dict] | None:
    """Per point: delays, transitions, energies (both supplies; each corrected by the supply current
    of its window's input state, l0 / l1, times the window) and input cap; leakage is not read here
    but settled, on leak_deck.  None if an edge (EDGES) did not happen or an output is short of its
    rail at the end of its half period (not settled: run again on a longer window)."""
    din, dout = _doms(domain)
    volts = {"vdd": vdd, "vddh": vddh}
    vin, vout = (vdd if din == "lv" else vddh), (vdd if dout == "lv" else vddh)
    sups = [s for s in ("vdd", "vddh") if f"l0{s}_0" in meas]
    out = []
    win = 0.95 * half
    for k, (slew, load) in enumerate(points):
        names = list(EDGES) + ["qin", "ya", "yb"] + [f"{x}{s}" for s in sups for x in ("qa", "qb", "l0", "l1")]
        vals = {n: meas.get(f"{n}_{k}") if n in EDGES else meas[f"{n}_{k}"] for n in names}
        if any(vals[n] is None for n in EDGES):
            return None
        ya_ok = vals["ya"] > 0.95 * vout if arc.positive else vals["ya"] < 0.05 * vout
        yb_ok = vals["yb"] < 0.05 * vout if arc.positive else vals["yb"] > 0.95 * vout
        if not (ya_ok and yb_ok):
            return None
        # supply currents are negative when delivering; the window after an edge holds the new state
        cur = {(s, st): -vals[f"l{st}{s}"] for s in sups for st in (0, 1)}
        ea = sum((-vals[f"qa{s}"] - cur[(s, 1)] * win) * volts[s] for s in sups)
        eb = sum((-vals[f"qb{s}"] - cur[(s, 0)] * win) * volts[s] for s in sups)
        r = dict(slew=slew, load=load, cin=abs(vals["qin"]) / vin)
        rise, fall = ("a", "b") if arc.positive else ("b", "a")
        r.update(cell_rise=vals[f"d{rise}"], cell_fall=vals[f"d{fall}"],
                 rise_transition=vals[f"t{rise}"], fall_transition=vals[f"t{fall}"],
                 e_rise=ea if rise == "a" else eb, e_fall=eb if rise == "a" else ea)
        out.append(r)
    return out


# ---- leakage: a DC operating point per input state --------------------------------------------
# Leakage is what a settled cell draws: read on a DC analysis, not on a stretch of a transient (no
# load current, no start-up, no edge still decaying).  ngspice's .meas cannot read an .op, nor FIND
# a value in a .dc sweep of one point (measured with ngspice 45), so each state is a point of a
# two-point .dc sweep: the first input swept from 0 to its rail (continuation from the low state to
# the high one, so a latch takes the state its input drives), the other inputs held by DC sources,
# one copy of the cell per state of them, each copy with its own supply sources.  A cell without
# inputs: one copy, its first supply swept from 0 to its voltage and read at the voltage.


def leak_states(inputs) -> list[tuple[int, ...]]:
    """Every state of ``inputs`` (levels 0 / 1 in the inputs' order), the first input slowest;
    [()] for none."""
    return list(itertools.product((0, 1), repeat=len(inputs)))


def leak_supplies(ports) -> list[str]:
    """The supplies a leakage deck reads: those of VDD and VDDH the cell has ("vdd", "vddh")."""
    return [s for s in ("vdd", "vddh") if s.upper() in ports]


def _leak_name(sup: str, state: tuple[int, ...]) -> str:
    """The measure of supply ``sup`` at ``state``: "ivddh_01" (first input low, second high)."""
    return f"i{sup}" + (f"_{''.join(map(str, state))}" if state else "")


def leak_deck(sub: str, ports: list[str], name: str, inputs: dict[str, str], corner: str, temp: float,
              vdd: float = 1.2, vddh: float = 3.3) -> str:
    """The DC leakage deck of one cell, ``inputs`` {pin: domain} in the cell's order: its supplies
    (those of VDD 1.2 V and VDDH 3.3 V it has) as DC sources Vdd_<k>, Vddh_<k> per copy; .meas dc
    i<supply>_<state> (_leak_name), the current of each copy's supply at each state."""
    volts = {"lv": vdd, "hv": vddh, "vdd": vdd, "vddh": vddh}
    first, rest = list(inputs)[:1], list(inputs)[1:]
    sups = leak_supplies(ports)
    if not sups:
        raise ValueError(f"{name}: no VDD or VDDH port to read a leakage on (ports {', '.join(ports)})")
    if first:
        sweep, top = "Vin", volts[inputs[first[0]]]
    else:
        sweep, top = f"V{sups[0][1:]}_0", volts[sups[0]]
    lines = [f"* leakage of {name} {corner} {temp}C", model_lines(corner), f".temp {temp}", sub]
    for k, held in enumerate(leak_states(rest)):
        nets = {p: f"{p.lower()}_{k}" for p in ports} | {"VSS": "0"} | {p: "in" for p in first}
        lines.append(f"X{k} " + " ".join(nets[p] for p in ports) + f" {name}")
        lines += [f"V{s[1:]}_{k} {nets[s.upper()]} 0 {volts[s]:g}" for s in sups]
        lines += [f"Vh{p.lower()}_{k} {nets[p]} 0 {level * volts[inputs[p]]:g}" for p, level in zip(rest, held)]
    if first:
        lines.append("Vin in 0 0")                 # the first input of every copy
    lines.append(f".dc {sweep} 0 {top:g} {top:g}")
    for k, held in enumerate(leak_states(rest)):
        for lead, at in (((0,), 0), ((1,), top)) if first else (((), top),):
            lines += [f".meas dc {_leak_name(s, lead + held)} FIND i(V{s[1:]}_{k}) AT={at:g}" for s in sups]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def leak_results(meas, inputs, ports) -> dict[tuple[int, ...], dict[str, float]]:
    """{state: {supply: current drawn (A)}} of a leakage deck's measures (leak_deck of a cell with
    ``inputs`` and ``ports``); a failed measure is an error naming the deck and the measure
    (Measures)."""
    return {st: {s: -meas[_leak_name(s, st)] for s in leak_supplies(ports)} for st in leak_states(inputs)}
