"""reports/shifters.md: every level shifter at all 15 corner/temperature points, beside the
kit IO library's sg13g2_LevelUp / sg13g2_LevelDown extracted the same way and simulated on
the same bench (the kit cells are read into build/ for this only)."""
from __future__ import annotations

import re
import time
from pathlib import Path

import klayout.db as kdb

from .build import BUILD, ROOT, write_gds
from .cells import build
from .characterise import _pool, netlist_leakage
from .extract import extract_cell, extract_gds
from .spice.bench import Arc, settled_points
from .spice.ngspice import CORNERS, TEMPS
from .tech import kit_root
from .views.liberty import NGSPICE_ABSTOL

SLEW = {"lv": 0.1e-9, "hv": 0.2e-9}
LOAD = 50e-15
OURS = [("tl_ls_up_cc", "kpex"), ("tl_ls_up_cm", "kpex"), ("tl_ls_up_iso", "kpex"), ("tl_ls_dn", "kpex")]
# the kit's IO level shifters, extracted with klayout-pex 2.5D like ours: (engine, (in, out domain))
KIT = {"sg13g2_LevelUp": ("kpex", ("lv", "hv")), "sg13g2_LevelDown": ("kpex", ("hv", "lv"))}
# kit pins -> ours
KIT_PINS = {"i": "A", "pad": "A", "o": "Y", "core": "Y", "vdd": "VDD", "iovdd": "VDDH", "vss": "VSS",
            "iovss": "VSS", "sub!": "VSS"}
# The kit's resistor and diode corners beside the MOS corner: slow MOS with worst-case (high)
# sheet resistance, fast with best-case; the diode corner libs differ only in the Schottky cards.
RES_CORNER = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs", "sf": "res_typ", "fs": "res_typ"}
DIO_CORNER = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}
# Diode cards of the kit's dantenna whose soft-breakdown emission coefficient nbv (48.9, 112.1)
# makes ngspice fit a breakdown voltage below 0 V (diotemp.c: xbv = bv - nbv*Vt*ln(ibv/is ...),
# darea: about -23 V).  ngspice then evaluates the whole reverse branch below -3 n Vt with its
# breakdown equation: the current jumps ~500x (0 -> 37 pA) at -78 mV, and a transient whose
# node crosses 0 V (our 0 -> 3.3 V input at the SecondaryProtection's core node) stalls in
# Newton iterations ("timestep too small").  Known upstream (IHP-Open-PDK #921, open).  We use
# the kit card without nbv (breakdown emission = n, breakdown still at ~11 V); measured inert
# for this bench: see DIODE_NOTE and tests/test_shifters.py.
NBV_DROPPED = ("darea", "dperim")
DIODE_NOTE = ("the kit's `dantenna` diode is simulated with its `darea`/`dperim` cards without `nbv` (the "
              "soft-breakdown coefficient makes ngspice 45 place the breakdown voltage below 0 V, so its reverse "
              "current jumps 500x at -78 mV and every transient that takes the input through 0 V stalls with "
              "'timestep too small'; IHP-Open-PDK #921). Checked inert: with the input's low level at {vlow:g} V "
              "(clear of the jump) the kit's own cards converge, and the results with and without `nbv` agree "
              "within {inert}")


def _tl_dantenna() -> str:
    """The kit's dantenna subcircuit and its cards, read from the kit's diodes.lib, renamed
    *_tl and with nbv dropped from NBV_DROPPED (see above)."""
    text = (kit_root() / "libs.tech/ngspice/models/diodes.lib").read_text()
    out = []
    for name in ("darea", "dperim", "dcorner"):
        m = re.search(rf"^\.MODEL\s+{name}\s+D\s*\(.*\)\s*$", text, re.M | re.I)
        card = re.sub(rf"^(\.MODEL\s+){name}\b", rf"\g<1>{name}_tl", m.group(0), flags=re.I)
        if name in NBV_DROPPED:
            card, n = re.subn(r"\s+nbv\s*=\s*\S+", "", card, flags=re.I)
            assert n == 1, name
        out.append(card)
    m = re.search(r"^\.subckt\s+dantenna\b.*?^\.ends\s+dantenna", text, re.M | re.S | re.I)
    sub = re.sub(r"^(\.subckt\s+)dantenna\b", r"\g<1>dantenna_tl", m.group(0), flags=re.M | re.I)
    sub = re.sub(r"^(\.ends\s+)dantenna\b", r"\g<1>dantenna_tl", sub, flags=re.M | re.I)
    sub = re.sub(r"\b(darea|dperim|dcorner)\b(?=\s+area=)", r"\1_tl", sub)
    return "\n".join(out) + "\n" + sub + "\n"


