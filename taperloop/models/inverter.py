"""Inverter models of "Computer-aided Design of Cross-voltage-domain Energy-optimized Tapered
Buffers" (the paper below; sec. 2) refitted from our extracted inverters (models/inv_char.py),
one table per drawn gate length, one sub-model per decade of input transition (the paper's
M_{0.1,1} ... M_{10000,100000}, here 0.003 ns .. 10 us):

  tau_out = a_step C_L / x + a_slope tau_in + t0 + a_sqrt sqrt(tau_in C_L / x)   (rise, fall apart)
  E_sc    = x^2 tau_in^2 / (k1 C_L + k2 x tau_in)                                 (paper eq. 9)
  C_in    = a0 + a1 W L + a2 W          C_dyn = b0 + b1 W + b2 W L               (W: total NMOS width)

x = W/L, C_L the external load (fF), tau in ns, energy in pJ (the paper's Table 1 units).

Where this departs from the paper, and why (measured on our extracted cells, reports/models.md):
* The paper's eq. 5, 1/tau_out = p1 x / C_L + p2 / tau_in, joins the step-response limit and the
  slow-input limit harmonically, so tau_out can never exceed tau_in / p2.  Our inverters' output
  keeps growing with load at slow inputs; fitted per decade the harmonic form missed by 85-190 %
  on average.  The same two limits added (a_step = 1/p1, a_slope = 1/p2), with the stage's own
  intrinsic transition t0 (its output capacitance, the paper's C_out = gamma C_g of eq. 17, is
  proportional to W at a given L) and the slow-input square-root law the paper quotes from [24],
  fit within 8 % on average.  The paper's form is still fitted and its error reported beside ours.
* At SG13G2's short channels, current does not scale with 1/L (lv: short-circuit energy per
  unit W/L differed 5.7x between L = 0.13 and 2 um).  W scales exactly, L does not: so one table
  per drawn L, and the sizer picks L from the characterised lengths.
* E_sc is measured as the stage's transition energy minus its energy at a 3 ps input (where no
  short-circuit current can flow); the 3 ps energy is the stage's dynamic energy, C_dyn the
  capacitance that gives it (channel charge included).
"""
from __future__ import annotations

import json
import time
from pathlib import Path

import numpy as np

from ..spice.ngspice import temp_tag
from . import fitfile
from .fitfile import FITS, OutOfScope

ROWS = Path(__file__).resolve().parents[2] / "build" / "models" / "inv_rows.json"   # the data behind the fits
# sub-models by decade of tau_in (ns); the lowest starts at 3 ps: a 1 ps ramp into a 3.3 V
# stage stalled ngspice ("timestep too small"), and the fastest source here (1 kOhm into ~2 fF)
# gives 4 ps
DECADES = [(0.003, 0.01)] + [(10.0 ** e, 10.0 ** (e + 1)) for e in range(-2, 4)]
CORNERS = ("tt", "ss")
TEMPS = (-40, 27, 125)
VOLTS = {"lv": 1.2, "hv": 3.3}
TAU_FEATURES = ("a_step", "a_slope", "t0", "a_sqrt")
_DECADE_EDGES = np.array([lo for lo, _ in DECADES[1:]])


def _gather(a: np.ndarray, o: np.ndarray, dec: np.ndarray) -> np.ndarray:
    """a[o, dec] for a [stages, decades, k] table; np.take on the flat rows is ~3x faster."""
    return np.take(a.reshape(-1, a.shape[-1]), o * a.shape[1] + dec, axis=0)


def _lsq(A, y, w):
    A = np.asarray(A, float)
    y = np.asarray(y, float)
    w = np.asarray(w, float)
    a, *_ = np.linalg.lstsq(A * w[:, None], y * w, rcond=None)
    return a


def tau_features(tau_in, c_l, x):
    tau_in, c_l, x = np.broadcast_arrays(np.asarray(tau_in, float), np.asarray(c_l, float), np.asarray(x, float))
    return np.stack([c_l / x, tau_in, np.ones_like(tau_in), np.sqrt(tau_in * c_l / x)], axis=-1)


