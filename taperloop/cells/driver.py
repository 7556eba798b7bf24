"""Cross-domain gate drivers: a parametric generator of one-row cells.

    A -> front end (1.2 V sg13_lv inverters) -> cross-coupled level shifter core
      -> back end (3.3 V sg13_hv inverters) -> Y

or, for a single-3.3 V driver, A (3.3 V) -> back end -> Y.  A sizing program fills the
dataclasses below; ``driver()`` draws the cell with our PCells and writes its schematic from
the topology and the sizes.

Floor plan (x grows to the right; the row template's windows in y):

* The lv stages (front end, then the shifter's inverter, mirrored) sit in the 1.2 V windows
  *under* the hv devices, from the left edge.  Their PMOS sources end on a Metal1 VDD strap
  above the 1.2 V NWell that meets a VDD riser at the cell's left edge; the hv NMOS sources
  above them end on a Metal1 VSS strap just below the hv NMOS window, which drops to the VSS
  rail right of the lv stages.  lv and hv halves meet on Metal2.
* The hv devices, left to right: N1 (gate !X) with the cross-coupled P1 over its drain, N2
  (gate X) with P2, then the back-end stages.  Every hv stage has a gate contact on every
  source column (every second finger), all joined by a Metal2 gate strap; its drains (Metal1
  columns, and a Metal1 bar in the gap) are joined by a Metal2 bar 1.1 um wide over the gap.
  A stage's drain bar turns down into the next stage's gate strap.
* A driver wider than the tap pitch carries tl_tap PCells (``pcells.taps.draw_tap``) inside:
  no run of devices between two taps (or a tap and a cell edge) is longer than
  ``T.tap_pitch_max``.  Wide stages are split at the taps; their gate strap and drain bar
  (Metal2) run over the tap.

Net names of the schematic: front-stage outputs f1, f2, ...; the shifter's Ab, n1, n2;
back-stage outputs b1, b2, ..., the last is Y.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from ..pcells import Builder, Stage, draw_bands, draw_rails
from ..pcells.contacts import poly_contact, via1
from ..pcells.route import M2_W, path
from ..pcells.taps import TAP_W, draw_tap
from ..pcells.mos import SD_END, SD_MID
from ..tech import DOMAINS, RULES as R, T
from .base import CellDef


# --- the sizing interface ---------------------------------------------------------------
@dataclass(frozen=True)
class InvSize:          # one inverter stage, NMOS and PMOS share L
    domain: str         # "lv" | "hv"
    wn: float           # NMOS width per finger, um
    wp: float           # PMOS width per finger, um
    nf: int             # fingers (both devices)
    l: float            # gate length, um (>= 0.13 lv, >= 0.45 hv, on the 5 nm grid)


@dataclass(frozen=True)
class ShifterSize:      # cross-coupled shifter core: lv inverter makes !X (X: its input)
    inv: InvSize        # hv NMOS N1 (gate !X) / N2 (gate X) pull down n1 / n2,
    wn: float           # N1/N2 width per finger
    nfn: int            # N1/N2 fingers
    wp: float           # P1/P2 width, single finger (cross-coupled: P1 gate n2, P2 gate n1)
    l: float            # one gate length for N1, N2, P1, P2 (>= 0.45); output n2 (= !X at 3.3 V)


@dataclass(frozen=True)
class DriverSpec:
    name: str                    # e.g. tl_drv_r100meg_c1p_t2n_w30
    front: tuple = ()            # InvSize (lv) stages, A first
    shifter: ShifterSize | None = None   # None: single-3.3 V driver (then front must be empty)
    back: tuple = ()             # InvSize (hv) stages, the last drives Y


# --- ranges the template holds -----------------------------------------------------------
GRID = 0.005
W_RANGE = {("lv", "n"): (0.30, round(T.lvn[1] - T.lvn[0], 3)), ("lv", "p"): (0.30, round(T.lvp[1] - T.lvp[0], 3)),
           ("hv", "n"): (0.30, round(T.hvn[1] - T.hvn[0], 3)), ("hv", "p"): (0.30, round(T.hvp[1] - T.hvp[0], 3))}
L_MAX = 10.0               # the hv model's validity; the lv one is wider

# --- fixed heights of the floor plan (um from VSS) ---------------------------------------
LV_PAD = round((T.lvn[1] + T.lvp[0]) / 2, 3)   # lv gate contacts (1.41)
LV_VIA = 1.90              # Via1 on an lv drain column: over its PMOS, M1.b above the gate contact
F_LINK = 0.80              # Metal2: last front stage -> shifter inverter gate, under the lv stages
VDD_STRAP = (2.98, 3.16)   # Metal1 joining the lv PMOS sources (M1.b above their drain columns,
                           # which reach 2.80 at the widest PMOS, W 1.22; M1.b below VSS_STRAP)
VSS_STRAP = (3.35, 3.60)   # Metal1 joining the hv NMOS sources over the lv stages
RISER = (0.09, 0.25)       # Metal1 VDD riser at the left edge (0.09 from it: M1.b to any neighbour)
Y_X, Y_AB = 3.20, 3.70     # Metal2 rows: X up to N2's gate, !X up to N1's gate
PAD_N = 4.78               # hv NMOS-side gate contacts: M1.b above the NMOS contacts (any W)
PAD_P = 5.30               # P1/P2 gate contacts (Metal2 via M2.b above the PAD_N gate strap)
ROW_N1 = 5.85              # Metal2: n1 -> P2 gate (M2.b over the PAD_P vias)
DRAIN_BAR = (5.165, 6.26)  # Metal2 drain bar: Mn.e (0.24) to the gate strap and the VDDH track
DRAIN_VIAS = (5.40, 5.95)  # Via1 on every hv drain column
EDGE = T.edge_keep
AB = R["Act_b"]
GAP_HV = 0.25              # between hv stages: their Metal2 gate strap and the next one's turn-down
HV_X0_STACKED = 0.385      # hv column Metal1 M1.b right of the VDD riser
PITCH_EFF = round(T.tap_pitch_max - 0.70, 3)   # Activ end within a run (tap snapped to the site grid)
CW_HV = 0.105


def _snap_up(x: float, step: float = GRID) -> float:
    return round(math.ceil(x / step - 1e-9) * step, 4)


def _on_grid(x: float) -> bool:
    return abs(x / GRID - round(x / GRID)) < 1e-6


def _aw(nf: int, l: float) -> float:
    return 2 * SD_END + nf * l + (nf - 1) * SD_MID


# --- validation ----------------------------------------------------------------------------
def _check_inv(s: InvSize, what: str, domain: str) -> None:
    if not isinstance(s, InvSize):
        raise ValueError(f"{what}: expected an InvSize, got {type(s).__name__}")
    if s.domain not in DOMAINS:
        raise ValueError(f"{what}: domain {s.domain!r} is neither 'lv' nor 'hv'")
    if s.domain != domain:
        raise ValueError(f"{what}: must be an {domain} stage, got {s.domain}")
    d = DOMAINS[s.domain]
    if not isinstance(s.nf, int) or s.nf < 1:
        raise ValueError(f"{what}: nf={s.nf!r} must be an integer >= 1")
    if s.l < d.lmin - 1e-9:
        raise ValueError(f"{what}: L={s.l} below the {s.domain} minimum {d.lmin}")
    if s.l > L_MAX + 1e-9:
        raise ValueError(f"{what}: L={s.l} above {L_MAX}")
    for v, n in ((s.l, "L"), (s.wn, "wn"), (s.wp, "wp")):
        if not _on_grid(v):
            raise ValueError(f"{what}: {n}={v} is off the 5 nm grid")
    for w, k in ((s.wn, "n"), (s.wp, "p")):
        lo, hi = W_RANGE[(s.domain, k)]
        if not lo - 1e-9 <= w <= hi + 1e-9:
            raise ValueError(f"{what}: w{k}={w} outside {lo:.2f}..{hi:.2f} um (the template's "
                             f"{s.domain} {k.upper()}MOS window holds one contacted finger of up to {hi:.2f})")


def validate(spec: DriverSpec) -> None:
    """Raise ValueError with a clear message if the spec cannot be drawn."""
    if not isinstance(spec, DriverSpec):
        raise ValueError(f"expected a DriverSpec, got {type(spec).__name__}")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", spec.name or ""):
        raise ValueError(f"cell name {spec.name!r} is not an identifier")
    if not spec.back:
        raise ValueError("a driver needs at least one back-end (hv) stage")
    for i, s in enumerate(spec.front):
        _check_inv(s, f"front stage {i}", "lv")
    for i, s in enumerate(spec.back):
        _check_inv(s, f"back stage {i}", "hv")
    sh = spec.shifter
    if sh is None:
        if spec.front:
            raise ValueError("a single-3.3 V driver (shifter=None) has no front end: front must be empty")
        return
    if not isinstance(sh, ShifterSize):
        raise ValueError(f"shifter: expected a ShifterSize, got {type(sh).__name__}")
    _check_inv(sh.inv, "shifter inverter", "lv")
    if not isinstance(sh.nfn, int) or sh.nfn < 1:
        raise ValueError(f"shifter: nfn={sh.nfn!r} must be an integer >= 1")
    if sh.l < DOMAINS["hv"].lmin - 1e-9:
        raise ValueError(f"shifter: L={sh.l} below the hv minimum {DOMAINS['hv'].lmin} (N1, N2, P1, P2 are hv)")
    if sh.l > L_MAX + 1e-9:
        raise ValueError(f"shifter: L={sh.l} above {L_MAX}")
    for v, n in ((sh.l, "L"), (sh.wn, "wn"), (sh.wp, "wp")):
        if not _on_grid(v):
            raise ValueError(f"shifter: {n}={v} is off the 5 nm grid")
    for w, k, n in ((sh.wn, "n", "wn"), (sh.wp, "p", "wp")):
        lo, hi = W_RANGE[("hv", k)]
        if not lo - 1e-9 <= w <= hi + 1e-9:
            raise ValueError(f"shifter: {n}={w} outside {lo:.2f}..{hi:.2f} um (hv {k.upper()}MOS window)")
    if _aw(sh.nfn, sh.l) > PITCH_EFF - EDGE:
        raise ValueError(f"shifter: N1/N2 ({sh.nfn} fingers of L={sh.l}) longer than a tap run")


def inversions(spec: DriverSpec) -> int:
    return len(spec.front) + (1 if spec.shifter else 0) + len(spec.back)


# --- the cell --------------------------------------------------------------------------------
@dataclass
class DriverDef(CellDef):
    """A driver's CellDef, plus where its parts landed (for reports and checks)."""
    spec: DriverSpec | None = None
    taps: list = field(default_factory=list)           # x of each inner tl_tap PCell
    gate_vias: dict = field(default_factory=dict)      # back stage k -> [(x, y)] of its gate Via1s
    stage_x: dict = field(default_factory=dict)        # part -> (x0, x1) of its Activ


