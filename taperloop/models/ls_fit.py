"""The level shifter's models of "Computer-aided Design of Cross-voltage-domain Energy-optimized
Tapered Buffers" (the paper below; sec. 3), refitted from our extracted
cross-coupled shifter core, at tt and ss, -40 / 27 / 125 C:

  beta    = W_n L / (W_p L_min) = s1 tau_in + s2        rise and fall of Q2 balanced (eq. 13)
  E_sc,ls = r1 k tau_in + r2,  k = (W_p/L)/(W_p,min/L_min)                          (eq. 15)
  tau_out,ls = 2.2 R_eq,p0 / k * (C_x + C_q2)         Q2's rise through P2 (eq. 16, sec. 3.2)
  C_in,ls = c0 + c1 W_n L                              input capacitance of pin A (eq. 19)
  E_dyn,ls (VDDH) = VDDH^2/2 (d0 + d1 W_n + d2 W_p L);  E_lv,ls (VDD) = e0 + e1 W_n L (inner inverter)

The sizing follows the paper's rule: k >= 1 keeps L = L_min and widens W_p; k < 1 keeps W_p at its
minimum and lengthens L (both devices of the latch share L).  Each variant (k, beta) is drawn by
the same generator as tl_ls_up_cc (its 0.60/1.23 um output inverter is the open-load Q2 sees),
extracted with klayout-pex and simulated.

E_sc,ls is measured, not inferred: 0 V probes sit between each latch PMOS and VDDH.  When A rises,
N2 pulls Q2 down against P2: every coulomb through P2 in that half-period goes straight to ground
(Q2 falls, so none of it charges Q2).  Likewise P1 while Q1 falls.  E_sc,ls per transition is
VDDH times the mean of those two charges; the rest of the VDDH energy is switched capacitance.
"""
from __future__ import annotations

import math
import time
from pathlib import Path

import numpy as np

from ..cells import BUILDERS
from ..cells.shifters import _level_up
from ..extract import extract_cell
from ..spice.bench import pwl
from ..spice.ngspice import model_lines, run_deck, temp_tag
from ..spice.probe import add_probes, devices
from . import fitfile
from .fitfile import FITS
from .inverter import mean_worst, span

L_MIN = 0.45                 # um, hv
WP_MIN = 0.30                # um
K_GRID = (0.5, 1.0, 2.0, 4.0)
BETAS = {0.5: (10.0, 13.5, 18.0, 24.0, 32.0, 42.0),      # a long latch (k < 1) needs a larger beta
         1.0: (4.0, 5.5, 7.5, 10.0, 13.5, 18.0, 24.0), 2.0: (4.0, 5.5, 7.5, 10.0, 13.5, 18.0, 24.0),
         4.0: (4.0, 5.5, 7.5, 10.0, 13.5, 18.0, 24.0)}
TAUS = (0.05, 0.1, 0.2, 0.5, 1.0, 2.0)      # ns, 10-90 % input transition
BETA_SUBS = ((0.05, 0.5), (0.5, 2.0))      # ns: beta's sub-models (beta bends up at slow inputs)
TAU_CX = 0.2                 # ns: input transition of the load sweep
CXS = (0.0, 10e-15, 30e-15)  # F: extra load on Q2
INV = (0.55, 0.80)           # the core's 1.2 V inverter (W_n, W_p), L 0.13
OUT_INV = (0.60, 1.23)       # the variant's output inverter (Q2's open load), L 0.45
CORNERS = ("tt", "ss")
TEMPS = (-40, 27, 125)
VDD, VDDH = 1.2, 3.3


def geometry(k: float, beta: float) -> dict:
    """Latch sizes for a sizing factor k and beta (paper sec. 5.1): W_n = beta k W_p,min."""
    if not 0.2 <= k <= 4.1:
        raise ValueError(f"k = {k} outside 0.2 .. 4.1 (W_p up to one 1.23 um finger, L up to 2.25 um)")
    l = L_MIN if k >= 1 else round(L_MIN / k / 0.005) * 0.005
    wp = round(WP_MIN * k / 0.005) * 0.005 if k >= 1 else WP_MIN
    wn = beta * wp * L_MIN / l
    nf, w = split_fingers(wn)
    return dict(l=l, wp=wp, wn_total=round(w * nf, 4), wn=w, nfn=nf, beta=w * nf * l / (wp * L_MIN))


