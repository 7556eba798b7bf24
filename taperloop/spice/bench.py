"""Characterisation benches: many copies of one extracted cell in one deck, one copy per
(input slew, load) point, each with its own supply sources so energies can be told apart."""
from __future__ import annotations

from dataclasses import dataclass

from ..tech import DOMAINS
from .ngspice import model_lines

# rough on-resistance x um of width, only to size the simulated time window
R_UM = {"lv": 4.0e3, "hv": 12.0e3}


@dataclass(frozen=True)
class Arc:
    pin: str          # input pin
    out: str          # output pin
    positive: bool    # positive unate (buffer) or negative (inverter)


def vdd_of(domain: str) -> float:
    return DOMAINS[domain].vdd


def supply_of(domain: str) -> str:
    return DOMAINS[domain].supply


def window(domain: str, w_out: float, slews: list[float], loads: list[float]) -> float:
    """Half period (s): long enough for the slowest edge to settle; doubled on retry."""
    r = R_UM[domain] / max(w_out, 0.15) * 2.5        # PMOS, slow corner margin
    return max(4e-9, 4 * max(slews) + 8 * r * max(loads))


def pwl(t0: float, slew: float, half: float, v: float) -> str:
    ramp = slew / 0.8                                 # 10-90 % slew -> 0-100 % ramp
    pts = [(0, 0), (t0, 0), (t0 + ramp, v), (t0 + half, v), (t0 + half + ramp, 0)]
    return "PWL(" + " ".join(f"{t:.6g} {x:.6g}" for t, x in pts) + ")"


def char_deck(sub: str, ports: list[str], name: str, domain: str, arc: Arc, points: list[tuple],
              corner: str, temp: float, half: float, vdd: float | None = None,
              vddh: float | None = None) -> str:
    """One deck, one copy per (slew s, load F) point; .meas names end in _<k>."""
    vdd = 1.2 if vdd is None else vdd
    vddh = 3.3 if vddh is None else vddh
    vsup = vdd if domain == "lv" else vddh
    vin = vsup
    t0 = 0.2e-9 + max(s for s, _ in points)
    lines = [f"* characterisation of {name} ({arc.pin}->{arc.out}) {corner} {temp}C", model_lines(corner),
             f".temp {temp}", ".option reltol=1e-4 method=gear", sub]
    tstop = t0 + 2 * half + 0.1e-9
    for k, (slew, load) in enumerate(points):
        nets = {p: f"{p.lower()}_{k}" for p in ports}
        nets["VSS"] = "0"
        lines.append(f"X{k} " + " ".join(nets[p] for p in ports) + f" {name}")
        lines.append(f"Vdd_{k} {nets['VDD']} 0 {vdd}")
        if "VDDH" in nets:                          # kit cells have no VDDH
            lines.append(f"Vddh_{k} {nets['VDDH']} 0 {vddh}")
        lines.append(f"Vin_{k} {nets[arc.pin]} 0 {pwl(t0, slew, half, vin)}")
        lines.append(f"Cl_{k} {nets[arc.out]} 0 {load:.6g}")
        a, y = nets[arc.pin], nets[arc.out]
        src = f"Vdd_{k}" if domain == "lv" else f"Vddh_{k}"
        ramp = slew / 0.8
        e1, e2 = t0, t0 + half
        oe_r = "RISE" if arc.positive else "FALL"     # output edge for the input's rising edge
        oe_f = "FALL" if arc.positive else "RISE"
        for tag, ie, oe, ts in (("a", "RISE", oe_r, e1), ("b", "FALL", oe_f, e2)):
            lines.append(f".meas tran d{tag}_{k} TRIG v({a}) VAL={vin / 2} {ie}=1 TARG v({y}) VAL={vsup / 2} {oe}=1")
            lo, hi = (0.1 * vsup, 0.9 * vsup) if oe == "RISE" else (0.9 * vsup, 0.1 * vsup)
            lines.append(f".meas tran t{tag}_{k} TRIG v({y}) VAL={lo} {oe}=1 TARG v({y}) VAL={hi} {oe}=1")
            lines.append(f".meas tran q{tag}_{k} INTEG i({src}) FROM={ts:.6g} TO={ts + 0.95 * half:.6g}")
            lines.append(f".meas tran y{tag}_{k} FIND v({y}) AT={ts + 0.95 * half:.6g}")
        lines.append(f".meas tran qin_{k} INTEG i(Vin_{k}) FROM={e1:.6g} TO={e1 + ramp + 0.5 * half:.6g}")
        lines.append(f".meas tran l0_{k} AVG i({src}) FROM={0.2 * t0:.6g} TO={0.9 * t0:.6g}")
        lines.append(f".meas tran l1_{k} AVG i({src}) FROM={e1 + 0.9 * half - 0.2 * half:.6g} TO={e1 + 0.9 * half:.6g}")
    lines.append(f".tran {tstop / 4000:.4g} {tstop:.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def char_results(meas: dict, points: list[tuple], domain: str, arc: Arc, half: float,
                 vdd: float = 1.2, vddh: float = 3.3) -> list[dict] | None:
    """Per point: delays, transitions, energies, input cap, leakage; None if any failed."""
    vsup = vdd if domain == "lv" else vddh
    out = []
    for k, (slew, load) in enumerate(points):
        g = lambda n: meas.get(f"{n}_{k}")
        vals = {n: g(n) for n in ("da", "db", "ta", "tb", "qa", "qb", "qin", "l0", "l1", "ya", "yb")}
        if any(v is None for v in vals.values()):
            return None
        # output must have settled at the end of each half period
        ya_ok = vals["ya"] > 0.95 * vsup if arc.positive else vals["ya"] < 0.05 * vsup
        yb_ok = vals["yb"] < 0.05 * vsup if arc.positive else vals["yb"] > 0.95 * vsup
        if not (ya_ok and yb_ok):
            return None
        i_low, i_high = -vals["l0"], -vals["l1"]        # supply current, input low / high (A)
        win = 0.95 * half
        ea = (-vals["qa"] - i_high * win) * vsup        # input rose: the window ends input-high
        eb = (-vals["qb"] - i_low * win) * vsup
        # output edges: a = input rising, b = input falling
        r = dict(slew=slew, load=load, cin=abs(vals["qin"]) / vsup,
                 leak_in_low=i_low * vsup, leak_in_high=i_high * vsup)
        rise, fall = ("a", "b") if arc.positive else ("b", "a")
        r.update(cell_rise=vals[f"d{rise}"], cell_fall=vals[f"d{fall}"],
                 rise_transition=vals[f"t{rise}"], fall_transition=vals[f"t{fall}"],
                 e_rise=ea if rise == "a" else eb, e_fall=eb if rise == "a" else ea)
        out.append(r)
    return out