def tau_terms(p: np.ndarray, tau_in, eff):
    """The transition model written out for the traversal: parameters ``p`` [..., 4] (in
    TAU_FEATURES order), input transitions and efforts C_L/(W/L) broadcast against each other.
    Every caller sums the same terms in this one order, so a value is the same to the last bit
    whichever shape it is computed in.  A negative input transition (a stage driven past its
    fit) gives NaN, which the traversal's validity check rejects: not a warning."""
    with np.errstate(invalid="ignore"):
        return p[..., 0] * eff + p[..., 1] * tau_in + p[..., 2] + p[..., 3] * np.sqrt(tau_in * eff)


def tau_eval(p: dict, tau_in, c_l, x):
    return tau_features(tau_in, c_l, x) @ np.array([p[k] for k in TAU_FEATURES])


def fit_tau(rows, key: str) -> dict:
    """Weighted least squares, relative error."""
    y = np.array([r[key] for r in rows])
    a = _lsq(tau_features([r["tau_in"] for r in rows], [r["c_l"] for r in rows], [r["x"] for r in rows]), y,
             np.array([r.get("w", 1.0) for r in rows]) / y)
    return {k: float(v) for k, v in zip(TAU_FEATURES, a)}


def fit_tau_paper(rows, key: str) -> tuple[float, float]:
    """The paper's eq. 5, 1/tau_out = p1 x / C_L + p2 / tau_in, for comparison only."""
    A = [[r["x"] / r["c_l"], 1 / r["tau_in"]] for r in rows]
    y = [1 / r[key] for r in rows]
    p1, p2 = _lsq(A, y, [r[key] for r in rows])
    return float(p1), float(p2)


def esc_model(k1, k2, tau_in, c_l, x):
    den = k1 * np.asarray(c_l) + k2 * np.asarray(x) * np.asarray(tau_in)
    return np.asarray(x) ** 2 * np.asarray(tau_in) ** 2 / np.maximum(den, 1e-30)


def fit_esc(rows) -> tuple[float, float]:
    """k1, k2 > 0 minimising E_sc's error relative to the stage's whole transition energy."""
    from scipy.optimize import least_squares
    t = np.array([r["tau_in"] for r in rows])
    c = np.array([r["c_l"] for r in rows])
    x = np.array([r["x"] for r in rows])
    e = np.array([r["e_sc"] for r in rows])
    tot = np.array([r["e_tot"] for r in rows])
    w = np.sqrt(np.array([r.get("w", 1.0) for r in rows]))

    def res(lp):
        return w * (esc_model(np.exp(lp[0]), np.exp(lp[1]), t, c, x) - e) / tot

    best = None
    for k1 in (1e-2, 1.0, 1e2, 1e4):
        for k2 in (1e-1, 10.0, 1e3, 1e5):
            r = least_squares(res, np.log([k1, k2]))
            if best is None or r.cost < best.cost:
                best = r
    return float(np.exp(best.x[0])), float(np.exp(best.x[1]))


def rel_err(model, meas) -> np.ndarray:
    model, meas = np.asarray(model, float), np.asarray(meas, float)
    return np.abs(model - meas) / np.abs(meas)


def span(values) -> list:
    """[least, greatest] of ``values``: a fitted range, a reported range."""
    return [min(values), max(values)]


def worst(err) -> float:
    """The worst (greatest) of the errors ``err``."""
    return float(np.max(err))


def mean_worst(err) -> list:
    """[mean, worst] of the errors ``err``, as the fit files record them."""
    return [float(np.mean(err)), worst(err)]


def prepare(rows: list[dict], domain: str) -> list[dict]:
    """Per point: W, the transition energy e_tot, and the split into dynamic (the same stage and
    load at the fastest input) and short-circuit (the rest)."""
    v = VOLTS[domain]
    out = [dict(r) for r in rows if r["domain"] == domain]
    for r in out:
        r.setdefault("e_tot", (r["c_self"] + r["c_ext"]) * 1e-3 * v ** 2 / 2 + r["e_sc"])
    base = {}
    for r in out:
        key = (r["corner"], r["temp"], r["wn"], r["nf"], r["l"], round(r["c_ext"], 4))
        if key not in base or r["tau_in"] < base[key]["tau_in"]:
            base[key] = r
    for r in out:
        b = base[(r["corner"], r["temp"], r["wn"], r["nf"], r["l"], round(r["c_ext"], 4))]
        r["c_dyn"] = 2 * b["e_tot"] / (v ** 2 * 1e-3) - r["c_ext"]
        r["e_sc"] = r["e_tot"] - b["e_tot"]
        r["c_l"] = r["c_ext"]
    return out


