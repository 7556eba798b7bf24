"""The closed loop: size -> generate the layout -> extract -> simulate the whole extracted
driver (R_s, front end, shifter, back end, C_L) at tt and ss x -40/27/125 C -> refit the models
with the stages measured in place -> size again, until the sizes stop changing.

Done means: the sizes of this iteration equal the previous one's, and on the extracted layout
the output transition (rise and fall) lies in the spec window at all six points, and every
stage's transition lies within the window of what the sizing assumed for it; the output also
under the second extractor (Magic: ``xcheck``, the policy and the measured spread).  The iteration
limit (MAX_ITER unless given) ends the loop with a failure, never a success.
"""
from __future__ import annotations

import csv
import json
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import drvcell, drvreport
from . import xcheck
from .cells import build
from .extract import extract_cell
from .models import fitfile
from .models.fitfile import FITS
from .models.inverter import fit_name, span
from .models.refit import refit_inverter, refit_shifter
from .size import (NOMINAL, POINTS, Design, Models, Spec, SpecError, check_spec, evaluate, lock_polarity,
                   resize_local, size_cv, size_hv)
from .spice.drvbench import simulate
from .spice.ngspice import temp_tag

MAX_ITER = 10


def signature(d: Design) -> tuple:
    sh = d.shifter
    return (tuple((o.domain, o.wn, o.nf, o.l) for o in d.front),
            None if sh is None else (sh.k, sh.geom["wn"], sh.geom["nfn"], sh.geom["wp"], sh.geom["l"]),
            tuple((o.domain, o.wn, o.nf, o.l) for o in d.back))


def model_stage_taus(d: Design) -> list[tuple]:
    """What the sizing assumed for each stage's output (rise [P], fall [P]), in trace order."""
    out = []
    if d.tau_front is not None:
        tr, tf = d.tau_front
        out += [(tr[i + 1], tf[i + 1]) for i in range(len(d.front))]
    tr, tf = d.tau_back
    if d.shifter is not None:
        out.append((tr[0], tf[0]))
    out += [(tr[i + 1], tf[i + 1]) for i in range(len(d.back))]
    return out


def half_period(d: Design, spec: Spec) -> float:
    """Simulated half period (s): the slowest modelled transitions, summed, with margin."""
    taus = [max(np.max(r), np.max(f)) for r, f in model_stage_taus(d)]
    src = 2.2 * spec.rs_meg * 3.0                                  # a few fF of input
    return max(5e-9, 3e-9 * (src + sum(taus)) + 2 * spec.tau)


def output_miss(d: Design, sims: list[dict]) -> float:
    """How far the model missed the extracted output transition (worst relative, any point, any
    edge), bounded to 1-10 %: the next sizing aims that far inside the window."""
    r, f = d.out_tau
    miss = max(max(abs(s["tau_rise"] / r[i] - 1), abs(s["tau_fall"] / f[i] - 1)) for i, s in enumerate(sims))
    return float(min(max(miss, 0.01), 0.10))


def stage_list(d: Design) -> list:
    """Stages in trace order: ("inv", Opt) or ("shifter", Shifter)."""
    return [("inv", o) for o in d.front] + ([("shifter", d.shifter)] if d.shifter else []) + \
        [("inv", o) for o in d.back]


@dataclass
class Check:
    """What ``judge`` found, by term of the verdict: evidence that is missing, output edges
    outside the spec window, stage edges outside the window of what the sizing assumed."""
    missing: list = field(default_factory=list)
    output: list = field(default_factory=list)
    stages: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not (self.missing or self.output or self.stages)

    @property
    def out_of_window(self) -> list:
        """Every problem found, missing evidence first."""
        return self.missing + self.output + self.stages


def point_name(p: tuple) -> str:
    return f"{p[0]} {p[1]:g} C"


def measured(v) -> bool:
    """A measurement is there: not absent, not None, a finite number."""
    return v is not None and np.isfinite(v)


