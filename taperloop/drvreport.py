"""report.json / report.md of a sized driver: every stage's W, L, fingers, estimated transitions
and energy; the output transition at all six corner/temperature points; energy also as a
multiple of the floor C_L V_DDH^2 / 2; the single-3.3 V driver beside it.

The figures are the models' unless the record carries the extracted layout's simulation: such a
report says so in its heading and its ``basis`` field (ESTIMATE), and says "in window" of nothing
(the model's output lies "inside the window" at the six points, marked as the model's)."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from .models.inverter import span
from .size import NOMINAL, POINTS, VDDH, Design


ESTIMATE = "model estimate, not verified after extraction"
VERIFIED = "model figures; the extracted layout simulated at the six points"


def floor_pj(d: Design) -> float:
    return 0.5 * d.spec.cl_ff * VDDH ** 2 * 1e-3


def _at(xs, i):
    return None if not xs or i >= len(xs) else float(xs[i])


def stage_rows(d: Design) -> list[dict]:
    rows = []

    def add(kind, o, tr_in, tf_in, tr, tf, e):
        rows.append(dict(stage=kind, domain=o.domain, wn_um=o.wn, wp_um=o.wp, nf=o.nf, l_um=o.l,
                         wn_total_um=o.w, tau_in_ns=[float(tr_in[NOMINAL]), float(tf_in[NOMINAL])],
                         tau_rise_ns=[float(v) for v in tr], tau_fall_ns=[float(v) for v in tf], energy_pj=e))

    es = d.e_stages or {}
    if d.tau_front is not None:
        tr, tf = d.tau_front
        for i, o in enumerate(d.front):
            add(f"front {i + 1}", o, tr[i], tf[i], tr[i + 1], tf[i + 1], _at(es.get("front"), i))
    if d.shifter is not None:
        sh = d.shifter
        g = sh.geom
        tr, tf = d.tau_back
        rows.append(dict(stage="shifter", domain="lv/hv", k=sh.k, beta=sh.beta, tau_in_sized_ns=sh.tau_in,
                         latch_wn_um=g["wn"], latch_nfn=g["nfn"], latch_wn_total_um=g["wn_total"],
                         latch_wp_um=g["wp"], latch_l_um=g["l"], c_in_ff=float(sh.c_in[NOMINAL]),
                         tau_rise_ns=[float(v) for v in tr[0]], tau_fall_ns=[float(v) for v in tf[0]],
                         energy_pj=d.e_parts.get("shifter")))
    tr, tf = d.tau_back
    for i, o in enumerate(d.back):
        add(f"back {i + 1}", o, tr[i], tf[i], tr[i + 1], tf[i + 1], _at(es.get("back"), i))
    return rows


def as_json(d: Design, cell: str, single: Design | None, extra: dict | None = None,
            basis: str | None = None) -> dict:
    """The report record; ``basis`` says what the figures are: by default ESTIMATE unless ``extra``
    carries the extracted layout's simulation (``extracted``); VERIFIED where the caller simulated
    the extracted layout (the closed loop)."""
    tr, tf = d.out_tau
    rec = dict(
        basis=basis or (VERIFIED if extra and "extracted" in extra else ESTIMATE),
        spec=dict(rs_ohm=d.spec.rs, cl_f=d.spec.cl, tau_s=d.spec.tau, window=d.spec.window,
                  band_ns=list(d.spec.band), polarity=d.spec.polarity),
        cell=cell, kind=d.kind, inverting=d.inverting, polarity=d.polarity, stages=stage_rows(d),
        energy_pj=d.energy, energy_parts_pj=d.e_parts, floor_pj=floor_pj(d), energy_over_floor=d.energy / floor_pj(d),
        out_tau_ns={f"{c} {t}": dict(rise=float(tr[i]), fall=float(tf[i])) for i, (c, t) in enumerate(POINTS)},
        points=[f"{c} {t}" for c, t in POINTS])
    if single is not None:
        str_, stf = single.out_tau
        rec["single_hv"] = dict(energy_pj=single.energy, energy_over_floor=single.energy / floor_pj(single),
                                inverting=single.inverting, polarity=single.polarity, stages=stage_rows(single),
                                out_tau_ns={f"{c} {t}": dict(rise=float(str_[i]), fall=float(stf[i]))
                                            for i, (c, t) in enumerate(POINTS)})
    if extra:
        rec.update(extra)
    return rec


def _fj(e) -> str:
    return "" if e is None else f"{e * 1e3:.1f}"


def range_text(v, fmt: str = ".3g") -> str:
    """'least-greatest' of ``v``: a range over the six points in a report."""
    lo, hi = span(v)
    return f"{lo:{fmt}}-{hi:{fmt}}"


def _fmt_stage(r: dict) -> str:
    if r["stage"] == "shifter":
        return (f"| shifter | lv/hv | latch N {r['latch_nfn']} x {r['latch_wn_um']:.3f} um, P {r['latch_wp_um']:.2f} um "
                f"| {r['latch_l_um']:.2f} | k {r['k']:.2f}, beta {r['beta']:.2f} (sized at {r['tau_in_sized_ns']:g} ns) "
                f"| {range_text(r['tau_rise_ns'])} / {range_text(r['tau_fall_ns'])} | {r['energy_pj'] * 1e3:.1f} |")
    return (f"| {r['stage']} | {r['domain']} | {r['nf']} x {r['wn_um']:.2f} / {r['wp_um']:.2f} um | {r['l_um']:.2f} "
            f"| W/L {r['wn_total_um'] / r['l_um']:.2f} | {range_text(r['tau_rise_ns'])} / "
            f"{range_text(r['tau_fall_ns'])} | {_fj(r['energy_pj'])} |")


def as_markdown(rec: dict) -> str:
    s = rec["spec"]
    lo, hi = s["band_ns"]
    L = [f"# Driver {rec['cell']}: {rec['basis']}", "",
         f"Spec: R_s {s['rs_ohm']:g} ohm, C_L {s['cl_f'] * 1e12:g} pF, output transition (10-90 %) "
         f"{s['tau_s'] * 1e9:g} ns +-{s['window'] * 100:.0f} % ({lo:.3g} .. {hi:.3g} ns) at tt/ss x -40/27/125 C, "
         f"polarity {s['polarity']}.",
         f"Cell `{rec['cell']}`: {rec['polarity']}, Y = {'!A' if rec['inverting'] else 'A'} "
         f"(A at 1.2 V through R_s, Y at 3.3 V).", "",
         *([f"Sign-off (kit DRC / LVS of the cell in its tap row): {rec['signoff_status']}.", ""]
           if "signoff_status" in rec else []),
         "## Stages (model estimates; transitions: range over the six points, rise / fall of the stage's output)", "",
         "| stage | domain | fingers x W_n / W_p | L (um) | size | tau_out rise / fall (ns) | E (fJ) |",
         "|---|---|---|---|---|---|---|"]
    L += [_fmt_stage(r) for r in rec["stages"]]
    e = rec["energy_pj"]
    L += ["", "## Energy per output transition (tt 27 C, model)", "",
          f"{e * 1e3:.1f} fJ = {rec['energy_over_floor']:.2f} x the floor C_L V_DDH^2/2 = {rec['floor_pj'] * 1e3:.1f} fJ "
          f"(front end {rec['energy_parts_pj'].get('front', 0) * 1e3:.1f}, shifter "
          f"{rec['energy_parts_pj'].get('shifter', 0) * 1e3:.1f}, back end {rec['energy_parts_pj'].get('back', 0) * 1e3:.1f} fJ)."]
    if "single_hv" in rec:
        sh = rec["single_hv"]
        sizes = " / ".join("%dx%.2f L%.2f" % (r["nf"], r["wn_um"], r["l_um"]) for r in sh["stages"])
        L += [f"Single-3.3 V driver sized by the same traversal: {sh['energy_pj'] * 1e3:.1f} fJ = "
              f"{sh['energy_over_floor']:.2f} x floor, {len(sh['stages'])} hv stages ({sizes}); "
              f"the cross-domain driver uses {e / sh['energy_pj'] * 100:.0f} % of its energy."]
    if "single_hv_missing" in rec:
        L += [f"No single-3.3 V driver to compare with: {rec['single_hv_missing']}."]
    L += ["", "## Output transition at the six points (model; ns)", "",
          "| point | rise | fall | model: inside the window |", "|---|---|---|---|"]
    for p, v in rec["out_tau_ns"].items():
        ok = lo <= v["rise"] <= hi and lo <= v["fall"] <= hi
        L.append(f"| {p} | {v['rise']:.3f} | {v['fall']:.3f} | {'yes' if ok else 'NO'} |")
    if "extracted" in rec:
        x = rec["extracted"]
        L += ["", "## Extracted layout, simulated (ns, fJ)", "", "| point | rise | fall | energy/transition | in window |",
              "|---|---|---|---|---|"]
        for p, v in x["points"].items():
            L.append(f"| {p} | {v['rise']:.3f} | {v['fall']:.3f} | {v['energy_pj'] * 1e3:.1f} | "
                     f"{'yes' if v['in_window'] else 'NO'} |")
    if "cell_area_um2" in rec:
        L += ["", f"Cell area: {rec['cell_area_um2']:.1f} um2 ({rec['cell_width_um']:.2f} x 7.56 um)."]
    return "\n".join(L) + "\n"


def write(out: Path, rec: dict) -> tuple[Path, Path]:
    out.mkdir(parents=True, exist_ok=True)
    j = out / "report.json"
    j.write_text(json.dumps(rec, indent=1, default=lambda o: o.tolist() if isinstance(o, np.ndarray) else str(o)) + "\n")
    m = out / "report.md"
    m.write_text(as_markdown(rec))
    return j, m
