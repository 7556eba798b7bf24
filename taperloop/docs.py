"""docs/template.md, generated from tech.py (a test compares the committed file)."""
from __future__ import annotations

from .tech import RULES, T, check_template


def template_md() -> str:
    t = T
    rows = [
        ("row height", f"{t.height}", f"{t.tracks} Metal1 tracks x {t.track} um"),
        ("site", f"{t.site_w} x {t.height}", "LEF `SITE tl_site`, CLASS CORE, SYMMETRY X Y"),
        ("VSS rail", f"Metal1, {t.rail_w} wide, centred on y=0", "shared with the row below (mirrored at VSS)"),
        ("VDD rail (1.2 V)", f"Metal1, {t.rail_w} wide, centred on y={t.height}", "shared with the row above (mirrored at VDD)"),
        ("VDDH (3.3 V)", f"Metal2 track y={t.vddh_y0}..{t.vddh_y1}", "its own track inside the row, never a shared rail"),
        ("1.2 V NMOS window (Activ)", f"y={t.lvn[0]}..{t.lvn[1]}", "p-substrate next to VSS"),
        ("1.2 V NWell (VDD)", f"y={t.nw_lv[0]}..{t.nw_lv[1]}", "band across every cell"),
        ("1.2 V PMOS window (Activ)", f"y={t.lvp[0]}..{t.lvp[1]}", ""),
        ("pSD over 1.2 V PMOS", f"y={t.psd_lv[0]}..{t.psd_lv[1]}", "band; opened over tl_tap's N+ tie"),
        ("ThickGateOx", f"y={t.tgo[0]}..{t.tgo[1]}", "band; meets the mirrored row's at the VDD edge"),
        ("3.3 V NMOS window (Activ)", f"y={t.hvn[0]}..{t.hvn[1]}", "p-substrate between the NWells"),
        ("3.3 V NWell (VDDH)", f"y={t.nw_hv[0]}..{t.nw_hv[1]}", "band; meets the mirrored row's at the VDD edge"),
        ("3.3 V PMOS window (Activ)", f"y={t.hvp[0]}..{t.hvp[1]}", ""),
        ("pSD over 3.3 V PMOS", f"y={t.psd_hv[0]}..{t.psd_hv[1]}", "band; opened over tl_tap's N+ tie, closed along the VDD edge"),
        ("left/right edges", f"Activ >= {t.edge_keep} from the cell edge", "NWell, ThickGateOx, pSD bands run edge to edge"),
        ("tap spacing", f"<= {t.tap_pitch_max} um of cells between two tl_tap", "rows start and end with tl_tap"),
    ]
    out = ["# Row template (generated from `taperloop/tech.py` by `taperloop template`)", "",
           "All figures in um, measured from the cell's bottom edge (VSS). Every band runs across the",
           "full width of every cell, so any two cells abut, lv beside hv, and a row mirrored about",
           "either edge meets a copy of itself.", "",
           "| figure | value | note |", "|---|---|---|"]
    out += [f"| {a} | {b} | {c} |" for a, b, c in rows]
    out += ["", "## Rules that set the heights", "",
            "Values from the kit deck (`sg13g2_tech_default.json`; a test compares them):", "",
            "| relation | rule value |", "|---|---|"]
    rel = [("1.2 V NMOS to 1.2 V NWell (NW.d)", "NW_d"), ("NWell around 1.2 V PMOS (NW.c)", "NW_c"),
           ("1.2 V NWell to 3.3 V NWell, different nets (NW.b1)", "NW_b1"),
           ("hv N+ to any NWell inside ThickGateOx (NW.d1)", "NW_d1"),
           ("NWell around hv P+ inside ThickGateOx (NW.c1)", "NW_c1"),
           ("ThickGateOx over hv gate / to thin gate (TGO.c / TGO.d)", "TGO_c"),
           ("pSD around thin PMOS gates (pSD.i)", "pSD_i"), ("pSD around thick PMOS gates (pSD.i1)", "pSD_i1"),
           ("pSD to thick NMOS gates (pSD.j1)", "pSD_j1"),
           ("substrate tie in ThickGateOx to NWell (NW.f1)", "NW_f1" if "NW_f1" in RULES else "NW_d1"),
           ("distance to a tie (LU.a / LU.b)", "LU_a")]
    out += [f"| {a} | {RULES.get(k, '-')} |" for a, k in rel]
    bad = check_template()
    out += ["", f"`check_template()` finds {'no' if not bad else len(bad)} violated relation"
            f"{'' if len(bad) == 1 else 's'}.", "",
            "## Choices", "",
            "- No `DigiBnd` marker is used: the cells meet the full thick-oxide rules (NW.c1 0.62, not the",
            "  relaxed NW.c1.dig), so nothing depends on a marker layer.",
            "- Taps only in `tl_tap`: substrate ties next to VSS and between the NWells, the 1.2 V NWell",
            "  tied to VDD, the 3.3 V NWell tied to VDDH through Via1. LU.a / LU.b (20 um to a tie) hold",
            f"  with at most {t.tap_pitch_max} um of cells between taps: every device is then within",
            f"  {t.tap_pitch_max / 2:.1f} um horizontally and 7.6 um vertically of a tie. Shown on every CI",
            "  run, on one kit DRC sheet (tests/test_tap_spacing.py: tl_tap | run | tl_tap, a tl_hv_inv_16",
            "  in the middle of each run): the stated spacing's run of 36.48 um (76 sites) and one of",
            "  37.92 um (79 sites) give 0 markers, 38.40 um (80 sites) fires LU.a alone, the farthest P+",
            "  in the 3.3 V NWell 20.01 um from a tie; our own check fails a 36.96 um run (77 sites) by",
            "  name. A row with a 70 um run fires LU.a / LU.b too (tests/test_abut.py).",
            "- The 3.3 V PMOS window ends 0.62 um below the VDD edge (NW.c1), so a row may end at VDD",
            "  without a mirrored neighbour.",
            "- The pSD bands run edge to edge in every cell, `tl_tap` included (opened over its N+ ties,",
            "  the 3.3 V band closed by a strip along the VDD edge), so two rows never meet with pSD",
            "  touching only at a corner (pSD.a), wherever their taps fall. The tap's substrate-tie pSD",
            "  next to VSS stops 0.16 um short of the edge: 0.32 um (pSD.b) to a mirrored row's.",
            "- Every cell keeps its diffusion 0.18 um from its side edges (more than Act.b / 2).",
            "- Level shifters may draw their own ThickGateOx box (a thick-oxide PMOS in the 1.2 V NWell",
            "  of `tl_ls_dn`); such a box stops at least TGO.e / 2 = 0.43 um inside the cell's side edges",
            "  and merges with the ThickGateOx band.",
            ""]
    return "\n".join(out)