WN_FINGER = (0.425, 0.60)    # um: pull-down finger widths whose gate contact (y 4.72) clears the contacts


def split_fingers(wn: float) -> tuple[int, float]:
    """Fingers and width per finger (5 nm grid, inside WN_FINGER) closest to a total width."""
    best = None
    for nf in range(1, 64):
        w = min(max(round(wn / nf / 0.005) * 0.005, WN_FINGER[0]), WN_FINGER[1])
        err = abs(w * nf - wn)
        if best is None or err < best[0] - 1e-9:
            best = (err, nf, w)
    return best[1], best[2]


def sizes_for(k: float, beta: float) -> dict:
    g = geometry(k, beta)
    return dict(lv=INV, wn=g["wn"], nfn=g["nfn"], ln=g["l"], wp=g["wp"], lp=g["l"], out=OUT_INV)


def variant_name(k: float, beta: float) -> str:
    return f"tl_ls_cc_k{k:.2f}_b{beta:.2f}".replace(".", "p")


def register(k: float, beta: float) -> str:
    """Make the variant buildable by name (and so extractable like any cell)."""
    name = variant_name(k, beta)
    BUILDERS[name] = lambda ly, kk=k, b=beta, n=name: _level_up(ly, "cc", sizes_for(kk, b), n)
    return name


def latch_nets(sub: str) -> dict:
    """Q2 (the output inverter's gate), Q1 and the latch PMOS P1 (drain Q1) / P2 (drain Q2)."""
    ds = devices(sub)
    outs = [m for m in ds if m.domain == "hv" and m.kind == "n" and "Y" in (m.d, m.s)]
    if not outs:
        raise RuntimeError("cannot find the output inverter")
    q2 = outs[0].g
    p2 = [m for m in ds if m.domain == "hv" and m.kind == "p" and q2 in (m.d, m.s) and "Y" not in (m.d, m.s)]
    p1 = [m for m in ds if m.domain == "hv" and m.kind == "p" and m.g == q2 and "Y" not in (m.d, m.s)]
    if not p1 or not p2:
        raise RuntimeError("cannot find the latch PMOS")
    q1 = p1[0].d if p1[0].d != "VDDH" else p1[0].s
    po = [m for m in ds if m.domain == "hv" and m.kind == "p" and "Y" in (m.d, m.s)]
    return dict(q2=q2, q1=q1, p1=p1, p2=p2, po=po)


def probed(sub: str) -> tuple[str, str, list[str]]:
    """The extracted variant with Q2 as a port and probes on P1, P2; returns (text, q2, probe ports)."""
    import re
    n = latch_nets(sub)
    text, ports = add_probes(sub, {"p1": n["p1"], "p2": n["p2"], "po": n["po"]}, {"p": "VDDH", "n": "VSS"})
    q2 = n["q2"]
    text = re.sub(r"^(\.SUBCKT \S+ .*)$", lambda m: m.group(1) + " " + q2, text, count=1, flags=re.M)
    return text, q2, ports