def missing_points(sims: list[dict]) -> list[str]:
    """The simulations must be exactly the six points, in POINTS order, each saying its point."""
    got = [(s.get("corner"), s.get("temp")) for s in sims]
    if got == list(POINTS):
        return []
    bad = [f"no simulation at {point_name(p)}" for p in POINTS if p not in got]
    bad += [f"simulation {i + 1} is at no point of the six ({g[0]} {g[1]})" for i, g in enumerate(got)
            if g not in POINTS]
    bad += [f"{got.count(p)} simulations at {point_name(p)}" for p in POINTS if got.count(p) > 1]
    if not bad:
        bad.append("simulations out of order: " + ", ".join(point_name(g) for g in got))
    return bad


def window_miss(v: float, lo: float, hi: float) -> str | None:
    """'above' / 'below' the window lo..hi (edges inside), else None."""
    return "above" if v > hi else "below" if v < lo else None


def judge(d: Design, spec: Spec, sims: list[dict], window: float) -> Check:
    """The evidence that decides "converged", judged: the output (rise and fall) in the spec window
    and every stage of ``d`` (rise and fall of its output) within ``window`` of what the sizing
    assumed, at each of the six points.  Evidence that is not there -- a point, an edge, a stage
    -- is a failure that names it, never a pass."""
    lo, hi = spec.band
    chk = Check(missing=missing_points(sims))
    design = stage_list(d)
    taus = model_stage_taus(d)
    for s in sims:
        p = (s.get("corner"), s.get("temp"))
        if p not in POINTS:
            continue
        pi, at = POINTS.index(p), point_name(p)
        for edge in ("rise", "fall"):
            v = s.get(f"tau_{edge}")
            if not measured(v):
                chk.missing.append(f"output {edge} not measured at {at}")
            elif side := window_miss(v, lo, hi):
                chk.output.append(f"output {edge} {v:.4g} ns {side} the window {lo:.4g}-{hi:.4g} ns at {at}")
        meas = s.get("stages") or []
        if len(meas) > len(design):
            chk.missing.append(f"{len(meas)} stages measured at {at}, the design has {len(design)}")
        for i, ((kind, o), (mr, mf)) in enumerate(zip(design, taus)):
            name = f"stage {i + 1} ({kind}{' ' + o.domain if kind == 'inv' else ''})"
            if i >= len(meas):
                chk.missing.append(f"{name} not measured at {at}")
                continue
            if meas[i].get("kind") != kind:
                chk.missing.append(f"{name} measured as a {meas[i].get('kind')} at {at}")
                continue
            for edge, m in (("rise", mr), ("fall", mf)):
                v, a = meas[i].get(f"out_{edge}"), float(m[pi])
                if not measured(v):
                    chk.missing.append(f"{name} {edge} unmeasured at {at}")
                elif side := window_miss(v, a * (1 - window), a * (1 + window)):
                    chk.stages.append(f"{name} {edge} {v:.4g} ns {side} the window {a * (1 - window):.4g}-"
                                      f"{a * (1 + window):.4g} ns around the {a:.4g} ns assumed at {at}")
    return chk


def unmet_terms(chk: Check, sig: tuple, prev: tuple | None) -> list[str]:
    """The terms of "converged" this iteration does not meet (none: converged): the evidence
    complete, every stage in its window, the output in the spec window, the sizes those of the
    previous iteration."""
    terms = []
    if chk.missing:
        terms.append("evidence incomplete")
    if chk.stages:
        terms.append("a stage out of its window")
    if chk.output:
        terms.append("the output out of the spec window")
    if sig != prev:
        terms.append("sizes changed")
    return terms


def converged(chk: Check, sig: tuple, prev: tuple | None) -> bool:
    return not unmet_terms(chk, sig, prev)


