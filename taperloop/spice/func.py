"""Functional check of extracted cells against their Verilog models, and DC tests of the
cells without logic (tie levels, decap capacitance, no shorts; their leakage is read settled on
spice.bench.leak_deck)."""
from __future__ import annotations

import itertools
import re

from ..cells.base import CellDef
from .ngspice import model_lines

STATED_DELAY = {"lv": 0.5e-9, "hv": 2.0e-9}      # at 10 fF and 50 ps input slew
FUNC_LOAD = 10e-15
FUNC_SLEW = 50e-12


def eval_function(expr: str, env: dict) -> int:
    """Evaluate a Verilog expression of ~ & | ^ ( ) 1'b0 1'b1 and pin names."""
    py = expr.replace("1'b1", " 1 ").replace("1'b0", " 0 ")
    py = re.sub(r"~\s*", " 1^", py)
    for k, v in env.items():
        py = re.sub(rf"\b{k}\b", str(int(v)), py)
    if not re.fullmatch(r"[\s01&|^()]*", py):
        raise ValueError(f"cannot evaluate {expr!r}")
    return int(eval(py)) & 1


def vectors(c: CellDef) -> list[dict]:
    """Every input combination, each visited from every other (a Gray-like walk)."""
    combos = [dict(zip(c.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(c.inputs))]
    return combos + combos[::-1][1:]


def supply_volts(domain: str, vdd: float, vddh: float) -> float:
    return vdd if domain == "lv" else vddh


def stated_delay(c: CellDef) -> float:
    return max(STATED_DELAY[c.domain_of(p)] for p in c.inputs + c.outputs)


def func_deck(sub: str, ports: list[str], name: str, c: CellDef, corner: str, temp: float,
              step: float, vdd: float = 1.2, vddh: float = 3.3) -> tuple[str, list[tuple]]:
    """Apply the vectors one per ``step``; returns the deck and the checks (t, net, level)."""
    vecs = vectors(c)
    nets = {p: p.lower() for p in ports}
    nets["VSS"] = "0"
    lines = [f"* functional check of {name} {corner} {temp}C", model_lines(corner), f".temp {temp}",
             ".option reltol=1e-4", sub, f"X0 {' '.join(nets[p] for p in ports)} {name}",
             f"Vdd vdd 0 {vdd}", f"Vddh vddh 0 {vddh}"]
    ramp = FUNC_SLEW / 0.8
    for pin in c.inputs:
        vin = supply_volts(c.domain_of(pin), vdd, vddh)
        pts, last = [], None
        for i, v in enumerate(vecs):
            t = i * step + 0.1e-9
            if last is None:
                pts.append((0, v[pin] * vin))
            elif v[pin] != last:
                pts += [(t, last * vin), (t + ramp, v[pin] * vin)]
            last = v[pin]
        lines.append(f"V{pin} {nets[pin]} 0 PWL(" + " ".join(f"{a:.6g} {b:.4g}" for a, b in pts) + ")")
    for o in c.outputs:
        lines.append(f"Cl_{o} {nets[o]} 0 {FUNC_LOAD}")
    checks = []
    delay = stated_delay(c)
    for i, v in enumerate(vecs):
        t_edge = i * step + 0.1e-9 + ramp / 2
        for o in c.outputs:
            want = eval_function(c.function[o], v)
            for tag, t in (("d", t_edge + delay), ("s", (i + 1) * step)):
                if i == 0 and tag == "d":
                    continue
                m = f"v_{o.lower()}_{i}_{tag}"
                lines.append(f".meas tran {m} FIND v({nets[o]}) AT={t:.6g}")
                checks.append((m, o, want, i, tag, supply_volts(c.domain_of(o), vdd, vddh)))
    lines += [f".tran {step / 500:.4g} {len(vecs) * step:.6g}", ".end"]
    return "\n".join(lines) + "\n", checks


def judge(meas: dict, checks: list[tuple]) -> list[str]:
    """Failures: an output not within 10 % of the rail its Verilog model asks for.  A level that
    ngspice could not find is an error naming the deck and the measure (Measures), not a verdict."""
    bad = []
    for m, o, want, i, tag, vsup in checks:
        v = meas[m]
        if not ((v > 0.9 * vsup) if want else (v < 0.1 * vsup)):
            when = "after the stated delay" if tag == "d" else "at the end of the vector"
            bad.append(f"vector {i}: {o}={round(v, 3)} V, want {want} {when}")
    return bad


def dc_deck(sub: str, ports: list[str], name: str, corner: str, temp: float) -> str:
    """Supplies held, then VDD and VDDH each stepped by 0.1 V: supply currents (no shorts),
    capacitance, levels.  The Liberty's leakage of these cells is read on spice.bench.leak_deck."""
    nets = {p: p.lower() for p in ports}
    nets["VSS"] = "0"
    # inputs (of the inverters beside a cell without devices) held low; the rest observed
    ins = [p for p in ports if re.fullmatch(r"A(_\d+)?", p)]
    out = [p for p in ports if p not in ("VDD", "VDDH", "VSS") and p not in ins]
    lines = [f"* DC test of {name} {corner} {temp}C", model_lines(corner), f".temp {temp}", sub,
             f"X0 {' '.join(nets[p] for p in ports)} {name}",
             "Vdd vdd 0 PWL(0 1.2 20n 1.2 21n 1.3)", "Vddh vddh 0 PWL(0 3.3 40n 3.3 41n 3.4)",
             ".meas tran i_vdd AVG i(Vdd) FROM=10n TO=19n", ".meas tran i_vddh AVG i(Vddh) FROM=10n TO=19n",
             ".meas tran q_vdd INTEG i(Vdd) FROM=20n TO=21n", ".meas tran q_vddh INTEG i(Vddh) FROM=40n TO=41n"]
    for i in ins:
        lines.append(f"V{i} {nets[i]} 0 0")
    for o in out:
        lines.append(f".meas tran v_{o.lower()} FIND v({nets[o]}) AT=15n")
    lines += [".tran 0.05n 45n", ".end"]
    return "\n".join(lines) + "\n"


def iso_deck(sub: str, ports: list[str], name: str, corner: str, temp: float, vdd: float,
             en: float, a: str, vddh: float = 3.3) -> str:
    """Isolation check: EN held, A driven ("0", "1") or left floating ("float": 1 GOhm to mid
    supply); VDD may be 0 (unpowered 1.2 V side).  Measures Y and the supply currents."""
    nets = {p: p.lower() for p in ports}
    nets["VSS"] = "0"
    drive = {"0": "Va a 0 0", "1": f"Va a 0 {vdd}",
             "float": "Ra a amid 1e9\nVamid amid 0 0.6"}[a]
    lines = [f"* isolation check of {name} {corner} {temp}C VDD={vdd} EN={en} A={a}", model_lines(corner),
             f".temp {temp}", sub, f"X0 {' '.join(nets[p] for p in ports)} {name}",
             f"Vdd vdd 0 {vdd}", f"Vddh vddh 0 {vddh}", f"Ven en 0 {en}", drive, "Cl y 0 10f",
             ".meas tran v_y FIND v(y) AT=190n", ".meas tran i_vddh AVG i(Vddh) FROM=150n TO=190n",
             ".meas tran i_vdd AVG i(Vdd) FROM=150n TO=190n", ".tran 0.5n 200n", ".end"]
    return "\n".join(lines) + "\n"