def deck(sub: str, ports: list[str], name: str, corner: str, temp: float, tau: float, cx: float) -> tuple[str, float]:
    half = 4e-9 + 6 * tau * 1e-9
    t0 = 0.5e-9
    nets = {p: p.lower() for p in ports}
    nets["VSS"] = "0"
    lines = [f"* shifter sweep {name} {corner} {temp} tau {tau} cx {cx}", model_lines(corner), f".temp {temp}",
             ".option reltol=1e-4 method=gear", sub,
             f"X0 {' '.join(nets[p] for p in ports)} {name}",
             f"Vdd vdd 0 {VDD}", f"Vddh vddh 0 {VDDH}", "Vp1 vddh pr_p1 0", "Vp2 vddh pr_p2 0", "Vpo vddh pr_po 0",
             f"Va a 0 {pwl(t0, tau * 1e-9, half, VDD)}", "Cl y 0 1f", f"Cx q2 0 {cx:.4g}",
             f".meas tran tr TRIG v(q2) VAL={0.1 * VDDH} RISE=1 TARG v(q2) VAL={0.9 * VDDH} RISE=1",
             f".meas tran tf TRIG v(q2) VAL={0.9 * VDDH} FALL=1 TARG v(q2) VAL={0.1 * VDDH} FALL=1",
             f".meas tran eh INTEG i(Vddh) FROM={t0:.4g} TO={t0 + 2 * half:.4g}",
             f".meas tran el INTEG i(Vdd) FROM={t0:.4g} TO={t0 + 2 * half:.4g}",
             f".meas tran lh AVG i(Vddh) FROM={0.1 * t0:.4g} TO={0.9 * t0:.4g}",
             f".meas tran ll AVG i(Vdd) FROM={0.1 * t0:.4g} TO={0.9 * t0:.4g}",
             f".meas tran qa INTEG i(Vp2) FROM={t0:.4g} TO={t0 + half:.4g}",
             f".meas tran qb INTEG i(Vp1) FROM={t0 + half:.4g} TO={t0 + 2 * half:.4g}",
             f".meas tran qo INTEG i(Vpo) FROM={t0:.4g} TO={t0 + 2 * half:.4g}",
             f".meas tran qin INTEG i(Va) FROM={t0:.4g} TO={t0 + 0.5 * half:.4g}",
             f".tran {2 * half / 3000:.4g} {t0 + 2 * half + 0.2e-9:.4g}", ".end"]
    return "\n".join(lines) + "\n", 2 * half


def point(k: float, beta: float, corner: str, temp: float, tau: float, cx: float = 0.0) -> dict:
    name = register(k, beta)
    sub, ports = extract_cell(name)
    sub, _, pr = probed(sub)
    text, win = deck(sub, ports + pr + ["Q2"], f"{name}_x", corner, temp, tau, cx)
    m = run_deck(text)
    g = geometry(k, beta)
    # Q2's rise or fall that did not happen (ngspice reports tr or tf failed): the latch does not
    # flip both ways in its half period at this beta, an outcome the sweep looks for; the point
    # keeps tr / tf None and no energies, and the fits leave it out (fit_all counts such points).
    # The charges (INTEG, AVG) are read as they must be there.
    r = dict(k=k, beta=g["beta"], corner=corner, temp=temp, tau=tau, cx=cx, tr=m.get("tr"), tf=m.get("tf"),
             wn=g["wn_total"], wp=g["wp"], l=g["l"])
    if None in (r["tr"], r["tf"]):
        return r
    # the latch's VDDH energy per cycle: leakage removed, and without the output inverter's
    # (a driver replaces it by its first back-end stage, which the inverter models cover)
    e_cycle_h = (-m["eh"] + m["lh"] * win - m["qo"]) * VDDH
    e_sc = VDDH * (m["qa"] + m["qb"]) / 2                  # per transition
    r.update(esc=e_sc, edyn=e_cycle_h / 2 - e_sc, elv=(-m["el"] + m["ll"] * win) * VDD / 2,
             cin=-m["qin"] / VDD)
    return r


def balanced(rows: list[dict], key: str = "beta") -> tuple[float, dict] | None:
    """beta where tau_f = tau_r (interpolation in log beta); with it, the other measures
    interpolated the same way."""
    pts = sorted((r for r in rows if r.get("esc") is not None), key=lambda r: r["beta"])
    for r0, r1 in zip(pts, pts[1:]):
        d0, d1 = r0["tf"] - r0["tr"], r1["tf"] - r1["tr"]
        if d0 > 0 >= d1 or d0 < 0 <= d1:
            f = d0 / (d0 - d1)
            x0, x1 = math.log(r0["beta"]), math.log(r1["beta"])
            beta = math.exp(x0 + (x1 - x0) * f)
            mix = {q: r0[q] + (r1[q] - r0[q]) * f for q in ("esc", "edyn", "elv", "tr", "tf", "wn", "cin")}
            mix["slope"] = (math.log(r1["tf"] / r1["tr"]) - math.log(r0["tf"] / r0["tr"])) / (x1 - x0)
            return beta, mix
    return None


