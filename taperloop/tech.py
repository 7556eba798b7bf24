"""SG13G2 layers, the rule values our cells rely on, and the row template.

Layer numbers are the kit's (``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map``).
Rule values are the kit deck's defaults
(``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json``); ``kit_rules()``
reads that file so a test can check every value written here against it.
All figures in micrometres unless the name ends in ``_dbu`` (1 dbu = 1 nm).
"""
from __future__ import annotations

import json
import os
from dataclasses import dataclass
from pathlib import Path

DBU = 0.001  # um per database unit


def um(x: float) -> int:
    """Micrometres to database units, snapped to the 5 nm grid the kit requires."""
    v = int(round(x / DBU))
    return int(round(v / 5.0)) * 5


# --- layers: (GDS layer, datatype) by the kit's names -------------------------------
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# --- rule values used by the PCells (name -> um), as in the kit deck's json ---------
RULES = {
    "Act_a": 0.15, "Act_b": 0.21, "Act_c": 0.23,
    "Gat_a": 0.13, "Gat_a3": 0.45, "Gat_a4": 0.40, "Gat_b": 0.18, "Gat_b1": 0.25,
    "Gat_c": 0.18, "Gat_d": 0.07,
    "Cnt_a": 0.16, "Cnt_b": 0.18, "Cnt_c": 0.07, "Cnt_d": 0.07, "Cnt_e": 0.14, "Cnt_f": 0.11,
    "Cnt_g1": 0.09, "Cnt_g2": 0.09,
    "M1_a": 0.16, "M1_b": 0.18, "M1_c1": 0.05,
    "V1_a": 0.19, "V1_b": 0.22, "V1_c1": 0.05,
    "NW_b1": 1.8, "NW_c": 0.31, "NW_c1": 0.62, "NW_d": 0.31, "NW_d1": 0.62,
    "NW_e": 0.24, "NW_e1": 0.62, "NW_f1": 0.62,
    "TGO_a": 0.27, "TGO_b": 0.27, "TGO_c": 0.34, "TGO_d": 0.34, "TGO_e": 0.86, "TGO_f": 0.86,
    "pSD_a": 0.31, "pSD_b": 0.31, "pSD_c": 0.18, "pSD_d": 0.18, "pSD_i": 0.30, "pSD_i1": 0.4, "pSD_j1": 0.4,
    "LU_a": 20.0, "LU_b": 20.0,
}


# --- the kit: its name in one place ------------------------------------------------
KIT = "ihp-sg13g2"          # the only kit taperloop draws for: $PDK_ROOT/<KIT>


class KitError(RuntimeError):
    """The kit cannot be found (or is not one taperloop supports); the message is one line."""


def kpex_pdk(kit: str = KIT) -> str:
    """klayout-pex's ``--pdk`` id of the kit (its underscore spelling)."""
    return kit.replace("-", "_")


def magicrc(kit: str = KIT) -> str:
    """The kit's Magic start-up file, under ``libs.tech/magic/``."""
    return f"{kit}.magicrc"


def orfs_platform(kit: str = KIT) -> str:
    """OpenROAD-flow-scripts' platform name of the kit (``$FLOW_HOME/platforms/<it>``)."""
    return kit


def kit_root(kit: str = KIT) -> Path:
    """``$PDK_ROOT/<kit>``; KitError (one line naming the kit and PDK_ROOT) if it is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set: it must point at the directory holding kit {kit!r}")
    p = Path(root) / kit
    if not kit or "/" in kit or kit in (".", "..") or not p.is_dir():
        raise KitError(f"kit {kit!r} not found under PDK_ROOT={root}")
    return p


def check_kit(kit: str) -> Path:
    """A kit the CLI may run with: found under $PDK_ROOT and the one taperloop supports."""
    p = kit_root(kit)
    if kit != KIT:
        raise KitError(f"kit {kit!r} (found under PDK_ROOT={os.environ['PDK_ROOT']}) is not supported: "
                       f"taperloop's cells, rules and models are for {KIT} only")
    return p


def kit_rules() -> dict:
    """The kit deck's default rule values (name -> um)."""
    f = kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    return json.loads(f.read_text())["drc_rules"]


# --- devices -----------------------------------------------------------------------
@dataclass(frozen=True)
class Domain:
    name: str          # "lv" or "hv"
    vdd: float         # supply voltage
    supply: str        # supply pin name
    lmin: float        # minimum drawn gate length
    sd: float          # source/drain length at a contacted diffusion (Cnt_c/Cnt_f + Cnt_a)


LV = Domain("lv", 1.2, "VDD", 0.13, 0.34)
HV = Domain("hv", 3.3, "VDDH", 0.45, 0.34)
DOMAINS = {"lv": LV, "hv": HV}


def device_name(domain: str, kind: str) -> str:
    return f"sg13_{domain}_{kind}mos"