@dataclass
class _Seg:
    stage: Stage
    x: float
    k: int                      # back-stage index


def _hv_stage(s: InvSize, nf: int, gate: str, out: str, **kw) -> Stage:
    return Stage("hv", s.wn, s.wp, nf=nf, l=s.l, gate=gate, out=out, pad_y=PAD_N, **kw)


def driver(layout, spec: DriverSpec) -> DriverDef:
    validate(spec)
    b = Builder(layout, spec.name)
    sh = spec.shifter
    stacked = sh is not None
    cw = CW_HV

    # ---- schematic: one Stage per inverter, from topology and sizes ----------------------
    devs = []
    x_net = "A"
    front_nets = []
    for i, s in enumerate(spec.front):
        front_nets.append((x_net, f"f{i + 1}"))
        x_net = f"f{i + 1}"
    nb = len(spec.back)
    back_nets = []
    g = "n2" if stacked else "A"
    for k in range(nb):
        out = "Y" if k == nb - 1 else f"b{k + 1}"
        back_nets.append((g, out))
        g = out

    # ---- lv group (front end, shifter inverter), left to right from the edge --------------
    lv = []
    x = EDGE
    if stacked:
        for i, s in enumerate(spec.front):
            st = Stage("lv", s.wn, s.wp, nf=s.nf, l=s.l, gate=front_nets[i][0], out=front_nets[i][1],
                       p_source_y=sum(VDD_STRAP) / 2)
            st.x0 = x
            lv.append(st)
            x += st.active_w + AB
        inv = Stage("lv", sh.inv.wn, sh.inv.wp, nf=sh.inv.nf, l=sh.inv.l, gate=x_net, out="Ab", mirror=True,
                    p_source_y=sum(VDD_STRAP) / 2)
        inv.x0 = x
        lv.append(inv)
        lv_end = x + inv.active_w
        if lv_end > PITCH_EFF - 1.0:
            raise ValueError(f"front end and shifter inverter span {lv_end:.2f} um: more than one tap run "
                             f"({T.tap_pitch_max} um) is not supported")
        x_lv_free = _snap_up(lv_end + R["M1_b"] + cw + 0.005)
        xd, xp = inv.col_x(1), inv.col_x(0)         # inverter: drain (!X) left, gate (X) right
    else:
        lv_end, x_lv_free = 0.0, 0.0

    # ---- hv placement: blocks and stage segments, taps where a run would get too long -----
    taps: list[float] = []
    st_ = dict(n_end=-1e9, p_end=-1e9, run=0.0, min_x=HV_X0_STACKED if stacked else EDGE)

    def new_tap():
        t = max(st_["n_end"], st_["p_end"], lv_end) + EDGE
        if stacked and not taps:
            t = max(t, x_lv_free + 0.2)
        t = _snap_up(t, T.site_w)
        if t - st_["run"] > T.tap_pitch_max + 1e-9:
            raise ValueError("internal: tap run too long")
        taps.append(t)
        st_["run"] = t + TAP_W
        st_["min_x"] = t + TAP_W + EDGE
        st_["n_end"] = st_["p_end"] = -1e9

    def limit():
        return st_["run"] + PITCH_EFF

    blocks = {}
    if stacked:
        L = sh.l
        p_off = SD_END + L + R["Cnt_f"] + R["Cnt_a"] / 2 - (R["Cnt_c"] + R["Cnt_a"] / 2)   # P x0 - N x0
        n_w, p_w = _aw(sh.nfn, L), _aw(1, L)
        for key in ("1", "2"):
            for attempt in range(2):
                xb = max(st_["min_x"], st_["n_end"] + AB, st_["p_end"] + AB - p_off)
                if key == "2":       # N2's gate contact right of !X's riser and of N1's (Metal2 rows)
                    xb = max(xb, max(xd, blocks["1"][0] + 0.15) + 0.5 - 0.15)
                xb = _snap_up(xb)
                right = max(xb + n_w, xb + p_off + p_w)
                if right <= limit() + 1e-9:
                    break
                if attempt:
                    raise ValueError("shifter block longer than a tap run")
                new_tap()
            blocks[key] = (xb, xb + p_off)
            st_["n_end"], st_["p_end"] = xb + n_w, xb + p_off + p_w

    segs: list[_Seg] = []
    for k, s in enumerate(spec.back):
        left = s.nf
        gap = GAP_HV if (segs or stacked) else 0.0
        xs = _snap_up(max(st_["min_x"], st_["n_end"] + gap, st_["p_end"] + gap))
        while left:
            room = limit() - xs
            n_fit = 0 if room < _aw(1, s.l) else min(left, int((room - 2 * SD_END + SD_MID) / (s.l + SD_MID) + 1e-9))
            if n_fit == 0:
                new_tap()
                xs = _snap_up(st_["min_x"])
                if limit() - xs < _aw(1, s.l):
                    raise ValueError(f"back stage {k}: one finger (L={s.l}) longer than a tap run")
                continue
            segs.append(_Seg(_hv_stage(s, n_fit, *back_nets[k]), xs, k))
            st_["n_end"] = st_["p_end"] = xs + _aw(n_fit, s.l)
            left -= n_fit
            if left:
                new_tap()
                xs = _snap_up(st_["min_x"])

    hv_end = max(st_["n_end"], st_["p_end"])
    right = max(hv_end + EDGE, lv_end + EDGE, x_lv_free + cw + 0.09 if stacked else 0.0)
    width = round(math.ceil(right / T.site_w - 1e-9) * T.site_w, 3)
    if width - st_["run"] > T.tap_pitch_max + 1e-9:
        raise ValueError("internal: last tap run too long")

    # ---- bands, rails, taps ---------------------------------------------------------------
    draw_bands(b, width, psd=not taps)
    draw_rails(b, width)
    if taps:
        edges = [0.0] + [e for t in taps for e in (t, t + TAP_W)] + [width]
        for band in (T.psd_lv, T.psd_hv):
            for a, c in zip(edges[::2], edges[1::2]):
                if c - a > 1e-9:
                    b.box("pSD", a, band[0], c, band[1])
        for t in taps:
            draw_tap(b, t)

    stage_x = {}
    # ---- lv group --------------------------------------------------------------------------
    lv_anchor = []
    for st in lv:
        lv_anchor.append(st.draw(b, st.x0))
    if stacked:
        for i, st in enumerate(lv[:-1]):
            devs += st.devices(f"F{i}")
            stage_x[f"F{i}"] = (st.x0, st.x0 + st.active_w)
        devs += lv[-1].devices("I")
        stage_x["I"] = (lv[-1].x0, lv[-1].x0 + lv[-1].active_w)
        # front-stage chain on Metal1 at the gate-contact level
        for a0, a1 in zip(lv_anchor[:-2], lv_anchor[1:-1]):
            o, p = a0["out"], a1["pad"]
            b.box("Metal1", o[0], p[1], p[2], p[3])
        # last front stage -> inverter gate (right end of the mirrored inverter), on Metal2 below
        if spec.front:
            xf = lv[-2].col_x(1)
            via1(b, xf, LV_VIA)
            path(b, "Metal2", [(xf, LV_VIA), (xf, F_LINK), (xp, F_LINK), (xp, LV_PAD)], M2_W)
        # VDD strap and riser
        p_src = [st.col_x(i) for st in lv for i in range(0, st.nf + 1, 2)]
        b.box("Metal1", RISER[0], VDD_STRAP[0], max(p_src) + 0.08, VDD_STRAP[1])
        b.box("Metal1", RISER[0], VDD_STRAP[0], RISER[1], T.height - T.rail_w / 2 + 0.01)

    # ---- shifter core -------------------------------------------------------------------------
    hv_src_stacked = []          # NMOS source columns ending on the VSS strap
    hv_src_down = []             # NMOS source columns running down to the VSS rail

    def stacked_cols(st: Stage) -> bool:
        if not stacked or st.wn is None:
            return False
        return min(st.col_x(i) for i in range(0, st.nf + 1, 2)) < x_lv_free

    if stacked:
        L = sh.l
        parts = {}
        for key, gate, out, pgate in (("1", "Ab", "n1", "n2"), ("2", x_net, "n2", "n1")):
            xn, xpm = blocks[key]
            n = Stage("hv", sh.wn, None, nf=sh.nfn, l=L, gate=gate, out=out, pad_y=PAD_N, bar_at_pad=True)
            n.x0 = xn
            if stacked_cols(n):
                n.n_source, n.n_source_y = "VSS", sum(VSS_STRAP) / 2
                hv_src_stacked += [n.col_x(i) for i in range(0, n.nf + 1, 2)]
            else:
                hv_src_down += [n.col_x(i) for i in range(0, n.nf + 1, 2)]
            p = Stage("hv", None, sh.wp, nf=1, l=L, gate=pgate, out=out, pad_y=PAD_P, mirror=True)
            an, ap = n.draw(b, xn), p.draw(b, xpm)
            parts[key] = (n, p, an, ap)
            # drain net: NMOS drain (bar) up to the PMOS drain column above it
            xdc = n.col_x(1)
            y0 = an["drain_bar"][1] if an["drain_bar"] else an["cols"][("n", 1)][3] - 0.1
            b.box("Metal1", xdc - cw, y0, xdc + cw, ap["cols"][("p", 1)][1] + 0.1)
            devs += n.devices(f"N{key}") + p.devices(f"P{key}")
            stage_x[f"N{key}"] = (xn, xn + n.active_w)
            stage_x[f"P{key}"] = (xpm, xpm + p.active_w)
        n1, p1, an1, ap1 = parts["1"]
        n2, p2, an2, ap2 = parts["2"]
        x1c0, x1c1, x2c0, x2c1 = n1.col_x(0), n1.col_x(1), n2.col_x(0), n2.col_x(1)
        # !X: inverter drain -> N1 gate;  X: inverter gate -> N2 gate (Metal2, two rows)
        via1(b, xd, LV_VIA)
        via1(b, x1c0, PAD_N)
        path(b, "Metal2", [(xd, LV_VIA), (xd, Y_AB), (x1c0, Y_AB), (x1c0, PAD_N)], M2_W)
        via1(b, xp, LV_PAD)
        via1(b, x2c0, PAD_N)
        path(b, "Metal2", [(xp, LV_PAD), (xp, Y_X), (x2c0, Y_X), (x2c0, PAD_N)], M2_W)
        # P1 gate <- n2 and P2 gate <- n1 (Metal2)
        xq1, xq2 = p1.col_x(0), p2.col_x(0)
        via1(b, x2c1, PAD_P)
        via1(b, xq1, PAD_P)
        path(b, "Metal2", [(x2c1, PAD_P), (xq1, PAD_P)], M2_W)
        via1(b, x1c1, ROW_N1)
        via1(b, xq2, PAD_P)
        path(b, "Metal2", [(x1c1, ROW_N1), (xq2, ROW_N1), (xq2, PAD_P)], M2_W)
        # n2 -> the first back stage's gate strap (starts on N2's drain)
        via1(b, x2c1, PAD_N)

    # ---- back end ------------------------------------------------------------------------------
    gate_vias: dict = {}
    drains: dict = {}
    first_col0: dict = {}
    for sg in segs:
        st = sg.stage
        st.x0 = sg.x
        if stacked_cols(st):
            st.n_source, st.n_source_y = "VSS", sum(VSS_STRAP) / 2
            hv_src_stacked += [st.col_x(i) for i in range(0, st.nf + 1, 2)]
        else:
            hv_src_down += [st.col_x(i) for i in range(0, st.nf + 1, 2)]
        a = st.draw(b, sg.x)
        first_col0.setdefault(sg.k, st.col_x(0))
        ph = R["Cnt_a"] / 2 + R["Cnt_d"]
        for i in range(0, st.nf + 1, 2):
            xg = st.col_x(i)
            if i:       # a gate contact on every source column, on the stage's poly bar
                b.box("GatPoly", st.col_x(i - 1), PAD_N - ph, xg + ph, PAD_N + ph)
                poly_contact(b, xg, PAD_N)
            gate_vias.setdefault(sg.k, []).append((xg, PAD_N))
        for i in range(1, st.nf + 1, 2):
            xg = st.col_x(i)
            for yv in DRAIN_VIAS:
                via1(b, xg, yv)
            box = (xg - cw, a["cols"][("n", i)][1], xg + cw, a["cols"][("p", i)][3])
            drains.setdefault(sg.k, []).append(box)
        lo, hi = stage_x.get(f"B{sg.k}", (sg.x, sg.x))
        stage_x[f"B{sg.k}"] = (min(lo, sg.x), sg.x + st.active_w)
    h = M2_W / 2
    for k in range(nb):
        gx = [p[0] for p in gate_vias[k]]
        if k == 0 and not stacked and len(gx) == 1:
            gate_vias[k] = []       # one gate contact, the input pin: nothing to strap
        else:
            for xg, yg in gate_vias[k]:
                via1(b, xg, yg)
            g0 = (x2c1 if stacked else gx[0]) if k == 0 else first_col0[k]
            b.box("Metal2", g0 - h, PAD_N - h, max(gx) + h, PAD_N + h)             # gate strap
        dx = [d[0] + cw for d in drains[k]]
        d1 = first_col0[k + 1] if k + 1 < nb else max(dx)
        b.box("Metal2", min(dx) - h, DRAIN_BAR[0], d1 + h, DRAIN_BAR[1])         # drain bar
        if k + 1 < nb:                                                            # turn-down
            b.box("Metal2", d1 - h, PAD_N - h, d1 + h, DRAIN_BAR[1])
        devs += _hv_stage(spec.back[k], spec.back[k].nf, *back_nets[k]).devices(f"B{k}")

    # ---- VSS strap for hv NMOS sources over the lv stages ----------------------------------------
    if hv_src_stacked:
        drops = [x for x in hv_src_stacked if x >= x_lv_free - 1e-9]
        x_end = max(hv_src_stacked)
        if not drops:       # reach the first source column that runs down to VSS on its own
            fence = taps[0] if taps else width
            down = [x for x in hv_src_down if x_lv_free - 1e-9 <= x < fence]
            if down:
                x_end = min(down)
            else:           # none before the first tap: a drop of its own, right of the lv stages
                x_end = x_lv_free
                b.box("Metal1", x_end - cw, -T.rail_w / 2 + 0.01, x_end + cw, VSS_STRAP[0] + 0.01)
        b.box("Metal1", min(hv_src_stacked) - cw, VSS_STRAP[0], x_end + cw, VSS_STRAP[1])
        for x in drops:
            b.box("Metal1", x - cw, -T.rail_w / 2 + 0.01, x + cw, VSS_STRAP[0] + 0.01)

    # ---- pins ---------------------------------------------------------------------------------------
    if stacked:
        b.pin("Metal1", "A", *lv_anchor[0]["pad"])
    else:
        seg0 = segs[0]
        b.pin("Metal1", "A", *seg0.stage.anchors["pad"])
    ys = drains[nb - 1]
    mid = (stage_x[f"B{nb - 1}"][0] + stage_x[f"B{nb - 1}"][1]) / 2
    b.pin("Metal1", "Y", *min(ys, key=lambda d: abs((d[0] + d[2]) / 2 - mid)))

    n_inv = inversions(spec)
    fn = {"Y": "~A" if n_inv % 2 else "A"}
    parts = [f"{len(spec.front)} lv" if spec.front else "", "shifter" if stacked else "",
             f"{nb} hv (nf {','.join(str(s.nf) for s in spec.back)})"]
    note = ("1.2 V -> 3.3 V driver: " if stacked else "3.3 V driver: ") + " + ".join(p for p in parts if p)
    if taps:
        note += f"; {len(taps)} inner tap(s)"
    return DriverDef(spec.name, "drv", None, ("A",), ("Y",), fn, devs, width, b.cell, note=note,
                     in_domain="lv" if stacked else "hv", out_domain="hv",
                     spec=spec, taps=taps, gate_vias=gate_vias, stage_x=stage_x)


def register(spec: DriverSpec) -> str:
    """Make the driver buildable by name (build, sandwich, cellcheck, extract)."""
    validate(spec)
    from . import BUILDERS
    BUILDERS[spec.name] = lambda ly, s=spec: driver(ly, s)
    return spec.name


__all__ = ["InvSize", "ShifterSize", "DriverSpec", "DriverDef", "driver", "register", "validate", "inversions"]
