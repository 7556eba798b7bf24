"""The level shifter's sizing factor and short-circuit energy (paper, section 3), refitted from
our extracted cross-coupled shifter.

beta = W_n L / (W_p L_min) = s1 tau_in + s2       (rise and fall transition of Q2 balanced)
E_sc,ls = r1 k tau_in + r2,  k = (W_p/L) / (W_p,min/L_min)

The shifter is drawn by the same generator as tl_ls_up_cc with both device lengths at the hv
minimum (the paper's identical L) and W_p at its minimum (k = 1); W_n sweeps beta.  Each
variant is laid out, extracted (klayout-pex) and simulated open-loaded (its own output
inverter only) at tt and ss, -40/27/125 C.  Q2 is the net driving the output inverter's gates.
"""
from __future__ import annotations

import json
import math
import re
import time
from pathlib import Path

import numpy as np

from ..cells import BUILDERS
from ..cells.shifters import _level_up
from ..extract import extract_cell
from ..spice.bench import pwl
from ..spice.ngspice import model_lines, run_deck, temp_tag

FITS = Path(__file__).resolve().parent / "fits"
L = 0.45
WP = 0.30
BETAS = [3.0, 4.0, 5.5, 7.5, 10.0, 13.5, 18.0]
TAUS = [0.05, 0.1, 0.2, 0.4, 0.8]          # ns, 10-90 % input transition
TAU_SC0 = 0.01                              # ns: the "no short-circuit" reference edge
CORNERS = ("tt", "ss")
TEMPS = (-40, 27, 125)


def variant_name(beta: float) -> str:
    return f"tl_ls_cc_b{beta:.2f}".replace(".", "p")


def sizes_for(beta: float) -> dict:
    wn = beta * WP * 0.45 / L
    nf = max(1, math.ceil(wn / 0.6 - 1e-9))
    w = round(wn / nf / 0.005) * 0.005
    if w < 0.3:
        raise ValueError(f"beta {beta}: W_n {wn:.2f} um cannot be drawn in {nf} fingers")
    return dict(lv=(0.55, 0.80), wn=w, nfn=nf, wp=WP, lp=L, out=(0.60, 1.23))


def register(beta: float) -> str:
    """Make the variant buildable by name (and so extractable like any cell)."""
    name = variant_name(beta)
    BUILDERS[name] = lambda ly, b=beta, n=name: _level_up(ly, "cc", sizes_for(b), n)
    return name


def with_q2_port(sub: str) -> str:
    """Expose Q2 (the gate net of the output inverter's devices) as a sixth port."""
    m = re.search(r"^X\S+ Y (\S+) VSS VSS sg13_hv_nmos", sub, re.M) or \
        re.search(r"^X\S+ VSS (\S+) Y VSS sg13_hv_nmos", sub, re.M)
    if not m:
        raise RuntimeError("cannot find the output inverter's gate net")
    q2 = m.group(1)
    return re.sub(r"^(\.SUBCKT \S+ .*)$", rf"\1 {re.escape(q2)}".replace("\\\\", "\\"), sub, count=1,
                  flags=re.M), q2


def deck(sub: str, ports: list[str], name: str, corner: str, temp: float, tau: float) -> str:
    half = 4e-9 + 6 * tau * 1e-9
    t0 = 0.5e-9
    nets = {p: p.lower() for p in ports}
    nets["VSS"] = "0"
    lines = [f"* beta sweep {name} {corner} {temp} tau {tau}", model_lines(corner), f".temp {temp}",
             ".option reltol=1e-4 method=gear", sub,
             f"X0 {' '.join(nets[p] for p in ports)} q2 {name}",
             "Vdd vdd 0 1.2", "Vddh vddh 0 3.3", f"Va a 0 {pwl(t0, tau * 1e-9, half, 1.2)}",
             "Cl y 0 1f",
             ".meas tran tr TRIG v(q2) VAL=0.33 RISE=1 TARG v(q2) VAL=2.97 RISE=1",
             ".meas tran tf TRIG v(q2) VAL=2.97 FALL=1 TARG v(q2) VAL=0.33 FALL=1",
             f".meas tran eh INTEG i(Vddh) FROM={t0:.4g} TO={t0 + 2 * half:.4g}",
             f".meas tran lh AVG i(Vddh) FROM={0.1 * t0:.4g} TO={0.9 * t0:.4g}",
             f".tran {2 * half / 3000:.4g} {t0 + 2 * half + 0.2e-9:.4g}", ".end"]
    return "\n".join(lines) + "\n", t0 + 2 * half - t0