# --- the row template ----------------------------------------------------------------
@dataclass(frozen=True)
class Template:
    """Vertical figures of a 7.56 um row, measured from the cell's bottom edge (VSS).

    Bands run across every cell at these heights, so any cell abuts any other, and a row
    mirrored about its top edge (VDD) or bottom edge (VSS) meets a copy of itself.
    """
    site_w: float = 0.48
    track: float = 0.42
    tracks: int = 18
    height: float = 7.56
    rail_w: float = 0.44            # Metal1 VSS rail centred on y=0, VDD rail on y=height
    vddh_y0: float = 6.50           # Metal2 VDDH track (its own track, inside the row)
    vddh_y1: float = 6.94
    # device windows (Activ y-extent), each band's transistors sit inside its window
    lvn: tuple = (0.30, 1.10)       # 1.2 V NMOS, p-substrate next to VSS
    lvp: tuple = (1.72, 2.94)       # 1.2 V PMOS in the 1.2 V NWell
    hvn: tuple = (3.87, 4.47)       # 3.3 V NMOS, p-substrate between the two NWells (NW.d1 both)
    hvp: tuple = (5.71, 6.94)       # 3.3 V PMOS in the 3.3 V NWell (NW.c1 below a row end)
    # wells and implants as bands across the whole cell width
    nw_lv: tuple = (1.41, 3.25)     # 1.2 V NWell (VDD)
    nw_hv: tuple = (5.09, 7.56)     # 3.3 V NWell (VDDH); meets the mirrored row's at the top edge
    tgo: tuple = (3.28, 7.56)       # ThickGateOx over the whole 3.3 V part of the row
    psd_lv: tuple = (1.42, 3.24)    # pSD over the 1.2 V PMOS window (pSD.i 0.30 around thin gates)
    psd_hv: tuple = (5.31, 7.56)    # pSD over the 3.3 V PMOS window (pSD.i1 0.40 around thick gates)
    edge_keep: float = 0.18         # Activ keep-out from the left/right cell edge (pSD.c: the tap
                                    # cell has no pSD band; >= Act_b/2 between any two cells)
    tap_pitch_max: float = 36.5     # most cells between two tl_tap, um (LU.a fired at 38.4, see docs)

    @property
    def gap_lv(self) -> tuple:
        """y-window between 1.2 V NMOS and PMOS: gate contacts and the output strap."""
        return (self.lvn[1], self.lvp[0])

    @property
    def gap_hv(self) -> tuple:
        return (self.hvn[1], self.hvp[0])

    def window(self, domain: str, kind: str) -> tuple:
        return getattr(self, f"{domain}{kind}")


T = Template()


def check_template(t: Template = T, r: dict = RULES) -> list[str]:
    """Spacing relations the band heights must satisfy; returns violated relations."""
    bad = []

    def need(name, value, minimum):
        if value + 1e-9 < minimum:
            bad.append(f"{name}: {value:.3f} < {minimum:.3f}")

    need("rows: height = tracks x track", t.tracks * t.track, t.height)
    need("NW.d lv NMOS to 1.2V NWell", t.nw_lv[0] - t.lvn[1], r["NW_d"])
    need("NW.c 1.2V NWell around lv PMOS (bottom)", t.lvp[0] - t.nw_lv[0], r["NW_c"])
    need("NW.c 1.2V NWell around lv PMOS (top)", t.nw_lv[1] - t.lvp[1], r["NW_c"])
    need("NW.b1 1.2V to 3.3V NWell", t.nw_hv[0] - t.nw_lv[1], r["NW_b1"])
    need("NW.d1 hv NMOS to 3.3V NWell", t.nw_hv[0] - t.hvn[1], r["NW_d1"])
    need("NW.d1 hv NMOS to 1.2V NWell", t.hvn[0] - t.nw_lv[1], r["NW_d1"])
    need("pSD.j1 1.2V pSD band to hv NMOS gate", t.hvn[0] - t.psd_lv[1], r["pSD_j1"])
    need("NW.c1 3.3V NWell around hv PMOS", t.hvp[0] - t.nw_hv[0], r["NW_c1"])
    need("TGO.b/d TGO to lv PMOS", t.tgo[0] - t.lvp[1], max(r["TGO_b"], r["TGO_d"]))
    need("TGO.a/c TGO over hv NMOS", t.hvn[0] - t.tgo[0], max(r["TGO_a"], r["TGO_c"]))
    need("TGO.c TGO over hv PMOS gate", t.tgo[1] - t.hvp[1], r["TGO_c"])
    need("NW.c1 3.3V NWell around hv PMOS at a row end", t.nw_hv[1] - t.hvp[1], r["NW_c1"])
    need("pSD.i around lv PMOS gates", t.lvp[0] - t.psd_lv[0], r["pSD_i"])
    need("pSD.d pSD to lv NMOS", t.psd_lv[0] - t.lvn[1], r["pSD_d"])
    need("pSD.i1 around hv PMOS", t.hvp[0] - t.psd_hv[0], r["pSD_i1"])
    need("pSD.j1 to hv NMOS gate", t.psd_hv[0] - t.hvn[1], r["pSD_j1"])
    need("Gat.c+Gat.b/2 poly end to row edge", t.lvn[0] - r["Gat_c"], r["Gat_b"] / 2)
    need("Gat.c+Gat.b/2 poly end to top edge", t.height - t.hvp[1] - r["Gat_c"], r["Gat_b"] / 2)
    return bad