def refit_points(d: Design, models: Models, sims: list[dict]) -> dict:
    """Per point: inverter stage points by domain, and the shifter's measurements."""
    out = {}
    st = stage_list(d)
    for pi, (p, s) in enumerate(zip(POINTS, sims)):
        pts = {"lv": [], "hv": []}
        ls = None
        for i, ((kind, o), m) in enumerate(zip(st, s["stages"])):
            if kind == "shifter":
                mr, mf = model_stage_taus(d)[i]
                ls = dict(tau_in=np.mean([m["inp_rise"], m["inp_fall"]]) if m.get("inp_rise") and m.get("inp_fall")
                          else None, tau_r=m.get("out_rise"), tau_f=m.get("out_fall"), e_sc=m.get("e_sc_pj"),
                          model_tau_r=float(mr[pi]))
                continue
            im = models.inv[o.domain][pi]
            c_dyn = im.c_dyn(o.w, o.l)
            c_node = m.get("c_node_ff")
            nxt = st[i + 1] if i + 1 < len(st) else None
            if nxt is None:
                c_model = d.spec.cl_ff
            elif nxt[0] == "shifter":
                c_model = float(nxt[1].c_in[pi])
            else:
                c_model = models.inv[nxt[1].domain][pi].c_in(nxt[1].w, nxt[1].l) * \
                    models.inv[nxt[1].domain][pi].rec.get("c_load_scale", 1.0)
            if c_node is None or m.get("e_tot_pj") is None:
                continue
            c_ext = max(c_node - im.c_switch(o.w, o.l), 0.1)     # measured the way the fit measured it
            e_dyn = 0.5 * (c_ext + c_dyn) * im.vdd ** 2 * 1e-3
            tin = [m.get("inp_rise"), m.get("inp_fall")]
            pts[o.domain].append(dict(
                l=o.l, x=o.x, c_l=c_ext, c_model=c_model if nxt is not None and nxt[0] == "inv" else None,
                tau_in_r=m.get("inp_fall"), tau_r=m.get("out_rise"), tau_in_f=m.get("inp_rise"), tau_f=m.get("out_fall"),
                tau_in=float(np.mean(tin)) if None not in tin else None,
                e_sc=m["e_tot_pj"] - e_dyn, e_tot=m["e_tot_pj"]))
        # the source: the measured edge at A against 2.2 R_s C_in of the first stage
        first = s["stages"][0]
        trs = d.tau_front if d.tau_front is not None else d.tau_back
        model_a = float(trs[0][0][pi])
        meas_a = [v for v in (first.get("inp_rise"), first.get("inp_fall")) if v]
        src = float(np.mean(meas_a)) / model_a if meas_a and model_a > 0 else None
        out[p] = dict(inv=pts, ls=ls, src=src, src_domain=st[0][1].domain)
    return out


def refit_all(d: Design, models: Models, sims: list[dict], src: Path, dst: Path, tag: str) -> None:
    dst.mkdir(parents=True, exist_ok=True)
    pts = refit_points(d, models, sims)
    for pi, p in enumerate(POINTS):
        c, t = p
        for dom in ("lv", "hv"):
            rec = models.inv[dom][pi].rec
            new = refit_inverter(rec, pts[p]["inv"][dom], tag) if pts[p]["inv"][dom] else rec
            if dom == pts[p]["src_domain"] and pts[p]["src"]:
                new = dict(new, src_scale=rec.get("src_scale", 1.0) * pts[p]["src"])
            fitfile.write(dst / fit_name(dom, c, t), new)
        ls_name = f"ls_cc_{c}_{temp_tag(t)}.json"
        rec = models.ls[pi]
        if d.shifter is not None and pts[p]["ls"] is not None:
            rec = refit_shifter(rec, d.shifter.k, pts[p]["ls"], d.shifter.beta, tag)
        fitfile.write(dst / ls_name, rec)


def seed_fits(src: Path, dst: Path) -> Path:
    dst.mkdir(parents=True, exist_ok=True)
    for f in Path(src).glob("*.json"):
        shutil.copy(f, dst / f.name)
    return dst