def point(beta: float, corner: str, temp: float, tau: float) -> dict:
    name = register(beta)
    sub, ports = extract_cell(name)
    sub, _ = with_q2_port(sub)
    text, win = deck(sub, ports, f"{name}_x", corner, temp, tau)
    m = run_deck(text)
    e = None if m.get("eh") is None else (-m["eh"] + m["lh"] * win) * 3.3   # per cycle, leakage removed
    return dict(beta=beta, corner=corner, temp=temp, tau=tau, tr=m.get("tr"), tf=m.get("tf"), e=e)


def balanced_beta(rows: list[dict]) -> float | None:
    """beta where tau_f = tau_r, by interpolation in log(beta) of (tau_f - tau_r)."""
    pts = sorted((r["beta"], r["tf"] - r["tr"]) for r in rows if r["tr"] and r["tf"])
    for (b0, d0), (b1, d1) in zip(pts, pts[1:]):
        if d0 > 0 >= d1 or d0 < 0 <= d1:
            x0, x1 = math.log(b0), math.log(b1)
            return math.exp(x0 + (x1 - x0) * d0 / (d0 - d1))
    return None


def fit_line(x, y) -> tuple[float, float, float, float]:
    """Least squares y = a x + b; returns a, b, mean and worst relative error."""
    a, b = np.polyfit(np.asarray(x), np.asarray(y), 1)
    pred = a * np.asarray(x) + b
    rel = np.abs(pred - np.asarray(y)) / np.abs(np.asarray(y))
    return float(a), float(b), float(rel.mean()), float(rel.max())


def fit_line_abs(x, y) -> tuple[float, float, float, float]:
    """Least squares y = a x + b; mean and worst absolute error (for values that cross zero)."""
    a, b = np.polyfit(np.asarray(x), np.asarray(y), 1)
    err = np.abs(a * np.asarray(x) + b - np.asarray(y))
    return float(a), float(b), float(err.mean()), float(err.max())