def kit_models(corner: str, nbv: bool = False) -> str:
    """Resistor and diode libraries for a kit IO cell at a MOS corner (the bench adds the MOS
    libraries); with ``nbv`` the kit's own dantenna is left as it is (for the inertness check)."""
    return (f".lib cornerRES.lib {RES_CORNER[corner]}\n.lib cornerDIO.lib {DIO_CORNER[corner]}\n"
            + ("" if nbv else _tl_dantenna()))


def _kit_gds_for_kpex(src: kdb.Layout, cell: str, gds: Path) -> Path:
    """The kit cell read into build/, with a PolyRes (128/0) marker added where the kit
    layout draws an rppd body without one.  The IO library's SecondaryProtection resistor is
    drawn as GatPoly under SalBlock + EXTBlock + pSD but carries no PolyRes, the layer the
    KLayout LVS decks (the kit's and klayout-pex's) recognise rppd by: without it the poly body
    extracts as a wire that shorts pad to the inverter gate.  The marker covers exactly the
    body (GatPoly & SalBlock & EXTBlock & pSD), as the kit's rppd PCell draws it."""
    ly = kdb.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(cell)
    top.copy_tree(src.cell(cell))
    li = {k: ly.layer(*k) for k in ((5, 0), (28, 0), (111, 0), (14, 0), (128, 0))}
    for c in [ly.cell(i) for i in top.called_cells()] + [top]:
        r = lambda k: kdb.Region(c.shapes(li[k]))
        if not r((128, 0)).is_empty():
            continue
        body = r((5, 0)) & r((28, 0)) & r((111, 0)) & r((14, 0))
        if not body.is_empty():
            c.shapes(li[(128, 0)]).insert(body)
    return write_gds(top, gds)


def _kit_cdl_for_kpex(body: str) -> str:
    """The kit's CDL as klayout-pex's LVS reader takes it: the rppd is named by its model card
    in the CDL ($[res_rppd]) but by its device name (rppd) in the decks and the ngspice models;
    an rppd without bends (b=0) has no bend spacing (the extractor gives ps=0; ps does not
    enter the model when b=0); taps are resistor lines, as the reader builds tap devices."""
    body = body.replace("$[res_rppd]", "$[rppd]")
    body = re.sub(r"^(R\S+ .*\bb=0\b.*)$", lambda m: re.sub(r"\bps=\S+", "ps=0", m.group(1)), body, flags=re.M)
    body = re.sub(r"^X(R\S*) (\S+) (\S+) / ptap1 ", r"R\1 \2 \3 ptap1 ", body, flags=re.M)
    return body


_MODEL = re.compile(r"^(sg13_(lv|hv)_[np]mos|rppd|dantenna|dpantenna)$", re.I)


def _si(v: str) -> float:
    v = v.lower()
    for suf, f in (("meg", 1e6), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("m", 1e-3)):
        if v.endswith(suf):
            return float(v[:-len(suf)]) * f
    return float(v)


def _devices(text: str) -> list[tuple[str, list[str], dict]]:
    """(model, nets, params) of the MOS, rppd and antenna diodes in a CDL or SPICE text."""
    out = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        t = line.replace("$[", "").replace("]", "").split()
        if not t or t[0][0].upper() not in "XMRD":
            continue
        words = [w for w in t[1:] if "=" not in w and w != "/"]
        i = next((k for k, w in enumerate(words) if _MODEL.match(w.lower().replace("res_rppd", "rppd"))), None)
        if i is None:
            continue
        kv = {k.lower(): v for k, v in (w.split("=", 1) for w in t[1:] if "=" in w and not w.startswith("$"))}
        nets = [w for w in words[:i] if not re.match(r"^[-+0-9.]", w)]
        out.append((words[i].lower().replace("res_rppd", "rppd"), nets, kv))
    return out