def lsq(cols: list, y, rel: bool = True) -> tuple[np.ndarray, float, float]:
    """Least squares y = sum a_i col_i (relative error weighting); returns a, mean and worst
    relative error."""
    A = np.column_stack([np.asarray(c, float) for c in cols])
    y = np.asarray(y, float)
    w = 1 / np.abs(y) if rel else np.ones_like(y)
    a, *_ = np.linalg.lstsq(A * w[:, None], y * w, rcond=None)
    err = np.abs(A @ a - y) / np.abs(y)
    return (a, *mean_worst(err))


def sub_top(hi: float, taus: list[float]) -> float:
    """A beta sub-model's upper end: its range's top ``hi``, or the greatest input transition
    balanced in it if that is less."""
    return min(hi, max(taus))


def fit_k(rows: list[dict], k: float, corner: str, temp: float) -> dict:
    """The paper's forms at one k: beta(tau_in), E_sc,ls(k tau_in) at the balanced beta, and Q2's
    rise 2.2 R (C_x + c0 + c1 W_n)."""
    main = [r for r in rows if r["corner"] == corner and r["temp"] == temp and r["cx"] == 0 and r["k"] == k]
    bal = []
    for tau in TAUS:
        b = balanced([r for r in main if r["tau"] == tau])
        if b:
            bal.append(dict(k=k, tau=tau, beta=b[0], **b[1]))
    if len(bal) < 3:
        raise RuntimeError(f"{corner} {temp} C, k = {k}: beta balanced at only {len(bal)} input transitions "
                           f"(beta grid {BETAS[k]})")
    subs = []
    for lo, hi in BETA_SUBS:                 # the paper's linear form, one sub-model per range
        sel = [p for p in bal if lo <= p["tau"] <= hi]
        if len(sel) < 2:
            continue
        (a1, a2), sm, sw = lsq([[p["tau"] for p in sel], [1] * len(sel)], [p["beta"] for p in sel])
        subs.append(dict(tau_lo=lo, tau_hi=sub_top(hi, [p["tau"] for p in sel]), s1_per_ns=a1, s2=a2,
                         beta_err=[sm, sw]))
    errs = [abs(beta_of(dict(beta_sub=subs), p["tau"]) - p["beta"]) / p["beta"] for p in bal]
    bm, bw = mean_worst(errs)
    (r1, r2), em, ew = lsq([[k * p["tau"] for p in bal], [1] * len(bal)], [p["esc"] * 1e12 for p in bal])
    lx = [r for r in rows if r["corner"] == corner and r["temp"] == temp and r["tau"] == TAU_CX
          and r["k"] == k and r.get("tr") is not None]
    (a, ac0, ac1), tm, tw = lsq([[r["cx"] * 1e15 for r in lx], [1] * len(lx), [r["wn"] for r in lx]],
                                [r["tr"] * 1e9 for r in lx])
    return dict(k=k, l=geometry(k, 10)["l"], wp=geometry(k, 10)["wp"], tau_in=span([p["tau"] for p in bal]),
                beta=span(BETAS[k]),
                beta_sub=subs, beta_err=[bm, bw], r1_pj_per_ns=r1, r2_pj=r2, esc_err=[em, ew],
                req_kohm=a / 2.2 * 1e3, cq2_ff=[ac0 / a, ac1 / a], tau_out_err=[tm, tw],
                dln_ratio_dln_beta=float(np.mean([p["slope"] for p in bal])),
                points=[dict(tau_ns=p["tau"], beta=round(p["beta"], 4), esc_pj=p["esc"] * 1e12,
                             tau_r_ns=p["tr"] * 1e9, tau_f_ns=p["tf"] * 1e9) for p in bal])