def fit_all(pool, progress=print, out: Path = FITS) -> list[Path]:
    """Sweep, fit, and write one file per corner and temperature."""
    t0 = time.time()
    for b in BETAS:
        register(b)
    pool(lambda b: extract_cell(variant_name(b)), BETAS)
    progress(f"extracted {len(BETAS)} shifter variants in {time.time() - t0:.0f} s")
    jobs = [(b, c, t, tau) for c in CORNERS for t in TEMPS for tau in TAUS + [TAU_SC0] for b in BETAS]
    rows = pool(lambda j: point(*j), jobs)
    progress(f"simulated {len(jobs)} points in {time.time() - t0:.0f} s")
    files = []
    out.mkdir(parents=True, exist_ok=True)
    for c in CORNERS:
        for t in TEMPS:
            pts_b, pts_e = [], []
            for tau in TAUS:
                sel = [r for r in rows if r["corner"] == c and r["temp"] == t and r["tau"] == tau]
                beta = balanced_beta(sel)
                if beta is None:
                    continue
                pts_b.append((tau, beta))
                # E_sc: energy per cycle at the grid beta nearest the balance, minus the same
                # shifter's energy with a 10 ps input edge (no overlap of the pull-up and pull-down)
                bn = min(BETAS, key=lambda x: abs(math.log(x / beta)))
                e = next(r["e"] for r in sel if r["beta"] == bn)
                e0 = next(r["e"] for r in rows if r["corner"] == c and r["temp"] == t and
                          r["tau"] == TAU_SC0 and r["beta"] == bn)
                pts_e.append((tau, (e - e0) / 2 * 1e12, bn))        # per transition, pJ
            if len(pts_b) < 3:
                raise RuntimeError(f"{c} {t} C: beta balanced at only {len(pts_b)} input transitions")
            s1, s2, em, ew = fit_line([p[0] for p in pts_b], [p[1] for p in pts_b])
            r1, r2, fm, fw = fit_line_abs([p[0] for p in pts_e], [p[1] for p in pts_e])
            rec = dict(model="level shifter sizing factor and short-circuit energy (paper 000, eqs. 13, 15)",
                       cell="tl_ls_up_cc generator, L_n = L_p = 0.45 um, W_p = 0.30 um (k = 1)",
                       devices=["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"],
                       corner=c, temp_c=t, vdd=1.2, vddh=3.3, extraction="klayout-pex 2.5D CC",
                       tau_in_range_ns=[min(TAUS), max(TAUS)], beta_grid=BETAS,
                       s1_per_ns=s1, s2=s2, beta_err_mean=em, beta_err_worst=ew,
                       r1_pj_per_ns=r1, r2_pj=r2, esc_err_mean_pj=fm, esc_err_worst_pj=fw,
                       esc_definition="VDDH energy per transition minus that with a 10 ps input edge, "
                                      "at the grid beta nearest the balance; negative where a slower edge "
                                      "shortens the latch's contention (not yet the paper's E_sc,ls)",
                       points=[dict(tau_ns=a, beta=b) for a, b in pts_b],
                       esc_points=[dict(tau_ns=a, esc_pj=e, beta_grid=b) for a, e, b in pts_e])
            f = out / f"ls_cc_{c}_{temp_tag(t)}.json"
            f.write_text(json.dumps(rec, indent=1) + "\n")
            files.append(f)
    return files


def load(corner: str, temp: float) -> dict:
    f = FITS / f"ls_cc_{corner}_{temp_tag(temp)}.json"
    if not f.exists():
        raise FileNotFoundError(f"no level-shifter fit for {corner} {temp} C ({f.name}); run `taperloop fit-ls`")
    return json.loads(f.read_text())


def beta_for(tau_ns: float, corner: str, temp: float) -> float:
    fit = load(corner, temp)
    lo, hi = fit["tau_in_range_ns"]
    if not lo <= tau_ns <= hi:
        raise ValueError(f"tau_in {tau_ns} ns outside the fitted range {lo}..{hi} ns ({corner} {temp} C)")
    return fit["s1_per_ns"] * tau_ns + fit["s2"]


def plot(path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(11, 4.2))
    for c in CORNERS:
        for t in TEMPS:
            d = load(c, t)
            x = [p["tau_ns"] for p in d["points"]]
            y = [p["beta"] for p in d["points"]]
            l, = ax1.plot(x, y, "o", label=f"{c} {t} C")
            xs = np.linspace(min(TAUS), max(TAUS), 50)
            ax1.plot(xs, d["s1_per_ns"] * xs + d["s2"], "-", color=l.get_color())
            xe = [p["tau_ns"] for p in d["esc_points"]]
            ye = [p["esc_pj"] * 1e3 for p in d["esc_points"]]
            ax2.plot(xe, ye, "o", color=l.get_color())
            ax2.plot(xs, (d["r1_pj_per_ns"] * xs + d["r2_pj"]) * 1e3, "-", color=l.get_color())
    ax1.set_xlabel("input transition tau_in (ns)")
    ax1.set_ylabel("balanced sizing factor beta")
    ax1.set_title("tl_ls_up_cc: beta = s1 tau_in + s2 (points: extracted)")
    ax1.legend(fontsize=7)
    ax2.set_xlabel("input transition tau_in (ns)")
    ax2.set_ylabel("E_sc,ls (fJ, see definition)")
    ax2.set_title("short-circuit energy vs 10 ps edge, k = 1")
    fig.tight_layout()
    path.parent.mkdir(exist_ok=True)
    fig.savefig(path, dpi=110)
    return path
