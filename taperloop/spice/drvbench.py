"""The whole extracted driver on one bench: a 1.2 V (or 3.3 V) step through R_s into A, C_L on
Y, at a corner and temperature.  Every stage is found in the extracted netlist by following gates
to drains from A, its nets are brought out as ports, and 0 V probes sit between its devices and
their rails, so each stage's input and output transitions, switched capacitance and
short-circuit energy are measured in place, with the layout's wiring and the shifter's contention.
"""
from __future__ import annotations

import re
from collections import defaultdict

from .bench import pwl, settle
from .ngspice import TRAN_OPTIONS, model_lines, run_deck, tran_card
from .probe import add_probes, devices

RAILS = ("VSS", "VDD", "VDDH")
VOLT = {"lv": 1.2, "hv": 3.3}


def _out(m) -> str:
    return m.s if m.d in RAILS else m.d


def trace(sub: str) -> list[dict]:
    """Stages from A to Y: inverters (domain, in, out, n, p devices) and the shifter core
    (in, ab, q1, q2 and its devices)."""
    ds = devices(sub)
    gated = defaultdict(list)
    for m in ds:
        gated[m.g].append(m)
    stages, net, seen, used = [], "A", set(), set()
    while net != "Y":
        if net in seen:
            raise RuntimeError(f"loop in the extracted driver at net {net}")
        seen.add(net)
        gs = [m for m in gated.get(net, []) if m.name not in used]
        if not gs:
            raise RuntimeError(f"nothing is driven by net {net} in the extracted driver")
        hv_n_alone = [m for m in gs if m.domain == "hv" and m.kind == "n"] and \
            not [m for m in gs if m.domain == "hv" and m.kind == "p"]
        if hv_n_alone:               # the shifter: inner lv inverter and N2 on the same input
            inv = [m for m in gs if m.domain == "lv"]
            n2 = [m for m in gs if m.domain == "hv"]
            ab = _out(inv[0])
            q2 = _out(n2[0])
            n1 = [m for m in gated[ab] if m.domain == "hv" and m.kind == "n"]
            q1 = _out(n1[0])
            p1 = [m for m in ds if m.kind == "p" and m.domain == "hv" and m.g == q2 and _out(m) == q1]
            p2 = [m for m in ds if m.kind == "p" and m.domain == "hv" and m.g == q1 and _out(m) == q2]
            if not (inv and n1 and p1 and p2):
                raise RuntimeError("cannot find the shifter's latch in the extracted driver")
            stages.append(dict(kind="shifter", domain="hv", inp=net, out=q2, ab=ab, q1=q1,
                               inv=inv, n1=n1, n2=n2, p1=p1, p2=p2))
            used.update(m.name for m in inv + n1 + n2 + p1 + p2)
            net = q2
            continue
        outs = {_out(m) for m in gs}
        doms = {m.domain for m in gs}
        if len(outs) != 1 or len(doms) != 1:
            raise RuntimeError(f"net {net} drives {len(outs)} outputs in {doms}: not an inverter stage")
        out = outs.pop()
        stages.append(dict(kind="inv", domain=doms.pop(), inp=net, out=out,
                           n=[m for m in gs if m.kind == "n"], p=[m for m in gs if m.kind == "p"]))
        used.update(m.name for m in gs)
        net = out
    return stages


def instrument(sub: str) -> tuple[str, list[dict], list[str]]:
    """The driver with every stage's nets as ports and probes on every stage; returns
    (subckt text, stages with their port names, extra ports in order)."""
    stages = trace(sub)
    groups = {}
    for i, s in enumerate(stages):
        if s["kind"] == "inv":
            groups[f"s{i}n"] = s["n"]
            groups[f"s{i}p"] = s["p"]
        else:
            groups[f"s{i}p1"] = s["p1"]
            groups[f"s{i}p2"] = s["p2"]
    rails = {"n": "VSS", "p": "VDDH"}
    text = sub
    probe_ports = []
    for g, devs in groups.items():          # one rail per domain: lv PMOS sit on VDD
        dom = devs[0].domain
        now = {d.name: d for d in devices(text)}          # the devices re-read (terminals may have moved)
        text, pr = add_probes(text, {g: [_relocate(now, m) for m in devs]},
                              {"n": "VSS", "p": "VDD" if dom == "lv" else rails["p"]})
        probe_ports += pr
    nets = []
    for i, s in enumerate(stages):
        for key in ("inp", "out", "ab", "q1"):
            if key in s and s[key] not in ("A", "Y") and s[key] not in nets:
                nets.append(s[key])
    # Magic writes ".subckt", klayout-pex ".SUBCKT"
    text = re.sub(r"^(\.SUBCKT \S+ .*)$", lambda m: m.group(1) + " " + " ".join(nets), text, count=1,
                  flags=re.M | re.I)
    names = {n: f"N{k}" for k, n in enumerate(nets)}
    names.update(A="A", Y="Y")
    for s in stages:
        for key in ("inp", "out", "ab", "q1"):
            if key in s:
                s[f"{key}_port"] = names[s[key]]
    return text, stages, probe_ports + [names[n] for n in nets]