def check_kit_devices(sub: str, cdl: str) -> list[str]:
    """The extracted kit cell against its CDL: every MOS and rppd (model, W, L) and every
    antenna diode of the CDL is extracted, and no rppd has both ends on one net (an rppd the
    extractor does not recognise is a poly wire, which shorts its ends: no device at all)."""
    def key(m, kv):
        return (m,) if "antenna" in m else (m, round(_si(kv["w"]) * 1e9), round(_si(kv["l"]) * 1e9))
    ext = _devices(sub)
    got = [key(m, kv) for m, _, kv in ext]
    bad = []
    for m, _, kv in _devices(cdl):
        k = key(m, kv)
        if k in got:
            got.remove(k)
        else:
            bad.append(f"{' '.join(map(str, k))} of the CDL not in the extracted netlist")
    bad += [f"rppd with both ends on {nets[0]}" for m, nets, _ in ext if m == "rppd" and nets[0] == nets[1]]
    return bad


KIT_MODELS = "* @kit_models\n"     # replaced per corner by measure()


def kit_io_cell(cell: str, engine: str) -> tuple[str, list[str]]:
    d = BUILD / "kit" / cell
    d.mkdir(parents=True, exist_ok=True)
    src = kdb.Layout()
    src.read(str(kit_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"))
    gds = _kit_gds_for_kpex(src, cell, d / f"{cell}.gds")
    text = (kit_root() / "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl").read_text()
    subs = {m.group(1): m.group(0) for m in re.finditer(r"^\.SUBCKT (\S+).*?^\.ENDS", text, re.M | re.S)}
    body = subs[cell] + "\n"
    if "SecondaryProtection" in body:
        body = subs["sg13g2_SecondaryProtection"] + "\n" + body
    (d / f"{cell}.cdl").write_text(_kit_cdl_for_kpex(body))
    sub, ports = extract_gds(gds, d / f"{cell}.cdl", cell, f"{cell}_{engine}", engine)
    bad = check_kit_devices(sub, body)
    if bad:
        raise RuntimeError(f"{cell} ({engine}) extracted wrongly: {'; '.join(bad)}")
    # Magic marks coupling capacitors to nodes connected to nothing; they only make the matrix singular
    sub = "\n".join(l for l in sub.splitlines() if "**FLOATING" not in l)
    sub = re.sub(r"(?<=\s)dantenna(?=\s)", "dantenna_tl", sub)
    wrap = f"{cell}_w"
    # klayout-pex lists an unnamed inner net as a port when it runs into a sub-cell (the
    # SecondaryProtection's output, the LevelDown's gate node): it stays an inner node
    inner = [p for p in ports if p.lower() not in KIT_PINS]
    if any(not p.lstrip("\\").startswith("$") for p in inner):
        raise RuntimeError(f"{cell}: unknown ports {inner}")
    inst = " ".join(KIT_PINS.get(p.lower(), f"inner_{i}") for i, p in enumerate(ports))
    text = KIT_MODELS + sub + f"\n.SUBCKT {wrap} A Y VDD VDDH VSS\nX1 {inst} {cell}_{engine}\n.ENDS\n"
    return text, ["A", "Y", "VDD", "VDDH", "VSS"]


def _input_low(deck: str, vlow: float) -> str:
    """The input's low level moved from 0 V to ``vlow`` (the inertness check of the diode cards)."""
    def pwl(m):
        pts = m.group(2).split()
        pts[1::2] = [f"{vlow:g}" if float(v) == 0 else v for v in pts[1::2]]
        return f"{m.group(1)}PWL({' '.join(pts)})"
    return re.sub(r"^(Vin_\d+ \S+ 0 )PWL\(([^)]*)\)", pwl, deck, flags=re.M)


def with_kit_models(sub: str, corner: str, kit_nbv: bool = False) -> str:
    """The netlist as the benches simulate it: a kit IO cell's (KIT_MODELS in it) with its resistor
    and diode libraries for ``corner`` (kit_models; ``kit_nbv``: the kit's own dantenna cards);
    any other netlist as it is."""
    if KIT_MODELS in sub:
        sub = sub.replace(KIT_MODELS, kit_models(corner, kit_nbv))
        if kit_nbv:
            sub = re.sub(r"(?<=\s)dantenna_tl(?=\s)", "dantenna", sub)
    return sub


# the inputs other than A that the benches hold high (the isolation shifter's EN, 1.2 V)
HELD_HIGH = ("EN",)


def static_currents(sub_ports, name: str, inputs: dict[str, str], corner: str, temp: float,
                    kit_nbv: bool = False) -> dict[int, dict[str, float]]:
    """{A level (0, 1): {supply: current it delivers (A)}}, settled: a DC operating point per input
    state (characterise.netlist_leakage, the Liberty's leakage deck), on the netlist the transient
    bench simulates (with_kit_models); ``inputs`` {pin: domain}, those in HELD_HIGH read high."""
    sub, ports = sub_ports
    other = [p for p in inputs if p != "A" and p not in HELD_HIGH]
    if other:
        raise ValueError(f"{name}: inputs {', '.join(other)} are neither A nor held high (HELD_HIGH)")
    leak = netlist_leakage((with_kit_models(sub, corner, kit_nbv), ports), name, inputs, corner, temp)
    return {a: leak[tuple(1 if p in HELD_HIGH else a for p in inputs)] for a in (0, 1)}


def static_na(amps: float) -> str:
    """A static current (A) as the report prints it, in nA: "< 0.001" (ngspice's abstol, 1 pA, the
    resolution of the DC reading) where it lies within the resolution, either side of zero."""
    return f"< {NGSPICE_ABSTOL * 1e9:g}" if abs(amps) <= NGSPICE_ABSTOL else f"{amps * 1e9:.3g}"


def static_inertness(sub_ports, name: str, inputs: dict[str, str], points) -> list[str]:
    """The points at which a static current with the kit's own dantenna cards and with ours (nbv
    dropped) differ by more than ngspice's abstol, as "corner T: supply A=level"; [] where every
    one agrees within it.  The DC deck reads the input at 0 V and at its rail, never below 0 V."""
    jobs = [(p, nbv) for p in points for nbv in (False, True)]
    res = dict(zip(jobs, _pool(lambda j: static_currents(sub_ports, name, inputs, *j[0], kit_nbv=j[1]), jobs)))
    return [f"{c} {t}: {s} A={a}" for (c, t) in points for a in (0, 1) for s in res[((c, t), True)][a]
            if abs(res[((c, t), False)][a][s] - res[((c, t), True)][a][s]) > NGSPICE_ABSTOL]


def measure(sub_ports, name: str, doms, corner: str, temp: float, kit_nbv: bool = False,
            vlow: float = 0.0) -> dict:
    """A -> Y; an EN pin (isolation shifter) is held high.  A kit IO cell gets its resistor and
    diode libraries for ``corner``; ``kit_nbv`` keeps the kit's own dantenna cards and ``vlow``
    lifts the input's low level (both only for the inertness check of the diode cards)."""
    sub, ports = sub_ports
    sub = with_kit_models(sub, corner, kit_nbv)
    pts = [(SLEW[doms[0]], LOAD)]
    arc = Arc("A", "Y", True)
    holds = {p: 1.2 for p in HELD_HIGH if p in ports} or None
    return settled_points(sub, ports, name, doms, arc, pts, corner, temp, 5e-9, f"{name} {corner} {temp}",
                          holds=holds, edit=(lambda deck: _input_low(deck, vlow)) if vlow else None)[0]


def rows_for(label, area, results, statics) -> list[str]:
    """The table's rows of one cell: ``results`` [((corner, T), bench figures)], ``statics``
    {(corner, T): static_currents}."""
    out = []
    for (c, t), r in results:
        il, ih = statics[(c, t)][0], statics[(c, t)][1]
        out.append(
            f"| {label} | {c} {t} | {area:.1f} | {r['cell_rise'] * 1e12:.0f} / {r['cell_fall'] * 1e12:.0f} | "
            f"{r['rise_transition'] * 1e12:.0f} / {r['fall_transition'] * 1e12:.0f} | "
            f"{(r['e_rise'] + r['e_fall']) / 2 * 1e15:.1f} | "
            f"{static_na(il['vdd'])} / {static_na(ih['vdd'])} | "
            f"{static_na(il['vddh'])} / {static_na(ih['vddh'])} |")
    return out


# input low level of the inertness check: clear of the kit card's jump at -3 n Vt (104 mV at 125 C)
VLOW_CHECK = 0.2
FIGS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "e_rise", "e_fall")


def diode_inertness(sub_ports, name: str, doms, points) -> float:
    """Worst relative change of delay, transition or energy between the kit's dantenna cards
    and ours (nbv dropped), on the bench with the input's low level at VLOW_CHECK, where the
    kit cards converge: the effect of dropping nbv on this bench."""
    jobs = [(p, nbv) for p in points for nbv in (False, True)]
    res = dict(zip(jobs, _pool(lambda j: measure(sub_ports, name, doms, *j[0], kit_nbv=j[1], vlow=VLOW_CHECK),
                               jobs)))
    return worst_change(res, points)


def worst_change(res: dict, points) -> float:
    """The greatest relative change of any figure at any point: {(point, kit_nbv): figures}, the
    kit's cards (True) the reference."""
    return max(abs(res[(p, False)][k] - res[(p, True)][k]) / abs(res[(p, True)][k]) for p in points for k in FIGS)


def _mean_delay(r: dict) -> float:
    return (r["cell_rise"] + r["cell_fall"]) / 2


def report(path: Path = ROOT / "reports" / "shifters.md") -> Path:
    t0 = time.time()
    points = [(c, t) for c in CORNERS for t in TEMPS]
    cases = []
    for n, eng in OURS:
        c = build(n)
        doms = (c.in_domain, c.out_domain)
        sp = extract_cell(n, eng)
        cases.append((f"{n} ({eng})", c.area, sp, f"{n}_x", doms, {p: c.domain_of(p) for p in c.inputs}))
    ly = kdb.Layout()
    ly.read(str(kit_root() / "libs.ref/sg13g2_io/gds/sg13g2_io.gds"))
    for k, (eng, doms) in KIT.items():
        b = ly.cell(k).dbbox()
        cases.append((f"{k} ({eng})", b.width() * b.height(), kit_io_cell(k, eng), f"{k}_w", doms, {"A": doms[0]}))
    jobs = [(i, p) for i in range(len(cases)) for p in points]
    res = _pool(lambda j: measure(cases[j[0]][2], cases[j[0]][3], cases[j[0]][4], *j[1]), jobs)
    by = {}
    for (i, p), r in zip(jobs, res):
        by.setdefault(i, []).append((p, r))
    up = {label: (area, dict(by[i])) for i, (label, area, *_r) in enumerate(cases)}
    stat = _pool(lambda j: static_currents(cases[j[0]][2], cases[j[0]][3], cases[j[0]][5], *j[1]), jobs)
    statics = {}
    for (i, p), r in zip(jobs, stat):
        statics.setdefault(i, {})[p] = r
    dn_case = next(c for c in cases if c[0].startswith("sg13g2_LevelDown"))
    inert = diode_inertness(dn_case[2], dn_case[3], dn_case[4], points)
    static_off = static_inertness(dn_case[2], dn_case[3], dn_case[5], points)
    abstol = f"{NGSPICE_ABSTOL * 1e12:g} pA"
    lines = ["# Level shifters at every corner and temperature", "",
             f"Generated by `taperloop shifters`. Bench: input slew {SLEW['lv'] * 1e12:.0f} ps (1.2 V input) / "
             f"{SLEW['hv'] * 1e12:.0f} ps (3.3 V input), 10-90 %; load {LOAD * 1e15:.0f} fF; VDD 1.2 V, VDDH 3.3 V. "
             "Delay 50 %-50 % (rise / fall of Y), transitions 10-90 %, energy per transition = mean of both "
             "edges, both supplies, load charging included. Static current: the current each supply delivers "
             "with A low / A high, each read on a DC operating point of the extracted cell (a `.dc` analysis per "
             "input state, the deck the Liberty's leakage is read on: no transient, no load, no edge still "
             "decaying), the kit's IO cells with the same resistor and diode libraries as on the transient bench; "
             f"its resolution is ngspice's current tolerance abstol, {abstol} (the default, no deck sets it): a "
             f"current within {abstol} of zero is printed `{static_na(0.0)}` (tl_ls_up_iso with EN high: its "
             "clamp generator's ratioed current; with EN low it draws < 10 nA, tested). Our cells extracted in "
             "their tap bench row; the kit's IO cells extracted "
             "alone (they carry their own ties), with klayout-pex 2.5D like ours. The kit's area is its GDS "
             "bounding box.", "",
             "sg13g2_LevelDown is the whole cell, its secondary protection included (pad -> 587 ohm rppd -> "
             "the hv inverter's gate, antenna diodes to VSS and VDDH); its pad is A, its core output Y, iovdd "
             "VDDH, vss/iovss VSS. Three things make that possible, all outside the kit and only in build/: "
             "(1) the kit GDS, read into build/, gets a PolyRes marker on the rppd body (GatPoly & SalBlock & "
             "EXTBlock & pSD) -- the IO library draws that resistor without PolyRes, the layer the KLayout LVS "
             "decks recognise rppd by, so klayout-pex extracted the poly as a wire shorting pad to gate; "
             "(2) its schematic names the resistor `rppd`, not by its model card `$[res_rppd]` (klayout-pex's "
             "reader stopped there: \"Can't find a value for a R, C or L device\"); the extracted netlist is "
             "checked device by device against the kit CDL; (3) " + DIODE_NOTE.format(
                 vlow=VLOW_CHECK, inert=f"{inert * 100:.2f} % (delays, transitions, energies; worst of the 15 points)") + "; "
             "on the DC deck of the static currents (the input read at 0 V and at 3.3 V, never below 0 V) the "
             "kit's own cards converge as well, and sg13g2_LevelDown's static currents with and without `nbv` "
             + (f"agree within {abstol} at every point" if not static_off else
                f"differ by more than {abstol} at {', '.join(static_off)}") + ". "
             "Kit resistor/diode corners beside the MOS corner: ss with res_wcs/dio_ss, ff with res_bcs/dio_ff, "
             "tt/sf/fs with res_typ/dio_tt.", "",
             "| cell | corner T | area (um2) | delay r / f (ps) | transition r / f (ps) | "
             "energy/transition (fJ) | I(VDD) A=0 / A=1 (nA) | I(VDDH) A=0 / A=1 (nA) |",
             "|---|---|---|---|---|---|---|---|"]
    for i, (label, area, *_r) in enumerate(cases):
        lines += rows_for(label, area, by[i], statics[i])
    cc, kit = up["tl_ls_up_cc (kpex)"], up["sg13g2_LevelUp (kpex)"]
    dn, kdn = up["tl_ls_dn (kpex)"], up["sg13g2_LevelDown (kpex)"]
    d_cc, d_kit = _mean_delay(cc[1][("tt", 27)]), _mean_delay(kit[1][("tt", 27)])
    rd, rk = dn[1][("tt", 27)], kdn[1][("tt", 27)]
    e = lambda r: (r["e_rise"] + r["e_fall"]) / 2 * 1e15
    bound, bound_delay = bound_core_fails(), bound_core_delay()
    lines += ["", "## The library specification's figures", "",
              f"- tl_ls_up_cc area {cc[0]:.1f} um2 = {cc[0] / kit[0]:.2f} x the kit's sg13g2_LevelUp bounding box "
              f"({kit[0]:.1f} um2); the library's specification: at most 1/3.",
              f"- tt 27 C, {LOAD * 1e15:.0f} fF: tl_ls_up_cc mean delay {d_cc * 1e12:.0f} ps, sg13g2_LevelUp "
              f"{d_kit * 1e12:.0f} ps ({'faster' if d_cc < d_kit else 'slower'}).",
              f"- Both cannot hold in this template: a third of the kit cell is {kit[0] / 3:.1f} um2, 8 sites "
              f"({EIGHT_SITES_UM2:.1f} um2), whose 3.3 V NMOS window takes one 0.60 um finger per pull-down. "
              f"tl_ls_up_cc's schematic with that core (and pull-ups W 0.30 / L 1.0 um, longer than fit) "
              f"{'flips' if not bound else 'does not flip'} at ss -40 C, 1.08 V / 3.0 V "
              f"({bound[0] if bound else 'no failure'}), and its mean delay at tt 27 C, {LOAD * 1e15:.0f} fF is "
              f"{bound_delay * 1e12:.0f} ps (no wiring) against the kit's {d_kit * 1e12:.0f} ps.",
              f"- tt 27 C, {LOAD * 1e15:.0f} fF, down: tl_ls_dn {dn[0]:.1f} um2 = {dn[0] / kdn[0]:.2f} x "
              f"sg13g2_LevelDown ({kdn[0]:.1f} um2, ESD resistor and diodes included); delay r / f "
              f"{rd['cell_rise'] * 1e12:.0f} / {rd['cell_fall'] * 1e12:.0f} ps against "
              f"{rk['cell_rise'] * 1e12:.0f} / {rk['cell_fall'] * 1e12:.0f} ps (mean {_mean_delay(rd) * 1e12:.0f} "
              f"against {_mean_delay(rk) * 1e12:.0f} ps); transition r / f {rd['rise_transition'] * 1e12:.0f} / "
              f"{rd['fall_transition'] * 1e12:.0f} against {rk['rise_transition'] * 1e12:.0f} / "
              f"{rk['fall_transition'] * 1e12:.0f} ps; energy/transition {e(rd):.1f} against {e(rk):.1f} fJ.",
              "", f"Run time {time.time() - t0:.0f} s.", ""]
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# --- the library specification's area figure (tl_ls_up_cc at most 1/3 of sg13g2_LevelUp) ---
# A third of sg13g2_LevelUp's bounding box (95.2 um2) is 31.7 um2: 8 sites of a 7.56 um row
# (29.0 um2; 9 sites are 32.7).  Usable width 8 x 0.48 - 2 x 0.18 (edge keep) = 3.48 um.  The
# 3.3 V NMOS window is 0.60 um tall, so an hv NMOS finger has W <= 0.60 um and takes
# 0.34 + 0.45 + 0.34 um of a row alone, 0.38 um less beside a shared diffusion: the two
# pull-downs sharing VSS (1.96 um) and the output NMOS (1.13 um) fill the window with one finger
# each, W 0.60 um.  BOUND_CORE gives the core that and more: pull-ups as long as the cell's own
# (W 0.30, L 1.0 um; 2 x 1.68 um of the PMOS row where about 2 x 1.2 um is left beside the output
# PMOS).  As a schematic (no wiring) it still does not flip within the stated delay at ss -40 C on
# 1.08 V / 3.0 V, where the library's specification has every shifter flip (longer pull-ups, to
# L 3 um, neither), and at tt 27 C it is slower than the kit cell.  So no tl_ls_up_cc of the
# cross-coupled type fits a third of the kit cell in this template.
EIGHT_SITES_UM2 = 8 * 0.48 * 7.56
BOUND_CORE = {"MN1": dict(w=0.6, nf=1), "MN3": dict(w=0.6, nf=1), "MP2": dict(w=0.3, l=1.0),
              "MP4": dict(w=0.3, l=1.0)}


def _core_schematic(core: dict) -> tuple[str, list[str]]:
    """tl_ls_up_cc's schematic (SPICE subckt, ports) with its core devices resized by ``core``."""
    import dataclasses
    from .views.netlist import subckt
    cc = build("tl_ls_up_cc")
    assert {d["name"] for d in cc.devices} >= set(core), "core device names changed"
    devs = [dict(d, **core.get(d["name"], {})) for d in cc.devices]
    return subckt(dataclasses.replace(cc, name="tl_ls_up_cc_8site", devices=devs), "spice"), list(cc.pins)


def bound_core_fails(corner: str = "ss", temp: float = -40, vdd: float = 1.08, vddh: float = 3.0,
                     core: dict = BOUND_CORE) -> list[str]:
    """Functional failures of tl_ls_up_cc's schematic with its core devices replaced by ``core``
    (the most an 8-site cell could hold, and more), at one point ([] = it flips)."""
    from .characterise import functional
    return functional("tl_ls_up_cc", corner, temp, sub_ports=_core_schematic(core), vdd=vdd, vddh=vddh)


def bound_core_delay(corner: str = "tt", temp: float = 27, core: dict = BOUND_CORE) -> float:
    """Mean A->Y delay (s) of the bound core's schematic on the report's bench (50 fF)."""
    return _mean_delay(measure(_core_schematic(core), "tl_ls_up_cc_8site", ("lv", "hv"), corner, temp))