def fit_caps(rows) -> dict:
    byv = {}
    for r in rows:
        byv.setdefault((r["wn"], r["nf"], r["l"]), []).append(r)
    W = [k[0] * k[1] for k in byv]
    L = [k[2] for k in byv]
    cin = [float(np.median([r["c_in"] for r in v])) for v in byv.values()]
    cdyn = [float(np.median([r["c_dyn"] for r in v])) for v in byv.values()]
    cprobe = [float(np.median([r["c_self"] for r in v])) for v in byv.values()]
    a = _lsq([[1, w * l, w] for w, l in zip(W, L)], cin, [1 / c for c in cin])
    b = _lsq([[1, w, w * l] for w, l in zip(W, L)], cdyn, [1 / c for c in cdyn])
    ea = rel_err([a[0] + a[1] * w * l + a[2] * w for w, l in zip(W, L)], cin)
    eb = rel_err([b[0] + b[1] * w + b[2] * w * l for w, l in zip(W, L)], cdyn)
    c = _lsq([[1, w, w * l] for w, l in zip(W, L)], cprobe, [1 / x for x in cprobe])
    ec = rel_err([c[0] + c[1] * w + c[2] * w * l for w, l in zip(W, L)], cprobe)
    return dict(cin_ff=[float(v) for v in a], cin_err_worst=worst(ea),
                cdyn_ff=[float(v) for v in b], cdyn_err_worst=worst(eb),
                cswitch_ff=[float(v) for v in c], cswitch_err_worst=worst(ec),
                cswitch_definition="the stage's own share of what its supply charges while its output rises "
                                   "(PMOS minus NMOS charge over C_L's swing, minus C_L): how an extracted "
                                   "driver's node charge is split into the stage's own and its load")


def fit_table(rows: list[dict], l: float) -> dict:
    sel_l = [r for r in rows if abs(r["l"] - l) < 1e-9]
    subs = []
    for lo, hi in DECADES:
        sel = [r for r in sel_l if lo * 0.999 <= r["tau_in"] <= hi * 1.001]
        if len(sel) < 8:
            raise RuntimeError(f"L {l}: {len(sel)} points in {lo}..{hi} ns")
        s = dict(tau_lo=lo, tau_hi=hi, points=len(sel))
        t = np.array([r["tau_in"] for r in sel])
        c = np.array([r["c_l"] for r in sel])
        x = np.array([r["x"] for r in sel])
        for edge in ("rise", "fall"):
            key = f"tau_{edge[0]}"
            s[edge] = fit_tau(sel, key)
            meas = [r[key] for r in sel]
            e = rel_err(tau_eval(s[edge], t, c, x), meas)
            s[f"tau_{edge}_err"] = mean_worst(e)
            p1, p2 = fit_tau_paper(sel, key)
            ep = rel_err(c * t / (p1 * x * t + p2 * c), meas)
            s[f"paper_form_{edge}_err"] = mean_worst(ep)
        s["k1"], s["k2"] = fit_esc(sel)
        esc = np.array([r["e_sc"] for r in sel])
        tot = np.array([r["e_tot"] for r in sel])
        ee = np.abs(esc_model(s["k1"], s["k2"], t, c, x) - esc) / tot
        s["esc_err_of_total"] = mean_worst(ee)
        subs.append(s)
    xs = [r["x"] for r in sel_l]
    eff = [r["c_l"] / r["x"] for r in sel_l]
    cls = [r["c_l"] for r in sel_l]
    return dict(l=l, x=span(xs), effort=span(eff), c_l=span(cls), submodels=subs)


