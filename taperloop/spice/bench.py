"""Characterisation benches: many copies of one extracted cell in one deck, one copy per
(input slew, load) point, each with its own supply sources so energies can be told apart."""
from __future__ import annotations

from dataclasses import dataclass

from .ngspice import TRAN_OPTIONS, model_lines, tran_card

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
    """One deck, one copy per (slew s, load F) point; .meas names end in _<k>.  Energy and
    leakage are measured on both supplies (a level shifter draws from both)."""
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


def char_results(meas: dict, points: list[tuple], domain, arc: Arc, half: float,
                 vdd: float = 1.2, vddh: float = 3.3) -> list[dict] | None:
    """Per point: delays, transitions, energies (both supplies), input cap, leakage (power,
    W) and each state's supply currents; None if any measurement failed."""
    din, dout = _doms(domain)
    volts = {"vdd": vdd, "vddh": vddh}
    vin, vout = (vdd if din == "lv" else vddh), (vdd if dout == "lv" else vddh)
    sups = [s for s in ("vdd", "vddh") if f"l0{s}_0" in meas]
    out = []
    win = 0.95 * half
    for k, (slew, load) in enumerate(points):
        g = lambda n: meas.get(f"{n}_{k}")
        names = ["da", "db", "ta", "tb", "qin", "ya", "yb"] + \
            [f"{x}{s}" for s in sups for x in ("qa", "qb", "l0", "l1")]
        vals = {n: g(n) for n in names}
        if any(v is None for v in vals.values()):
            return None
        ya_ok = vals["ya"] > 0.95 * vout if arc.positive else vals["ya"] < 0.05 * vout
        yb_ok = vals["yb"] < 0.05 * vout if arc.positive else vals["yb"] > 0.95 * vout
        if not (ya_ok and yb_ok):
            return None
        # supply currents are negative when delivering; the window after an edge holds the new state
        cur = {(s, st): -vals[f"l{st}{s}"] for s in sups for st in (0, 1)}
        ea = sum((-vals[f"qa{s}"] - cur[(s, 1)] * win) * volts[s] for s in sups)
        eb = sum((-vals[f"qb{s}"] - cur[(s, 0)] * win) * volts[s] for s in sups)
        r = dict(slew=slew, load=load, cin=abs(vals["qin"]) / vin,
                 leak_in_low=sum(cur[(s, 0)] * volts[s] for s in sups),
                 leak_in_high=sum(cur[(s, 1)] * volts[s] for s in sups),
                 i_low={s: cur[(s, 0)] for s in sups}, i_high={s: cur[(s, 1)] for s in sups})
        rise, fall = ("a", "b") if arc.positive else ("b", "a")
        r.update(cell_rise=vals[f"d{rise}"], cell_fall=vals[f"d{fall}"],
                 rise_transition=vals[f"t{rise}"], fall_transition=vals[f"t{fall}"],
                 e_rise=ea if rise == "a" else eb, e_fall=eb if rise == "a" else ea)
        out.append(r)
    return out