def fit_point(rows: list[dict], corner: str, temp: float) -> dict:
    per_k = [fit_k(rows, k, corner, temp) for k in K_GRID]
    allv = [r for r in rows if r["corner"] == corner and r["temp"] == temp and r["cx"] == 0
            and r.get("cin") is not None]
    one = [1] * len(allv)
    wn = [r["wn"] for r in allv]
    wl = [r["wn"] * r["l"] for r in allv]
    wpl = [r["wp"] * r["l"] for r in allv]
    (c0, c1, c2), _, cw = lsq([one, wl, wn], [r["cin"] * 1e15 for r in allv])
    csw = [r["edyn"] * 2 / VDDH ** 2 * 1e15 for r in allv]
    (d0, d1, d2, d3), _, dw = lsq([one, wn, wl, wpl], csw)
    (e0, e1, e2, e3), _, lw = lsq([one, wl, wn, [r["tau"] for r in allv]], [r["elv"] * 1e12 for r in allv])
    return dict(
        model="cross-coupled level shifter core (Cross-voltage-domain Energy-optimized Tapered Buffers, "
              "sec. 3.1 eq. 13, sec. 3.2 eqs. 15 and 16, sec. 5.1 eq. 19), one table per k",
        cell="tl_ls_up_cc generator: lv inverter 0.55/0.80 um L 0.13; latch L = 0.45 um for k >= 1 "
             "(W_p = 0.30 k), W_p = 0.30 um and L = 0.45/k for k < 1; W_n = beta W_p L_min / L",
        devices=["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"],
        corner=corner, temp_c=temp, vdd=VDD, vddh=VDDH, extraction="klayout-pex 2.5D CC",
        units=dict(tau="ns", energy="pJ", capacitance="fF", size="um", resistance="kOhm"),
        range=dict(tau_in=[min(TAUS), max(TAUS)], k=list(K_GRID), c_x=[0.0, max(CXS) * 1e15]),
        note="The paper takes beta as independent of L; in SG13G2's thick-oxide devices it is not "
             "(a latch at L = 0.9 um balances near beta 18-40, at 0.45 um near 5-10), so beta, E_sc,ls "
             "and Q2's pull-up are fitted per k, each in the paper's form.",
        per_k=per_k,
        esc_definition="VDDH x charge through the latch PMOS whose drain is falling (P2 while A rises, "
                       "P1 while A falls), mean of both edges, at the balanced beta",
        cq2_definition="Q2's rise: tau = 2.2 R (C_x + c0 + c1 W_n); c0 includes the 0.60/1.23 um L 0.45 output "
                       "inverter's gate, which a driver replaces by its first back-end stage",
        cin_ff=[c0, c1, c2], cin_definition="C_in(A) = c0 + c1 W_n L + c2 W_n", cin_err_worst=cw,
        csw_ff=[d0, d1, d2, d3], csw_definition="C_sw,ls = d0 + d1 W_n + d2 W_n L + d3 W_p L (VDDH, the latch "
        "without the output inverter's own supply current: E_dyn,ls = C_sw,ls VDDH^2 / 2)",
        csw_err_worst=dw, elv_pj=[e0, e1, e2, e3],
        elv_definition="E_lv,ls = e0 + e1 W_n L + e2 W_n + e3 tau_in (the inner 1.2 V inverter, VDD)", elv_err_worst=lw)


def beta_of(tb: dict, tau: float) -> float:
    """beta = s1 tau_in + s2 of the sub-model whose range holds tau (ends shared: the lower one)."""
    for sb in tb["beta_sub"]:
        if sb["tau_lo"] * (1 - 1e-9) <= tau <= sb["tau_hi"] * (1 + 1e-9):
            return sb["s1_per_ns"] * tau + sb["s2"]
    raise fitfile.OutOfScope(f"level-shifter beta: tau_in {tau:.3g} ns outside "
                             f"{tb['beta_sub'][0]['tau_lo']:.3g} .. {tb['beta_sub'][-1]['tau_hi']:.3g} ns")