def _relocate(now: dict, m):
    """The device ``m`` as re-read (``now``: {name: device}; line indices stay, terminals may
    have changed)."""
    if m.name not in now:
        raise RuntimeError(f"device {m.name} lost")
    return now[m.name]


def swing_out(s: dict) -> float:
    return VOLT["lv"] if (s["kind"] == "inv" and s["domain"] == "lv") else VOLT["hv"]


def swing_in(stages: list[dict], i: int, vin: float) -> float:
    return vin if i == 0 else swing_out(stages[i - 1])


def deck(sub: str, ports: list[str], stages: list[dict], name: str, corner: str, temp: float, rs: float,
         cl: float, half: float, vin: float) -> str:
    t0 = 1e-9
    nets = {p: p.lower() for p in ports}
    nets["VSS"] = "0"
    lines = [f"* extracted driver {name} {corner} {temp}C Rs {rs:g} CL {cl:g}", model_lines(corner), f".temp {temp}",
             TRAN_OPTIONS, sub, f"X0 {' '.join(nets[p] for p in ports)} {name}",
             "Vdd vdd 0 1.2", "Vddh vddh 0 3.3",
             f"Vsrc src 0 {pwl(t0, 10e-12, half, vin)}", f"Rs src a {rs:.6g}", f"Cl y 0 {cl:.6g}"]
    for p in ports:
        if p.startswith("PR_"):
            g = p[3:]
            if g.endswith("n"):
                lines.append(f"V{g} {nets[p]} 0 0")
            else:
                st = stages[int(re.match(r"s(\d+)", g).group(1))]
                sup = "vdd" if st["domain"] == "lv" else "vddh"
                lines.append(f"V{g} {sup} {nets[p]} 0")
    e1, e2, e3 = t0, t0 + half, t0 + 2 * half
    vy = 3.3
    lines += [f".meas tran tr TRIG v(y) VAL={0.1 * vy} RISE=1 TARG v(y) VAL={0.9 * vy} RISE=1",
              f".meas tran tf TRIG v(y) VAL={0.9 * vy} FALL=1 TARG v(y) VAL={0.1 * vy} FALL=1",
              f".meas tran y1 FIND v(y) AT={e2 - 0.01 * half:.6g}", f".meas tran y2 FIND v(y) AT={e3 - 0.01 * half:.6g}",
              f".meas tran y0 FIND v(y) AT={0.5 * t0:.6g}",
              f".meas tran da TRIG v(a) VAL={vin / 2} RISE=1 TARG v(y) VAL={vy / 2} CROSS=1",
              f".meas tran db TRIG v(a) VAL={vin / 2} FALL=1 TARG v(y) VAL={vy / 2} CROSS=2",
              f".meas tran eh INTEG i(Vddh) FROM={e1:.6g} TO={e3:.6g}", f".meas tran el INTEG i(Vdd) FROM={e1:.6g} TO={e3:.6g}",
              f".meas tran lh AVG i(Vddh) FROM={0.2 * t0:.6g} TO={0.9 * t0:.6g}",
              f".meas tran ll AVG i(Vdd) FROM={0.2 * t0:.6g} TO={0.9 * t0:.6g}"]
    for i, s in enumerate(stages):
        for key in ("inp", "out"):
            port = s[f"{key}_port"]
            n = port.lower() if port in ("A", "Y") else nets[port]
            vv = swing_in(stages, i, vin) if key == "inp" else swing_out(s)
            lines += [f".meas tran s{i}{key}r TRIG v({n}) VAL={0.1 * vv} RISE=1 TARG v({n}) VAL={0.9 * vv} RISE=1",
                      f".meas tran s{i}{key}f TRIG v({n}) VAL={0.9 * vv} FALL=1 TARG v({n}) VAL={0.1 * vv} FALL=1",
                      f".meas tran s{i}{key}0 FIND v({n}) AT={0.5 * t0:.6g}"]
        for g in ([f"s{i}n", f"s{i}p"] if s["kind"] == "inv" else [f"s{i}p1", f"s{i}p2"]):
            for w, (a, b) in (("1", (e1, e2)), ("2", (e2, e3))):
                lines.append(f".meas tran q{g}{w} INTEG i(V{g}) FROM={a:.6g} TO={b:.6g}")
    lines += [tran_card(e3), ".end"]
    return "\n".join(lines) + "\n"


