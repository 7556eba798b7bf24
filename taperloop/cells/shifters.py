"""Level shifters between the 1.2 V and 3.3 V domains.

``tl_ls_up_cc``: 1.2 V inverter makes !A; thick-oxide NMOS pull-downs (gates A, !A, 1.2 V
swing) fight long, narrow cross-coupled thick-oxide PMOS; a 3.3 V inverter buffers the output.
``tl_ls_dn``: a thick-oxide inverter run from the 1.2 V rail takes the 3.3 V input, a 1.2 V
inverter restores the edge.
"""
from __future__ import annotations

from ..pcells import Builder, Stage, draw_bands, draw_rails
from ..pcells.mos import stages_width
from ..pcells.route import m2_link, path
from ..tech import RULES as R, T
from .base import CellDef

HV_PAD_N = 4.72          # gate contacts of the hv NMOS in the hv gap
HV_PAD_P = 5.20          # gate contacts of the hv PMOS (M1.b above the NMOS ones)
LV_PAD = (T.lvn[1] + T.lvp[0]) / 2
CC_SIZES = dict(lv=(0.55, 0.80), wn=0.60, nfn=4, wp=0.30, lp=1.0, out=(0.60, 1.23))


def _col(st: Stage, kind: str, i: int) -> tuple:
    return st.anchors["cols"][(kind, i)]


def _width(x_end: float) -> float:
    import math
    return round(math.ceil((x_end + T.edge_keep) / T.site_w - 1e-9) * T.site_w, 3)


CM_SIZES = dict(lv=(0.55, 0.80), wn=0.60, nfn=2, wp=0.60, lp=0.45, out=(0.60, 1.23))


def level_up_cc(layout) -> CellDef:
    return _level_up(layout, "cc")


def level_up_cm(layout) -> CellDef:
    return _level_up(layout, "cm")


def _level_up(layout, kind: str, sizes: dict | None = None, name: str | None = None) -> CellDef:
    """Both 1.2 V -> 3.3 V shifters share a floor plan: NMOS pull-downs in the hv NMOS window,
    each with its PMOS right above it, drains on one vertical Metal1 line.  ``cc``: PMOS gates
    cross-coupled.  ``cm``: the left PMOS is diode-connected and mirrors into the right one
    (static current while A is low)."""
    s = sizes or (CC_SIZES if kind == "cc" else CM_SIZES)
    name = name or f"tl_ls_up_{kind}"
    inv = Stage("lv", *s["lv"], gate="A", out="Ab")
    n1 = Stage("hv", s["wn"], None, nf=s["nfn"], gate="Ab", out="n1", pad_y=HV_PAD_N, bar_at_pad=True)
    p1 = Stage("hv", None, s["wp"], l=s["lp"], gate="n2" if kind == "cc" else "n1", out="n1",
               pad_y=HV_PAD_P, mirror=True)
    n2 = Stage("hv", s["wn"], None, nf=s["nfn"], gate="A", out="n2", pad_y=HV_PAD_N, bar_at_pad=True)
    p2 = Stage("hv", None, s["wp"], l=s["lp"], gate="n1", out="n2", pad_y=HV_PAD_P, mirror=True)
    out = Stage("hv", *s["out"], gate="n2", out="Y", pad_y=HV_PAD_N)
    ab = R["Act_b"]
    x_inv = T.edge_keep
    x_n1 = x_inv + inv.active_w + ab
    # the PMOS drain (left column of a mirrored stage) sits right above the NMOS drain
    drain_n = SD_OFFSET = None
    n1.x0 = x_n1
    x_p1 = n1.col_x(1) - (R["Cnt_c"] + R["Cnt_a"] / 2)
    x_n2 = max(x_n1 + n1.active_w + ab, x_p1 + p1.active_w + ab - (n1.col_x(1) - x_n1) +
               (R["Cnt_c"] + R["Cnt_a"] / 2))
    n2.x0 = x_n2
    x_p2 = n2.col_x(1) - (R["Cnt_c"] + R["Cnt_a"] / 2)
    x_out = max(x_n2 + n2.active_w, x_p2 + p2.active_w) + ab
    width = _width(x_out + out.active_w)
    b = Builder(layout, name)
    draw_bands(b, width)
    draw_rails(b, width)
    a_inv = inv.draw(b, x_inv)
    a_n1, a_p1 = n1.draw(b, x_n1), p1.draw(b, x_p1)
    a_n2, a_p2 = n2.draw(b, x_n2), p2.draw(b, x_p2)
    a_out = out.draw(b, x_out)
    del drain_n, SD_OFFSET
    cw = 0.105
    # n1, n2: NMOS drain column up to the PMOS drain column above it
    for an, ap, st in ((a_n1, a_p1, n1), (a_n2, a_p2, n2)):
        x = st.col_x(1)
        b.box("Metal1", x - cw, an["drain_bar"][1] if an["drain_bar"] else _col(st, "n", 1)[3] - 0.1,
              x + cw, ap["cols"][("p", 1)][1] + 0.1)
    # P1 gate <- n2 (cc, Metal1 to the right) or its own drain n1 (cm, Metal1 to the left);
    # P2 gate <- n1 (Metal2 over n2)
    pad1 = a_p1["pad"]
    if kind == "cc":
        b.box("Metal1", pad1[0], pad1[1], n2.col_x(1) + cw, pad1[3])
    else:
        b.box("Metal1", n1.col_x(1) - cw, pad1[1], pad1[2], pad1[3])
    pad2 = a_p2["pad"]
    yv = (pad2[1] + pad2[3]) / 2
    x2 = (pad2[0] + pad2[2]) / 2
    m2_link(b, [(n1.col_x(1), yv), (n1.col_x(1), yv + 0.25), (x2, yv + 0.25), (x2, yv)])   # M2.b over the A via
    # out inverter gate <- n2 at the NMOS-pad height
    po = a_out["pad"]
    b.box("Metal1", n2.col_x(1) - cw, po[1], po[2], po[3])
    # N1 gate <- !A from the lv inverter's drain column (Metal1, up then right)
    o = a_inv["out"]
    pn1 = a_n1["pad"]
    b.box("Metal1", o[0], o[1], o[2], pn1[3])
    b.box("Metal1", o[0], pn1[1], pn1[2], pn1[3])
    # N2 gate <- A (Metal2 from the lv gate contact)
    pa = a_inv["pad"]
    pn2 = a_n2["pad"]
    xa, xb = (pa[0] + pa[2]) / 2, (pn2[0] + pn2[2]) / 2
    m2_link(b, [(xa, LV_PAD), (xa, 3.55), (xb, 3.55), (xb, HV_PAD_N)])
    b.pin("Metal1", "A", *pa)
    b.pin("Metal1", "Y", *a_out["out"])
    devs = inv.devices("0") + n1.devices("1") + p1.devices("2") + n2.devices("3") + p2.devices("4") + \
        out.devices("5")
    note = "cross-coupled 1.2 V -> 3.3 V" if kind == "cc" else "current-mirror 1.2 V -> 3.3 V"
    return CellDef(name, "ls", None, ("A",), ("Y",), {"Y": "A"}, devs, width, b.cell,
                   note=note, in_domain="lv", out_domain="hv")