def simulate_design(d: Design, name: str, spec: Spec, pool, engine: str = "kpex") -> tuple[list[dict], float]:
    """The cell ``name`` extracted by ``engine`` in its bench row, simulated whole at the six points."""
    sub_ports = extract_cell(name, engine)
    half = half_period(d, spec)
    vin = 1.2 if d.kind == "cv" else 3.3
    sims = pool(lambda p: simulate(sub_ports, f"{name}_x", p[0], p[1], spec.rs, spec.cl, half, vin), POINTS)
    return sims, half


def polarity_change(prev: Design | None, d: Design, it: int) -> dict | None:
    """The change of polarity from the previous iteration's design to this one's, or None."""
    if prev is None or prev.polarity == d.polarity:
        return None
    return {"iteration": it, "from": prev.polarity, "to": d.polarity, "stages_from": prev.stages,
            "stages_to": d.stages}


def loop(spec: Spec, out: Path, pool, max_iter: int = MAX_ITER, fits: Path = FITS, kind: str = "cv",
         progress=print, sheet: bool = False) -> dict:
    """Run the loop for one spec; returns the summary record (also in out/loop.json).

    ``sheet``: the caller checks this loop's converged cell on one kit DRC sheet with other loops'
    (drivers_report.run_loops): the record comes back with the prepared hand-over under
    "pending", and ``finish_loop`` with the cell's part of the sheet writes the report and
    loop.json.  Otherwise the hand-over runs the cell's own kit DRC and is complete."""
    out.mkdir(parents=True, exist_ok=True)
    fdir = seed_fits(fits, out / "fits" / "it0")
    name = spec.cell_name(single=kind == "hv")
    rows, prev, status = [], None, "iteration limit reached"
    prev_design, prev_ok = None, False
    guard = None          # the sizer's own guards first; then what the model missed by, measured
    sizer = size_cv if kind == "cv" else size_hv
    # the spec's polarity: a fixed one binds every sizing (lock_polarity refuses a design of the
    # other); under "either" each sizing is free, and a change of polarity from one iteration to the
    # next is announced on the progress line and recorded (loop.json "polarity_changes"), never silent
    polarity = spec.polarity
    changes = []
    t_start = time.time()
    final = None
    for it in range(1, max_iter + 1):
        t0 = time.time()
        models = Models(fdir)
        if it == 1:
            check_spec(spec, models)
        # the first sizing is the global traversal; after a refit the structure found stays and
        # the widths move near the present ones (the models were refitted where the design
        # stands, not elsewhere); only if that cannot meet the spec is the traversal run again
        d = None
        if prev_design is not None and prev_ok:
            # sizes whose layout met every window stay as they are: the measurement outranks the
            # models refitted from it (their figures are taken where they still meet the spec);
            # the next simulation confirms them and the loop ends: same sizes, in window
            d = evaluate(prev_design, models) or prev_design
        # otherwise: widths near the present ones, aimed inside the window by what the model
        # missed last time; then the whole traversal, so aimed; only then an edge design
        local = prev_design is not None
        steps = ([("local", guard), ("local", guard / 2)] if local else []) + [("global", guard)] + \
            ([("local", 0.0)] if local else []) + [("global", 0.0)]
        err = None
        for how, g in steps if d is None else ():
            if how == "local":
                d = resize_local(prev_design, models, g)
            else:
                try:
                    d = sizer(spec, models, guard=g, polarity=polarity) if g is not None else \
                        sizer(spec, models, polarity=polarity)
                except SpecError as e:
                    err = e
            if d is not None:
                break
        if d is None:
            if prev_design is None:
                raise err
            # what the layout showed leaves no design on the grid inside the window
            status = f"no design meets the spec under the models refitted at iteration {it - 1}: {err}"
            break
        lock_polarity(polarity, d, f"{name} iteration {it}")
        changed = polarity_change(prev_design, d, it)
        if changed:
            changes.append(changed)
            progress(f"[{name}] iteration {it}: polarity changed from {changed['from']} to {changed['to']} "
                     f"({changed['stages_from']} -> {changed['stages_to']} stages; the spec leaves it free)")
        sig = signature(d)
        drvcell.generate(d, name)
        cell = build(name)
        sims, half = simulate_design(d, name, spec, pool)
        chk = judge(d, spec, sims, spec.window)
        nom = sims[NOMINAL]
        row = dict(iteration=it, area_um2=cell.area, width_um=cell.width, energy_model_pj=d.energy,
                   energy_extracted_pj=nom["energy_pj"], delay_ns=nom["delay"],
                   out_rise_ns=[s["tau_rise"] for s in sims], out_fall_ns=[s["tau_fall"] for s in sims],
                   in_window=chk.ok, problems=chk.out_of_window[:8], same_sizes=sig == prev,
                   stages=[dict(kind=k, **(o.as_dict() if k == "inv" else dict(o.geom, k=o.k, tau_in=o.tau_in)))
                           for k, o in stage_list(d)],
                   stage_tau_extracted=[[(st.get("out_rise"), st.get("out_fall")) for st in s["stages"]] for s in sims],
                   stage_tau_model=[[(float(r[pi]), float(f[pi])) for r, f in model_stage_taus(d)]
                                    for pi in range(len(POINTS))],
                   seconds=time.time() - t0)
        rows.append(row)
        out_lo, out_hi = span(row["out_rise_ns"] + row["out_fall_ns"])
        progress(f"[{name}] iteration {it}: {len(d.front)} lv + {'shifter + ' if d.shifter else ''}{len(d.back)} hv, "
                 f"area {cell.area:.1f} um2, energy {nom['energy_pj'] * 1e3:.1f} fJ extracted / "
                 f"{d.energy * 1e3:.1f} fJ model, out {out_lo:.3f}-{out_hi:.3f} ns, "
                 f"{'in window' if chk.ok else f'{len(chk.out_of_window)} out of window'}"
                 f"{', sizes unchanged' if sig == prev else ''} ({row['seconds']:.0f} s)")
        row["extractors"] = {xcheck.FIRST: xcheck.figures(sims)}
        second = None
        if converged(chk, sig, prev):
            # klayout-pex would converge: the output must also lie in the window under the second
            # extractor (Magic), the same cell on the same bench (xcheck: the policy and why)
            second, _ = simulate_design(d, name, spec, pool, engine=xcheck.SECOND)
            chk = xcheck.judge_both(d, spec, sims, second)
            row["extractors"][xcheck.SECOND] = xcheck.figures(second)
            row.update(in_window=chk.ok, problems=chk.out_of_window[:8])
            progress(f"[{name}] iteration {it}: {xcheck.summary(chk, second)}")
        final = (d, sims, chk, cell)
        if converged(chk, sig, prev):
            status = "converged"
            break
        if chk.missing:             # nothing to refit from: the evidence itself is incomplete
            status = f"incomplete evidence at iteration {it}: {'; '.join(chk.missing[:4])}"
            break
        prev, prev_design, prev_ok = sig, d, chk.ok
        # aimed inside by what the model missed; after the second extractor put the output
        # outside, by the larger of that and the measured spread between the two
        guard = output_miss(d, sims) if second is None else xcheck.aimed_guard(output_miss(d, sims), sims, second)
        nxt = out / "fits" / f"it{it}"
        refit_all(d, models, sims, fdir, nxt, f"{name} iteration {it}")
        fdir = nxt
    d, sims, chk, cell = final
    write_log(out, rows)
    plot_log(out / "loop.png", rows, spec, name)
    rec = dict(cell=name, kind=kind, status=status, iterations=len(rows), max_iter=max_iter,
               seconds=time.time() - t_start, spec=dict(rs_ohm=spec.rs, cl_f=spec.cl, tau_s=spec.tau,
                                                         window=spec.window, band_ns=list(spec.band),
                                                         polarity=spec.polarity),
               area_um2=cell.area, energy_model_pj=d.energy, floor_pj=drvreport.floor_pj(d),
               energy_extracted_pj=sims[NOMINAL]["energy_pj"], delay_ns=sims[NOMINAL]["delay"],
               inverting=d.inverting, polarity=d.polarity, polarity_changes=changes, problems=chk.out_of_window,
               extractors=rows[-1]["extractors"],        # the final iteration's, by extractor (xcheck)
               extracted={f"{c} {t}": dict(rise=s["tau_rise"], fall=s["tau_fall"], energy_pj=s["energy_pj"],
                                           delay_ns=s["delay"]) for (c, t), s in zip(POINTS, sims)},
               design=drvreport.as_json(d, name, None, basis=drvreport.VERIFIED))
    # the hand-over: the cell the loop ended with (the last one generated under ``name``) into
    # ``out`` -- converged: every view, Liberty at the library's points, sign-off, report;
    # otherwise the last cell (GDS, CDL) and a report saying NOT CONVERGED and why
    from .handover import prepare
    pending = prepare(out, rec, d, sims, pool, rows[-1], own_drc=not sheet)
    if sheet and pending["part"] is not None:
        return dict(rec, pending=pending)
    return finish_loop(rec, pending)