# The edges a window too short leaves without a value: their None is "not settled" (simulate runs
# the deck again on a longer window), A's own edges through R_s among them.  A stage's edge that did
# not happen is passed on as None, which the loop's verdict names as unmeasured evidence
# (loop.judge); every other measure (FIND at a time, INTEG and AVG) is read as it must be there.
EDGES = ("tr", "tf", "da", "db", "s0inpr", "s0inpf")


def results(m: dict, stages: list[dict], half: float, vin: float) -> dict | None:
    if any(m.get(k) is None for k in EDGES):
        return None
    y_high_first = m["y1"] > 1.65
    if abs(m["y1"] - (3.3 if y_high_first else 0)) > 0.066 or abs(m["y2"] - (0 if y_high_first else 3.3)) > 0.066:
        return None
    win = 2 * half
    e = ((-m["eh"] + m["lh"] * win) * 3.3 + (-m["el"] + m["ll"] * win) * 1.2) / 2
    out = dict(tau_rise=m["tr"] * 1e9, tau_fall=m["tf"] * 1e9, energy_pj=e * 1e12,
               delay=(m["da"] + m["db"]) / 2 * 1e9, inverting=not y_high_first, stages=[])
    for i, s in enumerate(stages):
        v = swing_out(s)
        r = dict(kind=s["kind"], domain=s["domain"] if s["kind"] == "inv" else "ls")
        for key in ("inp", "out"):
            r[f"{key}_rise"] = m.get(f"s{i}{key}r")
            r[f"{key}_fall"] = m.get(f"s{i}{key}f")
            if r[f"{key}_rise"] is not None:
                r[f"{key}_rise"] *= 1e9
            if r[f"{key}_fall"] is not None:
                r[f"{key}_fall"] *= 1e9
        out_high0 = m[f"s{i}out0"] > v / 2
        # window 1: the output falls if it started high
        fall_w, rise_w = ("1", "2") if out_high0 else ("2", "1")
        if s["kind"] == "inv":
            qp1, qp2 = m[f"qs{i}p1"], m[f"qs{i}p2"]
            qnr, qpr = m[f"qs{i}n{rise_w}"], m[f"qs{i}p{rise_w}"]
            r["e_tot_pj"] = v * (qp1 + qp2) / 2 * 1e12        # the stage's supply energy per transition
            r["c_node_ff"] = (qpr - qnr) / v * 1e15           # what it switches, incl. its own channel charge
        else:
            # Q2 falls in one window (P2 fights N2), Q1 in the other (P1 fights N1)
            a, b = m[f"qs{i}p2{fall_w}"], m[f"qs{i}p1{rise_w}"]
            r["e_sc_pj"] = 3.3 * (a + b) / 2 * 1e12
            r["c_node_ff"] = m[f"qs{i}p2{rise_w}"] / 3.3 * 1e15
        out["stages"].append(r)
    return out


def simulate(sub_ports: tuple, name: str, corner: str, temp: float, rs: float, cl: float, half: float,
             vin: float = 1.2) -> dict:
    """Run the bench; the window triples until Y settles (at most four tries)."""
    sub, ports = sub_ports
    text, stages, extra = instrument(sub)

    def attempt(half):
        m = run_deck(deck(text, ports + extra, stages, name, corner, temp, rs, cl, half, vin))
        return m, results(m, stages, half, vin)
    r, half = settle(attempt, half, f"{name} {corner} {temp} C: the extracted driver")
    r.update(corner=corner, temp=temp, half_ns=half * 1e9)
    return r
