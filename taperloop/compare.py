"""reports/kit_compare.md: our lv inverter and buffer against sg13g2_inv_4 / sg13g2_buf_4,
all four extracted the same way (klayout-pex 2.5D) and simulated on the same bench; and the
hv inverters against the lv ones at equal drive.

The kit cells are read from the kit's GDS into build/ for extraction only; nothing of them
enters our cells."""
from __future__ import annotations

import re
import time
from pathlib import Path

import klayout.db as kdb

from .build import BUILD, write_gds
from .cells import build
from .characterise import ROOT, _pool, cell_leakage, netlist_leakage
from .extract import extract_cell, extract_gds
from .signoff.xor import kit_gds
from .spice.bench import Arc, leak_supplies, settled_points
from .tech import kit_root
from .views import liberty

PAIRS = [("tl_lv_inv_4", "sg13g2_inv_4"), ("tl_lv_buf_2", "sg13g2_buf_4")]
LOADS = [1e-15, 10e-15, 100e-15]
SLEW = 50e-12
CORNERS = ("tt", "ss")
TEMPS = (-40, 27, 125)


def kit_cdl_subckt(cell: str) -> str:
    text = (kit_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text()
    m = re.search(rf"^\.SUBCKT {cell}\b.*?^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"{cell} not in the kit CDL")
    return m.group(0) + "\n"


def extract_kit(cell: str) -> tuple[str, list[str]]:
    d = BUILD / "kit" / cell
    d.mkdir(parents=True, exist_ok=True)
    src = kdb.Layout()
    src.read(str(kit_gds()))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(cell)
    top.copy_tree(src.cell(cell))
    gds = write_gds(top, d / f"{cell}.gds")
    cdl = d / f"{cell}.cdl"
    cdl.write_text(kit_cdl_subckt(cell))
    return extract_gds(gds, cdl, cell, f"{cell}_x")


def kit_area(cell: str) -> float:
    lef = (kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    m = re.search(rf"MACRO {cell}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S)
    return float(m.group(1)) * float(m.group(2))


def measure(sub_ports, name: str, out_pin: str, positive: bool, corner: str, temp: float) -> list[dict]:
    sub, ports = sub_ports
    pts = [(SLEW, l) for l in LOADS]
    arc = Arc("A", out_pin, positive)
    return settled(sub, ports, name, "lv", arc, pts, corner, temp, 3e-9)


def settled(sub, ports, name, domain, arc, pts, corner, temp, half) -> list[dict]:
    """char_results of the bench, its window grown until the outputs settle (bench.settled_points)."""
    return settled_points(sub, ports, name, domain, arc, pts, corner, temp, half, f"{name} {corner} {temp} C")


def leakage_pw(cell: str, leakage: dict, corner: str, temp: float) -> str:
    """The leakage column (pW) of a cell's settled leakage ``leakage`` (characterise.cell_leakage,
    netlist_leakage: a DC operating point per input state): the cell_leakage_power the Liberty
    writes for it (liberty.cell_leakage_nw: mean over the states of the power every supply
    delivers), "< r" where the reading lies within the bench's resolution r (ngspice's abstol
    times the supply voltages, liberty.leak_resolution_nw)."""
    res = liberty.leak_resolution_nw(sorted({s for amps in leakage.values() for s in amps}))
    val = liberty.cell_leakage_nw(cell, leakage, corner=corner, temp=temp)
    return f"< {res * 1e3:.1f}" if val <= res else f"{val * 1e3:.1f}"


def leak_basis(sub_ports: dict) -> str:
    """The supplies the leakage of the cells ``sub_ports`` {cell: (sub, ports)} sums, each set
    with its resolution: "VDD + VDDH, resolution 4.5 pW"."""
    sets = sorted({tuple(leak_supplies(ports)) for _, ports in sub_ports.values()})
    return "; ".join(f"{' + '.join(s.upper() for s in sups)}, resolution "
                     f"{liberty.leak_resolution_nw(sups) * 1e3:.1f} pW" for sups in sets)


def _row(label, area, r, leak: str):
    d = [(x["cell_rise"] + x["cell_fall"]) / 2 * 1e12 for x in r]
    t = [(x["rise_transition"] + x["fall_transition"]) / 2 * 1e12 for x in r]
    e = [(x["e_rise"] + x["e_fall"]) / 2 * 1e15 for x in r]
    return (f"| {label} | {area:.2f} | " + " / ".join(f"{v:.1f}" for v in d) + " | " +
            " / ".join(f"{v:.1f}" for v in t) + " | " + " / ".join(f"{v:.2f}" for v in e) +
            f" | {leak} | {r[0]['cin'] * 1e15:.2f} |"), d, e


def hv_vs_lv(corner="tt", temp=27) -> list[str]:
    """Drive resistance (delay slope over load) of every inverter, lv and hv."""
    names = ["tl_lv_inv_1", "tl_lv_inv_2", "tl_lv_inv_4", "tl_hv_inv_1", "tl_hv_inv_2", "tl_hv_inv_4",
             "tl_hv_inv_8", "tl_hv_inv_16"]
    loads = [20e-15, 120e-15]
    out = ["| cell | area (um2) | R drive rise / fall (kOhm) | C in (fF) | energy at 100 fF (fJ) |",
           "|---|---|---|---|---|"]
    rows = []
    for n in names:
        c = build(n)
        sub, ports = extract_cell(n)
        pts = [(SLEW, l) for l in loads] + [(SLEW, 100e-15)]
        arc = Arc("A", "Y", False)
        r = settled(sub, ports, f"{n}_x", c.domain, arc, pts, corner, temp, 6e-9)
        dl = loads[1] - loads[0]
        rr = (r[1]["cell_rise"] - r[0]["cell_rise"]) / dl / 0.69 / 1e3
        rf = (r[1]["cell_fall"] - r[0]["cell_fall"]) / dl / 0.69 / 1e3
        e = (r[2]["e_rise"] + r[2]["e_fall"]) / 2 * 1e15
        rows.append((n, c.area, rr, rf, r[0]["cin"] * 1e15, e))
        out.append(f"| {n} | {c.area:.2f} | {rr:.2f} / {rf:.2f} | {r[0]['cin'] * 1e15:.2f} | {e:.1f} |")
    out += ["", "Equal drive (nearest mean drive resistance):", ""]
    lv = [x for x in rows if "_lv_" in x[0]]
    hv = [x for x in rows if "_hv_" in x[0]]
    for l in lv:
        h = min(hv, key=lambda x: abs((x[2] + x[3]) - (l[2] + l[3])))
        out.append(f"- {l[0]} ({(l[2] + l[3]) / 2:.2f} kOhm, {l[1]:.1f} um2) ~ {h[0]} "
                   f"({(h[2] + h[3]) / 2:.2f} kOhm, {h[1]:.1f} um2): area x{h[1] / l[1]:.2f}, "
                   f"input capacitance x{h[4] / l[4]:.2f}")
    return out


def report(path: Path = ROOT / "reports" / "kit_compare.md") -> Path:
    t0 = time.time()
    ours = {a: extract_cell(a) for a, _ in PAIRS}
    kits = {k: extract_kit(k) for _, k in PAIRS}
    jobs = []
    for a, k in PAIRS:
        for c in CORNERS:
            for t in TEMPS:
                jobs.append((a, k, c, t))
    def run(j):
        a, k, c, t = j
        ca = build(a)
        pos = not ca.function["Y"].startswith("~")
        ra = measure(ours[a], f"{a}_x", "Y", pos, c, t)
        rk = measure(kits[k], f"{k}_x", "Y" if "inv" in k else "X", pos, c, t)
        la = leakage_pw(a, cell_leakage(a, c, t), c, t)
        lk = leakage_pw(k, netlist_leakage(kits[k], f"{k}_x", {"A": "lv"}, c, t), c, t)
        return ra, rk, la, lk
    res = dict(zip(jobs, _pool(run, jobs)))
    lines = ["# Our lv cells against the kit's, extracted and simulated the same way", "",
             f"Both extracted with klayout-pex 2.5D CC (ours in its tap bench row, the kit cell alone: it "
             f"carries its own taps); one bench: input slew {SLEW * 1e12:.0f} ps (10-90 %), loads "
             f"{', '.join(f'{l * 1e15:.0f}' for l in LOADS)} fF, VDD 1.2 V. Delay = mean of rise and fall "
             "(50 %-50 %), transition = mean 10-90 %, energy per transition = mean supply energy per edge "
             "(load charging included). Leakage = the power every supply port of the extracted cell delivers "
             "(ours carry the row's VDDH track beside VDD), mean over both input states, each state read on a DC "
             "operating point of the extracted cell (a `.dc` analysis per input state: no transient, no load), "
             "the figure the Liberty writes as cell_leakage_power; its resolution is ngspice's current tolerance "
             f"abstol, {liberty.NGSPICE_ABSTOL * 1e12:g} pA (the default, no deck sets it), times the supply "
             f"voltages, and a reading within it is printed as `<` the resolution (ours: {leak_basis(ours)}; "
             f"the kit's: {leak_basis(kits)}).", "",
             "Generated by `taperloop compare`.", ""]
    verdict = []
    for a, k in PAIRS:
        lines += [f"## {a} against {k}", "",
                  "| cell, corner, T | area (um2) | delay (ps) @1/10/100 fF | transition (ps) | "
                  "energy/transition (fJ) | leakage (pW) | C in (fF) |", "|---|---|---|---|---|---|---|"]
        for c in CORNERS:
            for t in TEMPS:
                ra, rk, leak_a, leak_k = res[(a, k, c, t)]
                la, da, ea = _row(f"{a} {c} {t} C", build(a).area, ra, leak_a)
                lk, dk, ek = _row(f"{k} {c} {t} C", kit_area(k), rk, leak_k)
                lines += [la, lk]
                if c == "tt" and t == 27:
                    verdict.append((a, k, da, dk, ea, ek))
        lines.append("")
    lines += ["## The library specification's figure (tt, 27 C, 1-100 fF)", ""]
    for a, k, da, dk, ea, ek in verdict:
        worse_d = [f"{l * 1e15:.0f} fF" for l, x, y in zip(LOADS, da, dk) if x > y]
        worse_e = [f"{l * 1e15:.0f} fF" for l, x, y in zip(LOADS, ea, ek) if x > y]
        lines.append(f"- {a} vs {k}: delay {'no worse at every load' if not worse_d else 'worse at ' + ', '.join(worse_d)}; "
                     f"energy per transition {'no worse at every load' if not worse_e else 'worse at ' + ', '.join(worse_e)}.")
    lines += ["", "## hv inverters against lv inverters (tt, 27 C)", ""] + hv_vs_lv() + \
             ["", f"Run time {time.time() - t0:.0f} s.", ""]
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    return path