def finish_loop(rec: dict, pending: dict, drc=None) -> dict:
    """The loop's hand-over completed (handover.finish, with ``drc``: the cell's part of a sheet,
    or the DRC run the hand-over made) and loop.json written; the record without "pending"."""
    from .handover import finish
    rec = {k: v for k, v in rec.items() if k != "pending"}
    rec["handover"] = finish(pending, drc)
    (pending["out"] / "loop.json").write_text(json.dumps(rec, indent=1, default=float) + "\n")
    return rec


def write_log(out: Path, rows: list[dict]) -> Path:
    f = out / "loop.csv"
    keys = ["iteration", "area_um2", "energy_model_pj", "energy_extracted_pj", "delay_ns", "in_window",
            "same_sizes", "seconds"]
    with f.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(keys + [f"out_rise_{c}_{t}" for c, t in POINTS] + [f"out_fall_{c}_{t}" for c, t in POINTS] +
                   ["stages", "stage_tau_extracted_tt27", "stage_tau_model_tt27", "extractors"])
        for r in rows:
            w.writerow([r[k] for k in keys] + [f"{v:.4g}" for v in r["out_rise_ns"]] +
                       [f"{v:.4g}" for v in r["out_fall_ns"]] + [json.dumps(r["stages"]),
                       json.dumps(r["stage_tau_extracted"][NOMINAL]), json.dumps(r["stage_tau_model"][NOMINAL]),
                       json.dumps(r.get("extractors", {}))])
    return f


def plot_log(path: Path, rows: list[dict], spec: Spec, name: str) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    its = [r["iteration"] for r in rows]
    fig, ax = plt.subplots(1, 3, figsize=(14, 4))
    ax[0].plot(its, [r["energy_extracted_pj"] * 1e3 for r in rows], "o-", label="extracted (tt 27 C)")
    ax[0].plot(its, [r["energy_model_pj"] * 1e3 for r in rows], "s--", label="model")
    ax[0].set_ylabel("energy per transition (fJ)")
    ax[0].legend()
    for k, (c, t) in enumerate(POINTS):
        ax[1].plot(its, [r["out_rise_ns"][k] for r in rows], "o-", ms=3, label=f"{c} {t} rise")
        ax[1].plot(its, [r["out_fall_ns"][k] for r in rows], "x:", ms=3)
    lo, hi = spec.band
    ax[1].axhspan(lo, hi, color="g", alpha=0.1)
    ax[1].set_ylabel("output transition (ns)")
    ax[1].legend(fontsize=6)
    ax[2].plot(its, [r["area_um2"] for r in rows], "o-")
    ax[2].set_ylabel("cell area (um2)")
    for a in ax:
        a.set_xlabel("iteration")
    fig.suptitle(f"{name}: closed loop")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path
