"""Characterisation of our own extracted inverters over a grid of W and L, for the inverter
models of Cross-voltage-domain Energy-optimized Tapered Buffers (sec. 2): output transition
(rise and fall, 10-90 %), short-circuit energy, input and output capacitance.

Each grid variant is a one-stage row cell drawn by the Stage PCell (the same one that draws the
drivers), extracted in its tap bench row with klayout-pex, and simulated with ramps on its input
over seven decades of input transition and four loads per variant.

Short-circuit energy is measured with current probes (0 V sources between the devices and their
rail; spice/probe.py): while the output falls, all PMOS current runs to ground; while it rises,
all NMOS current does.  E_sc per transition = V (Q_P,fall + Q_N,rise) / 2.  The capacitance the
stage switches is (Q_P,rise - Q_N,rise) / V; minus the external load, that is the stage's own
output capacitance C_self.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cells import BUILDERS
from ..cells.logic import _chain
from ..extract import extract_cell
from ..pcells import Stage
from ..spice.bench import pwl, settle
from ..spice.ngspice import model_lines, run_deck
from ..spice.probe import add_probes, devices

VOLTS = {"lv": 1.2, "hv": 3.3}
# W_p / W_n for balanced rise and fall (from the first Liberty: lv 0.80/1.20 rose 1.42x slower
# than it fell, hv 0.30/0.60 1.41x)
S = {"lv": 2.1, "hv": 2.8}
WN_MAX = {"lv": 0.58, "hv": 0.44}       # widest NMOS finger whose PMOS (S x) fits its window


@dataclass(frozen=True)
class Variant:
    domain: str
    wn: float          # per finger, um
    nf: int
    l: float

    @property
    def wp(self) -> float:
        return round(min(self.wn * S[self.domain], 1.22 if self.domain == "lv" else 1.23) / 0.005) * 0.005

    @property
    def w(self) -> float:            # total NMOS width
        return self.wn * self.nf

    @property
    def x(self) -> float:            # W/L
        return self.w / self.l

    @property
    def name(self) -> str:
        return f"tl_ci_{self.domain}_n{self.wn:.2f}_f{self.nf}_l{self.l:.2f}".replace(".", "p")


VARIANTS = (
    [Variant("lv", wn, 1, l) for wn in (0.30, 0.58) for l in (0.13, 0.25, 0.5, 1.0, 2.0)] +
    [Variant("hv", 0.30, 1, l) for l in (0.45, 0.6, 0.9, 2.0)] +
    [Variant("hv", 0.44, 4, l) for l in (0.45, 0.6, 0.9, 2.0)] +
    [Variant("hv", 0.44, 16, l) for l in (0.45, 0.9)] +
    [Variant("hv", 0.44, 80, 0.45), Variant("hv", 0.44, 128, 0.45)]
)
TAUS = (0.003, 0.006, 0.01, 0.03, 0.1, 0.3, 1, 3, 10, 30, 100, 300, 1000, 3000, 10000)   # ns
EFFORTS = (0.3, 1.0, 4.0, 15.0, 60.0, 250.0, 1000.0)   # external load per unit W/L, fF
C_MAX = 6000.0                          # fF: no load above 6 pF
R_UM = {"lv": 6.0e3, "hv": 14.0e3}     # ohm x um of PMOS width, slow corner; only sizes the time window


def register(v: Variant) -> str:
    if v.name not in BUILDERS:
        BUILDERS[v.name] = lambda ly, v=v: _chain(
            ly, v.name, v.domain, [Stage(v.domain, v.wn, v.wp, nf=v.nf, l=v.l, gate="A", out="Y")],
            "inv", {"Y": "~A"})
    return v.name


def loads(v: Variant) -> list[float]:
    """External loads (F) for a variant: the same electrical efforts for every size."""
    eff = EFFORTS + ((3000.0,) if v.x < 0.2 else ())   # the weakest stages also see slow-spec loads
    return sorted({min(C_MAX, max(0.5, e * v.x)) * 1e-15 for e in eff})


def probed(v: Variant) -> tuple[str, list[str]]:
    sub, ports = extract_cell(register(v))
    ds = devices(sub)
    rail = {"n": "VSS", "p": "VDD" if v.domain == "lv" else "VDDH"}
    text, pr = add_probes(sub, {"n": [m for m in ds if m.kind == "n"], "p": [m for m in ds if m.kind == "p"]}, rail)
    return text, ports + pr


def deck(v: Variant, corner: str, temp: float, tau_ns: float, half: float, method: str = "gear") -> str:
    sub, ports = probed(v)
    vdd = VOLTS[v.domain]
    sup = "VDD" if v.domain == "lv" else "VDDH"
    t0 = 0.2e-9 + tau_ns * 1e-9 / 0.8
    lines = [f"* inverter grid {v.name} {corner} {temp}C tau {tau_ns} ns", model_lines(corner), f".temp {temp}",
             f".option reltol=1e-4 method={method}", sub]
    for k, cl in enumerate(loads(v)):
        nets = {p: f"{p.lower()}_{k}" for p in ports}
        nets["VSS"] = "0"
        lines += [f"X{k} " + " ".join(nets[p] for p in ports) + f" {v.name}_x",
                  f"Vs_{k} {nets[sup]} 0 {vdd}", f"Vo_{k} {nets['VDD' if sup == 'VDDH' else 'VDDH']} 0 "
                  f"{1.2 if sup == 'VDDH' else 3.3}",
                  f"Vpn_{k} {nets['PR_n']} 0 0", f"Vpp_{k} {nets[sup]} {nets['PR_p']} 0",
                  f"Vin_{k} {nets['A']} 0 {pwl(t0, tau_ns * 1e-9, half, vdd)}", f"Cl_{k} {nets['Y']} 0 {cl:.6g}"]
        a, y = nets["A"], nets["Y"]
        e1, e2, e3 = t0, t0 + half, t0 + 2 * half
        lines += [
            f".meas tran tf_{k} TRIG v({y}) VAL={0.9 * vdd} FALL=1 TARG v({y}) VAL={0.1 * vdd} FALL=1",
            f".meas tran tr_{k} TRIG v({y}) VAL={0.1 * vdd} RISE=1 TARG v({y}) VAL={0.9 * vdd} RISE=1",
            f".meas tran df_{k} TRIG v({a}) VAL={vdd / 2} RISE=1 TARG v({y}) VAL={vdd / 2} FALL=1",
            f".meas tran dr_{k} TRIG v({a}) VAL={vdd / 2} FALL=1 TARG v({y}) VAL={vdd / 2} RISE=1",
            f".meas tran qpf_{k} INTEG i(Vpp_{k}) FROM={e1:.6g} TO={e2:.6g}",
            f".meas tran qnr_{k} INTEG i(Vpn_{k}) FROM={e2:.6g} TO={e3:.6g}",
            f".meas tran qpr_{k} INTEG i(Vpp_{k}) FROM={e2:.6g} TO={e3:.6g}",
            f".meas tran qin_{k} INTEG i(Vin_{k}) FROM={e1:.6g} TO={e2:.6g}",
            f".meas tran yf_{k} FIND v({y}) AT={e2 - 0.02 * half:.6g}",
            f".meas tran yr_{k} FIND v({y}) AT={e3 - 0.02 * half:.6g}"]
    lines += [f".tran {(t0 + 2 * half) / 4000:.4g} {t0 + 2 * half:.6g}", ".end"]
    return "\n".join(lines) + "\n"


def window(v: Variant, tau_ns: float) -> float:
    r = R_UM[v.domain] / (v.wp * v.nf) * (v.l / (0.13 if v.domain == "lv" else 0.45))
    return max(2e-9, 3 * tau_ns * 1e-9 + 10 * r * max(loads(v)) * 1.5)


# the edges a window too short leaves without a value: their None is "not settled" (point runs the
# deck again on a longer window); the charges (INTEG) and levels (FIND) are read as they must be there
EDGES = ("tf", "tr", "df", "dr")


def results(m: dict, v: Variant, tau_ns: float) -> list[dict] | None:
    vdd = VOLTS[v.domain]
    out = []
    for k, cl in enumerate(loads(v)):
        q = {n: m.get(f"{n}_{k}") if n in EDGES else m[f"{n}_{k}"]
             for n in EDGES + ("qpf", "qnr", "qpr", "qin", "yf", "yr")}
        if any(q[n] is None for n in EDGES) or q["yf"] > 0.02 * vdd or q["yr"] < 0.98 * vdd:
            return None
        c_sw = (q["qpr"] - q["qnr"]) / vdd
        out.append(dict(domain=v.domain, wn=v.wn, nf=v.nf, l=v.l, w=v.w, x=v.x, tau_in=tau_ns,
                        c_ext=cl * 1e15, c_self=c_sw * 1e15 - cl * 1e15, c_in=-q["qin"] / vdd * 1e15,
                        tau_r=q["tr"] * 1e9, tau_f=q["tf"] * 1e9, d_r=q["dr"] * 1e9, d_f=q["df"] * 1e9,
                        e_sc=vdd * (q["qpf"] + q["qnr"]) / 2 * 1e12, e_tot=vdd * (q["qpf"] + q["qpr"]) / 2 * 1e12))
    return out


def point(v: Variant, corner: str, temp: float, tau_ns: float) -> list[dict]:
    """All loads of one variant at one input transition; the window grows until outputs settle."""
    def attempt(half):
        # a 3 ps edge into a 3.3 V stage can stall the default integration ("timestep too
        # small"): then trapezoidal, then trapezoidal with a looser truncation-error factor
        for method in ("gear", "trap", "trap trtol=1"):
            try:
                m = run_deck(deck(v, corner, temp, tau_ns, half, method=method))
                break
            except RuntimeError as e:
                if "Timestep too small" not in str(e) or method == "trap trtol=1":
                    raise
        return m, results(m, v, tau_ns)

    r, _ = settle(attempt, window(v, tau_ns), f"{v.name} {corner} {temp} C tau {tau_ns} ns")
    for x in r:
        x.update(corner=corner, temp=temp)
    return r