def fit_one(rows: list[dict], domain: str, corner: str, temp: float) -> dict:
    from .inv_char import S, VARIANTS
    rows = [r for r in prepare(rows, domain) if r["corner"] == corner and r["temp"] == temp]
    if not rows:
        raise RuntimeError(f"no characterisation rows for {domain} {corner} {temp} C")
    vs = [v for v in VARIANTS if v.domain == domain]
    lengths = sorted({v.l for v in vs})
    return dict(model="inverter tau_out (rise, fall) and E_sc, one table per L, sub-models per decade of tau_in "
                      "(Cross-voltage-domain Energy-optimized Tapered Buffers, sec. 2.1 eq. 5 and sec. 2.2 eq. 9, "
                      "with the changes stated in taperloop/models/inverter.py)",
                device=[f"sg13_{domain}_nmos", f"sg13_{domain}_pmos"], domain=domain, vdd=VOLTS[domain],
                s_wp_over_wn=S[domain], corner=corner, temp_c=temp, extraction="klayout-pex 2.5D CC",
                units=dict(tau="ns", energy="pJ", capacitance="fF", size="um"),
                forms=dict(tau_out="a_step C_L/x + a_slope tau_in + t0 + a_sqrt sqrt(tau_in C_L/x)",
                           e_sc="x^2 tau_in^2 / (k1 C_L + k2 x tau_in)", c_in="a0 + a1 W L + a2 W",
                           c_dyn="b0 + b1 W + b2 W L"),
                variants=[dict(wn=v.wn, wp=v.wp, nf=v.nf, l=v.l) for v in vs],
                range=dict(tau_in=[DECADES[0][0], DECADES[-1][1]], l=lengths),
                tables=[fit_table(rows, l) for l in lengths], **fit_caps(rows))


def fit_name(domain: str, corner: str, temp: float) -> str:
    return f"inv_{domain}_{corner}_{temp_tag(temp)}.json"


def simulate_grid(pool, corners=CORNERS, temps=TEMPS, progress=print) -> list[dict]:
    from . import inv_char as C
    t0 = time.time()
    pool(lambda v: C.extract_cell(C.register(v)), C.VARIANTS)
    progress(f"extracted {len(C.VARIANTS)} inverter variants in {time.time() - t0:.0f} s")
    jobs = [(v, c, t, tau) for c in corners for t in temps for v in C.VARIANTS for tau in C.TAUS]
    jobs.sort(key=lambda j: -j[3] * j[0].nf)          # long ones first: better packing
    rows = [r for rs in pool(lambda j: C.point(*j), jobs) for r in rs]
    progress(f"simulated {len(jobs)} decks ({len(rows)} points) in {time.time() - t0:.0f} s")
    return rows


def fit_all(pool, progress=print, out: Path = FITS, corners=CORNERS, temps=TEMPS) -> list[Path]:
    rows = simulate_grid(pool, corners, temps, progress)
    ROWS.parent.mkdir(parents=True, exist_ok=True)
    ROWS.write_text(json.dumps(rows))
    files = []
    for d in ("lv", "hv"):
        for c in corners:
            for t in temps:
                files.append(fitfile.write(out / fit_name(d, c, t), fit_one(rows, d, c, t)))
    return files