DN_P_WINDOW = (T.nw_lv[0] + 0.62, T.nw_lv[1] - 0.62)     # NW.c1 inside the 1.2 V NWell
DN_P_PAD = 1.70                                          # below the PMOS, M1.b to its columns


def level_dn(layout) -> CellDef:
    """A thick-oxide PMOS in the 1.2 V NWell (own ThickGateOx box, body at VDD) and a
    thick-oxide NMOS make a 1.2 V inverter that takes a 3.3 V input; a 1.2 V inverter restores it."""
    wp = round(DN_P_WINDOW[1] - DN_P_WINDOW[0], 3)
    pm = Stage("hv", None, wp, nf=1, gate="A", out="n1", p_source="VDD", p_window=DN_P_WINDOW,
               pad_y=DN_P_PAD)
    nm = Stage("hv", 0.60, None, nf=1, gate="A", out="n1", pad_y=HV_PAD_N, mirror=True)
    lv = Stage("lv", 0.55, 0.80, gate="n1", out="Y")
    tgo_keep = R["TGO_e"] / 2                            # a box that stops inside the cell
    x_p = tgo_keep + R["TGO_c"]
    x_n = x_p + pm.active_w + R["Act_b"]
    x_lv = max(x_n + nm.active_w, x_p + pm.active_w + R["TGO_c"] + R["TGO_b"]) + R["Act_b"]
    width = _width(x_lv + lv.active_w)
    b = Builder(layout, "tl_ls_dn")
    draw_bands(b, width)
    draw_rails(b, width)
    a_p, a_n, a_lv = pm.draw(b, x_p), nm.draw(b, x_n), lv.draw(b, x_lv)
    # ThickGateOx over the PMOS, up into the band
    b.box("ThickGateOx", x_p - R["TGO_c"], DN_P_WINDOW[0] - R["TGO_c"], x_p + pm.active_w + R["TGO_c"], T.tgo[0] + 0.01)
    cw = 0.105
    y_j = 3.45                                           # n1 joins above the PMOS, below the NMOS
    dp, dn = pm.col_x(1), nm.col_x(1)
    b.box("Metal1", dp - cw, _col(pm, "p", 1)[3] - 0.1, dp + cw, y_j + cw)
    b.box("Metal1", dp - cw, y_j - cw, dn + cw, y_j + cw)
    b.box("Metal1", dn - cw, y_j - cw, dn + cw, _col(nm, "n", 1)[1] + 0.1)
    # n1 to the 1.2 V inverter's gate contact, on Metal2 under the NMOS's source column
    p = a_lv["pad"]
    xl = (p[0] + p[2]) / 2
    m2_link(b, [(dn, y_j), (dn, 1.0), (xl, 1.0), (xl, LV_PAD)])
    # A: the NMOS gate contact (pin) and the PMOS one below, joined on Metal2
    pp, pn = a_p["pad"], a_n["pad"]
    xp, xn = (pp[0] + pp[2]) / 2, (pn[0] + pn[2]) / 2
    m2_link(b, [(xp, DN_P_PAD), (xp, 4.0), (xn, 4.0), (xn, HV_PAD_N)])
    b.pin("Metal1", "A", *pn)
    b.pin("Metal1", "Y", *a_lv["out"])
    devs = pm.devices("0") + nm.devices("1") + lv.devices("2")
    for d in devs[:1]:
        d["b"] = "VDD"
    return CellDef("tl_ls_dn", "ls", None, ("A",), ("Y",), {"Y": "A"}, devs, width, b.cell,
                   note="3.3 V -> 1.2 V: thick-oxide inverter on VDD (PMOS body at VDD), then a 1.2 V inverter",
                   in_domain="hv", out_domain="lv")