def table(fit: dict, k: float) -> dict:
    for t in fit["per_k"]:
        if abs(t["k"] - k) < 1e-9:
            return t
    raise fitfile.OutOfScope(f"level-shifter fit has no table for k = {k} (fitted: {fit['range']['k']})")


def fit_all(pool, progress=print, out: Path = FITS) -> list[Path]:
    """Sweep, fit, and write one file per corner and temperature."""
    t0 = time.time()
    variants = [(k, b) for k in K_GRID for b in BETAS[k]]
    for v in variants:
        register(*v)
    pool(lambda v: extract_cell(variant_name(*v)), variants)
    progress(f"extracted {len(variants)} shifter variants in {time.time() - t0:.0f} s")
    jobs = [(k, b, c, t, tau, 0.0) for c in CORNERS for t in TEMPS for tau in TAUS for k, b in variants]
    jobs += [(k, b, c, t, TAU_CX, cx) for c in CORNERS for t in TEMPS for cx in CXS[1:] for k, b in variants]
    rows = pool(lambda j: point(*j), jobs)
    still = sum(None in (r["tr"], r["tf"]) for r in rows)
    progress(f"simulated {len(jobs)} points in {time.time() - t0:.0f} s ({still} in which the latch did not "
             "flip: left out of the fits)")
    files = []
    for c in CORNERS:
        for t in TEMPS:
            files.append(fitfile.write(out / f"ls_cc_{c}_{temp_tag(t)}.json", fit_point(rows, c, t)))
    return files


def load(corner: str, temp: float, scope_temp: float | None = None) -> dict:
    """The fit for (corner, temp).  ``scope_temp``: the temperature it is about to be used at;
    a mismatch raises TemperatureMismatch."""
    fit = fitfile.read(FITS / f"ls_cc_{corner}_{temp_tag(temp)}.json")
    if scope_temp is not None:
        fitfile.check_temp(fit, scope_temp, "level-shifter fit")
    return fit


def beta_for(tau_ns: float, corner: str, temp: float, k: float = 1.0, fit: dict | None = None) -> float:
    fit = fit or load(corner, temp)
    fitfile.check_scope(fit, temp, "level-shifter beta", tau_in=tau_ns)
    return beta_of(table(fit, k), tau_ns)


def plot(path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(2, len(K_GRID), figsize=(4 * len(K_GRID), 7.5))
    xs = np.linspace(min(TAUS), max(TAUS), 50)
    for c in CORNERS:
        for t in TEMPS:
            d = load(c, t)
            for j, k in enumerate(K_GRID):
                tb = table(d, k)
                x = [p["tau_ns"] for p in tb["points"]]
                l, = axs[0, j].plot(x, [p["beta"] for p in tb["points"]], "o", ms=3, label=f"{c} {t} C")
                for sb in tb["beta_sub"]:
                    xx = xs[(xs >= sb["tau_lo"]) & (xs <= sb["tau_hi"])]
                    axs[0, j].plot(xx, sb["s1_per_ns"] * xx + sb["s2"], "-", color=l.get_color())
                axs[1, j].plot([k * v for v in x], [p["esc_pj"] * 1e3 for p in tb["points"]], "o", ms=3,
                               color=l.get_color())
                axs[1, j].plot(k * xs, (tb["r1_pj_per_ns"] * k * xs + tb["r2_pj"]) * 1e3, "-", color=l.get_color())
    for j, k in enumerate(K_GRID):
        axs[0, j].set_title(f"k = {k}: beta = s1 tau_in + s2")
        axs[0, j].set_xlabel("tau_in (ns)")
        axs[0, j].set_ylabel("balanced beta")
        axs[1, j].set_title(f"k = {k}: E_sc,ls = r1 k tau_in + r2")
        axs[1, j].set_xlabel("k tau_in (ns)")
        axs[1, j].set_ylabel("E_sc,ls per transition (fJ)")
    axs[0, 0].legend(fontsize=7)
    fig.suptitle("tl_ls_up_cc core, extracted (points) and fits (lines)")
    fig.tight_layout()
    path.parent.mkdir(exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path