class InvModel:
    """One fit file, evaluated with its scope checked: L (a fitted length), W/L, C_L/x, tau_in and
    temperature."""

    def __init__(self, rec: dict):
        self.rec = rec
        self.domain = rec["domain"]
        self.vdd = rec["vdd"]
        self.lengths = [t["l"] for t in rec["tables"]]

    @classmethod
    def load(cls, domain: str, corner: str, temp: float, fits: Path = FITS) -> "InvModel":
        return cls(fitfile.read(Path(fits) / fit_name(domain, corner, temp)))

    def table(self, l: float) -> dict:
        for t in self.rec["tables"]:
            if abs(t["l"] - l) < 1e-9:
                return t
        raise OutOfScope(f"{self.domain} inverter model: L = {l} um not characterised (lengths: {self.lengths})")

    def sub(self, l: float, tau_in: float) -> dict:
        for s in self.table(l)["submodels"]:
            if s["tau_lo"] * (1 - 1e-9) <= tau_in <= s["tau_hi"] * (1 + 1e-9):
                return s
        lo, hi = self.rec["range"]["tau_in"]
        raise OutOfScope(f"{self.domain} inverter model: tau_in {tau_in:.4g} ns outside {lo}..{hi} ns")

    def check(self, temp: float, l: float, tau_in: float, x: float, c_l: float) -> None:
        fitfile.check_temp(self.rec, temp, f"{self.domain} inverter model")
        t = self.table(l)
        self.sub(l, tau_in)
        if not t["x"][0] * 0.999 <= x <= t["x"][1] * 1.001:
            raise OutOfScope(f"{self.domain} inverter model, L {l}: W/L {x:.3g} outside {t['x'][0]:.3g}..{t['x'][1]:.3g}")
        if not t["effort"][0] * 0.999 <= c_l / x <= t["effort"][1] * 1.001:
            raise OutOfScope(f"{self.domain} inverter model, L {l}: C_L/(W/L) {c_l / x:.3g} fF outside "
                             f"{t['effort'][0]:.3g}..{t['effort'][1]:.3g}")

    def c_in(self, w: float, l: float) -> float:
        a = self.rec["cin_ff"]
        return a[0] + a[1] * w * l + a[2] * w

    def c_switch(self, w: float, l: float) -> float:
        c = self.rec["cswitch_ff"]
        return c[0] + c[1] * w + c[2] * w * l

    def c_dyn(self, w: float, l: float) -> float:
        b = self.rec["cdyn_ff"]
        return b[0] + b[1] * w + b[2] * w * l

    def tau(self, edge: str, l: float, tau_in: float, c_l: float, x: float) -> float:
        return float(tau_eval(self.sub(l, tau_in)[edge], tau_in, c_l, x))

    def e_sc(self, l: float, tau_in: float, c_l: float, x: float) -> float:
        s = self.sub(l, tau_in)
        return float(esc_model(s["k1"], s["k2"], tau_in, c_l, x))

    # vectorised over stages with (possibly different) lengths, for the traversal
    def arrays(self, lengths: np.ndarray) -> dict:
        """Per stage (by its L): parameter arrays [N, decades, ...] and its x / effort ranges."""
        have = np.asarray(self.lengths, float)          # each stage's nearest fitted L (the first on a tie)
        idx = np.argmin(np.abs(have[None, :] - np.asarray(lengths, float)[:, None]), axis=1)
        tabs = self.rec["tables"]
        tr = np.array([[[s["rise"][k] for k in TAU_FEATURES] for s in t["submodels"]] for t in tabs])
        tf = np.array([[[s["fall"][k] for k in TAU_FEATURES] for s in t["submodels"]] for t in tabs])
        kk = np.array([[[s["k1"], s["k2"]] for s in t["submodels"]] for t in tabs])
        xr = np.array([t["x"] for t in tabs])
        er = np.array([t["effort"] for t in tabs])
        return dict(rise=tr[idx], fall=tf[idx], k=kk[idx], x=xr[idx], effort=er[idx])

    @staticmethod
    def decade(tau_in: np.ndarray) -> np.ndarray:
        return _DECADE_EDGES.searchsorted(tau_in, side="right")

    def tau_outer(self, arr: dict, o, edge: str, tau_in, c_l, x):
        """Output transitions of stages ``o`` [S] (input transitions ``tau_in``, ratios ``x``
        [S]) each driving every load of ``c_l`` [K]: [S, K] (``tau_terms``; each stage's
        parameters gathered once)."""
        p = _gather(arr[edge], o, self.decade(tau_in))
        return tau_terms(p[:, None, :], tau_in[:, None], c_l[None, :] / x[:, None])

    def in_range_outer(self, arr: dict, o, tau_in, c_l, x):
        """in_range of stages ``o`` [S] each driving every load of ``c_l`` [K]: [S, K]."""
        lo, hi = self.rec["range"]["tau_in"]
        eff = c_l[None, :] / x[:, None]
        xr, er = arr["x"][o], arr["effort"][o]
        own = (tau_in >= lo) & (tau_in <= hi) & (x >= xr[:, 0] * 0.999) & (x <= xr[:, 1] * 1.001)
        return own[:, None] & (eff >= (er[:, 0] * 0.999)[:, None]) & (eff <= (er[:, 1] * 1.001)[:, None])

    def esc_outer(self, arr: dict, o, tau_in, c_l, x):
        """esc_v of stages ``o`` [S] each driving every load of ``c_l`` [K]: [S, K]."""
        k = _gather(arr["k"], o, self.decade(tau_in))
        return esc_model(k[:, 0, None], k[:, 1, None], tau_in[:, None], c_l[None, :], x[:, None])

    def esc_v(self, arr: dict, o, tau_in, c_l, x):
        k = _gather(arr["k"], o, self.decade(tau_in))
        return esc_model(k[:, 0], k[:, 1], tau_in, c_l, x)

    def in_range(self, arr: dict, o, tau_in, c_l, x):
        lo, hi = self.rec["range"]["tau_in"]
        eff = c_l / x
        xr, er = arr["x"][o], arr["effort"][o]
        return ((tau_in >= lo) & (tau_in <= hi) & (x >= xr[:, 0] * 0.999) & (x <= xr[:, 1] * 1.001)
                & (eff >= er[:, 0] * 0.999) & (eff <= er[:, 1] * 1.001))
