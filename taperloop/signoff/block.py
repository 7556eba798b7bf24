"""A real OpenROAD block that places and routes every cell of the row library.

``run_block()`` does all of it:

1. ``prepare()``: registers the generated driver ``tl_drv_block`` (``DRIVER``) and writes the
   views the flow needs into ``build/block/views/``: one GDS holding every library cell and the
   driver (``tl_cells.gds``), the driver's LEF, CDL and Liberty at the three corners the
   committed ``lib/`` has for the platform's TYP / SLOW / FAST lists.
2. ``run_flow()``: ORFS (``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=tests/cases/block/config.mk
   WORK_HOME=build/block/orfs``, NUM_CORES = nproc) from the hand-written netlist
   ``tests/cases/block/tl_block.v`` to the merged ``6_final.gds``.
3. ``write_cdl()``: OpenROAD ``write_cdl -include_fillers`` of the routed block against the kit's,
   our and the driver's CDL.
4. Kit DRC (``run_drc.py --no_density``, both decks; markers from the merged lyrdb) and kit LVS
   (``run_lvs.py --run_mode=deep``, verdict from the lvsdb by ``signoff.lvs.read_lvsdb``).
5. ``sta_timing()``: OpenSTA on the routed netlist with our Liberty (tt 27 C) and the SPEF of the
   flow's final extraction: WNS / TNS / the worst path.

Everything generated lives under ``build/block/``.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import time
import types
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import guards
from ..build import BUILD, ROOT, gds_options
from ..cells import CELL_NAMES, build, build_all, new_layout
from ..cells.driver import DriverSpec, InvSize, ShifterSize, register
from ..tech import T, orfs_platform
from .drc import DrcResult, drc_args, result
from .kit import own_run_dir, run
from .lvs import LvsResult, run_lvs
from ..cores import nproc

CASE = ROOT / "tests" / "cases" / "block"
BLOCK = BUILD / "block"
TOP = "tl_block"
PLATFORM = orfs_platform()

# --- the generated driver: 2 lv stages, shifter, 3 hv stages; 17.28 um (fits between taps) ---
_LV = lambda wn, wp, nf, l: InvSize("lv", wn, wp, nf, l)      # noqa: E731
_HV = lambda wn, wp, nf, l: InvSize("hv", wn, wp, nf, l)      # noqa: E731
DRIVER = DriverSpec("tl_drv_block", (_LV(0.40, 0.60, 1, 0.13), _LV(0.80, 1.20, 1, 0.13)),
                    ShifterSize(_LV(0.55, 0.80, 1, 0.13), 0.60, 4, 0.30, 0.45),
                    (_HV(0.30, 0.60, 1, 0.45), _HV(0.60, 1.23, 2, 0.45), _HV(0.60, 1.23, 6, 0.45)))
DRIVER_CL = 0.1e-12          # the driver's Liberty grid is centred here (drvcell.lib_grid)
# the platform's lists: TYP / SLOW / FAST -> the corners of lib/ that fill them
CORNERS = {"tt_27C": ("tt", 27), "ss_125C": ("ss", 125), "tt_m40C": ("tt", -40)}

# masters the flow adds itself, and those that may legitimately be absent after filling
FLOW_CELLS = {"tl_tap", "tl_fill_1", "tl_fill_2", "tl_fill_4", "tl_lv_decap_4", "tl_hv_decap_4"}


def flow_home() -> Path:
    p = os.environ.get("FLOW_HOME")
    if not p or not Path(p, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME must point at OpenROAD-flow-scripts' flow directory")
    return Path(p)


def platform_dir() -> Path:
    return flow_home() / "platforms" / PLATFORM


# --- 1. views ---------------------------------------------------------------------------
def prepare(out: Path = BLOCK / "views", lib: bool = True) -> dict:
    """Register the driver; write the GDS of every cell, the driver's LEF, CDL and Liberty."""
    from .. import drvcell
    register(DRIVER)
    out.mkdir(parents=True, exist_ok=True)
    ly = new_layout()
    defs = build_all(ly)
    defs[DRIVER.name] = build(DRIVER.name, ly)
    gds = out / "tl_cells.gds"
    ly.write(str(gds), gds_options())            # every cell a top cell; def2stream takes them by name
    files = dict(gds=gds, lef=drvcell.write_lef(DRIVER.name, out / f"{DRIVER.name}.lef"),
                 cdl=drvcell.write_cdl(DRIVER.name, out / f"{DRIVER.name}.cdl"))
    if lib:
        # drvcell.write_lib takes a sized Design only for its load grid (lib_grid: d.spec.cl)
        design = types.SimpleNamespace(spec=types.SimpleNamespace(cl=DRIVER_CL))

        def one(item):
            tag, (corner, temp) = item
            return tag, drvcell.write_lib(DRIVER.name, design, out / f"{DRIVER.name}_{tag}.lib", corner, temp)

        with ThreadPoolExecutor(max_workers=len(CORNERS)) as ex:
            for tag, p in ex.map(one, CORNERS.items()):
                files[f"lib_{tag}"] = p
    return files


# --- 2. the flow ---------------------------------------------------------------------------
@dataclass
class FlowRun:
    ok: bool
    seconds: float
    results: Path
    logs: Path
    reports: Path
    log: Path
    returncode: int = 0


def flow_dirs(work: Path) -> tuple[Path, Path, Path]:
    sub = Path(PLATFORM) / TOP / "base"
    return work / "results" / sub, work / "logs" / sub, work / "reports" / sub


def run_flow(views: Path = BLOCK / "views", work: Path = BLOCK / "orfs", cores: int | None = None,
             guard: float = guards.FLOW) -> FlowRun:
    """ORFS from the netlist to 6_final.gds in a fresh WORK_HOME of its own (held for the run;
    the flow's Python scripts with PYTHONHASHSEED fixed, detailed routing with the config's
    OR_SEED).  ``guard`` is a last-resort guard, not a limit (taperloop.guards)."""
    fh = flow_home()
    with own_run_dir(work) as work:
        cmd = ["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={CASE / 'config.mk'}",
               f"WORK_HOME={work}", f"TL_BUILD={views}", f"NUM_CORES={cores or nproc()}",
               f"TL_TAP_DISTANCE={T.tap_pitch_max / 2}"]   # tapcell: taps 2 x distance apart in a row
        log = work / "flow.log"
        t0 = time.time()
        with open(log, "w") as fh_log:
            p = guards.run(cmd, guard=guard, run_dir=work, log=log, what="OpenROAD-flow-scripts", cwd=fh,
                           stdout=fh_log, stderr=subprocess.STDOUT)
        secs = time.time() - t0
        res, logs, reps = flow_dirs(work)
        ok = p.returncode == 0 and (res / "6_final.gds").is_file() and (res / "6_final.odb").is_file()
        return FlowRun(ok, secs, res, logs, reps, log, p.returncode)


def openroad(script: str, cwd: Path, log: Path, guard: float = guards.OPENROAD) -> int:
    (cwd / "_script.tcl").write_text(script)
    with open(log, "w") as fh:
        p = guards.run(["openroad", "-no_init", "-no_splash", "-exit", "_script.tcl"], guard=guard, run_dir=cwd,
                       log=log, what="openroad", cwd=cwd, stdout=fh, stderr=subprocess.STDOUT)
    return p.returncode


# --- 3. what was placed ---------------------------------------------------------------------
class BlockReportError(ValueError):
    """A file the block is judged from (the routed DEF, OpenSTA's log, the flow's finish report)
    missing, empty, cut short or without a section: the message names the file and what."""


def read_report(path: Path, what: str) -> str:
    """The text of ``path`` (``what``: its kind, for the message); BlockReportError when it is
    missing or empty."""
    path = Path(path)
    if not path.is_file():
        raise BlockReportError(f"{path}: no {what}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BlockReportError(f"{path}: the {what} is empty")
    return text


def def_units(text: str, path: Path) -> int:
    """The DEF's database units per micron (its UNITS DISTANCE MICRONS statement)."""
    m = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    if not m:
        raise BlockReportError(f"{path}: DEF without UNITS DISTANCE MICRONS")
    return int(m.group(1))


def read_def_components(def_path: Path) -> list[tuple[str, str, float, float, str]]:
    """(instance, master, x um, y um, orientation) of every component of the DEF; BlockReportError
    when the DEF is missing or empty, lacks its units or its COMPONENTS section, holds another
    number of components than that section declares (cut short), or a component without a
    location (PLACED, FIXED or COVER)."""
    text = read_report(def_path, "DEF")
    dbu = def_units(text, def_path)
    sec = re.search(r"^\s*COMPONENTS (\d+) ;(.*?)^\s*END COMPONENTS", text, re.S | re.M)
    if not sec:
        raise BlockReportError(f"{def_path}: DEF without a COMPONENTS ... END COMPONENTS section")
    entries = re.findall(r"-\s+(\S+)\s+(\S+)(.*?);", sec.group(2), re.S)
    if len(entries) != int(sec.group(1)):
        raise BlockReportError(f"{def_path}: COMPONENTS declares {sec.group(1)} components, the section holds "
                               f"{len(entries)}")
    out = []
    for inst, master, rest in entries:
        p = re.search(r"\+\s+(?:PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", rest)
        if not p:
            raise BlockReportError(f"{def_path}: component {inst} ({master}) has no location (PLACED, FIXED or COVER)")
        out.append((inst, master, int(p.group(1)) / dbu, int(p.group(2)) / dbu, p.group(3)))
    return out


def tap_spans(comps, widths: dict) -> list[tuple[float, float, float, list[str]]]:
    """Per row: (row y, start x, end x, its instances) of every run of cells between consecutive
    tl_tap (and from a row end), um; BlockReportError for no component or a master of unknown width."""
    if not comps:
        raise BlockReportError("no placed component: no row to measure tap runs in")
    unknown = sorted({m for _, m, *_ in comps if m not in widths})
    if unknown:
        raise BlockReportError(f"no width for master(s) {', '.join(unknown)} (not a cell of ours)")
    rows: dict = {}
    for inst, master, x, y, _o in comps:
        rows.setdefault(round(y, 3), []).append((x, x + widths[master], master, inst))
    spans = []
    for y, cells in rows.items():
        cells.sort()
        taps = [c for c in cells if c[2] == "tl_tap"]
        lo, hi = cells[0][0], cells[-1][1]
        edges = [lo] + [e for t in taps for e in (t[0], t[1])] + [hi]
        for x0, x1 in zip(edges[::2], edges[1::2]):
            spans.append((y, x0, x1, [c[3] for c in cells if c[2] != "tl_tap" and x0 <= c[0] and c[1] <= x1]))
    return spans


def tap_runs(comps, widths: dict) -> list[float]:
    """Per row: lengths of the runs of cells between consecutive tl_tap (and from a row end)."""
    return [round(x1 - x0, 3) for _, x0, x1, _i in tap_spans(comps, widths)]


def longest_tap_run(comps, widths: dict) -> float:
    """The greatest of ``tap_runs``: the longest run of cells without a tl_tap in any row (what
    the tap pitch limits; BlockResult.max_tap_run)."""
    return max(tap_runs(comps, widths))


def runs_past_pitch(comps, widths: dict, limit: float = T.tap_pitch_max) -> list[str]:
    """Every run of cells between taps longer than the row template's tap spacing ``limit``
    (docs/template.md), named by its row, ends and first and last instance; [] = the spacing holds."""
    return [f"row y={y:g} um, x {x0:g}..{x1:g} um ({' .. '.join(insts[:1] + insts[-1:]) or 'no cell'}): "
            f"{x1 - x0:.3f} um between taps, more than {limit:g} um"
            for y, x0, x1, insts in tap_spans(comps, widths) if round(x1 - x0, 3) > limit]


# --- 4. sign-off ----------------------------------------------------------------------------
def cdl_masters(views: Path) -> list[Path]:
    return [platform_dir() / "cdl/sg13g2_stdcell.cdl", ROOT / "lib/tl.cdl", views / f"{DRIVER.name}.cdl"]


def subckts(text: str) -> dict[str, str]:
    """name -> ``.SUBCKT ... .ENDS`` text of every subcircuit in a CDL file."""
    out = {}
    for m in re.finditer(r"^\.SUBCKT\s+(\S+).*?^\.ENDS[^\n]*\n?", text, re.S | re.M | re.I):
        out[m.group(1)] = m.group(0)
    return out


def write_cdl(results: Path, views: Path, out: Path) -> Path:
    """The schematic LVS compares against: the routed block's netlist written by OpenROAD
    (``write_cdl -include_fillers -masters``, kept as ``<out>.top.cdl``) with every instance
    expanded into its master's transistors (from the masters' CDL).

    Why flat: our cells have no ties of their own (taps live only in tl_tap), so inside a cell
    the substrate and wells are nets of their own, joined to VSS / VDD / VDDH only through the
    neighbouring taps at the top.  Compared cell by cell (a hierarchical schematic), no cell
    can pair with its schematic (where bulks are the supplies): every circuit is NoMatch.  With
    a flat schematic the deck's own ``align`` flattens the layout's cells and compares the block
    as a whole, on the layout exactly as drawn.  (Our cell benches are checked flat too.)"""
    masters = cdl_masters(views)
    out.parent.mkdir(parents=True, exist_ok=True)
    top = out.with_suffix(".top.cdl")
    script = (f"read_db {results / '6_final.odb'}\n"
              f"write_cdl -include_fillers -masters {{{' '.join(str(m) for m in masters)}}} {top}\n")
    code = openroad(script, out.parent, out.parent / "write_cdl.log")
    if code or not top.is_file():
        raise RuntimeError(f"write_cdl failed (exit {code}); see {out.parent / 'write_cdl.log'}")
    lib = {}
    for m in masters:
        lib.update(subckts(m.read_text()))
    out.write_text(flatten_cdl(top.read_text(), lib))
    return out


def flatten_cdl(top_text: str, lib: dict[str, str]) -> str:
    """Expand every X instance of the top subcircuit into the MOS devices of its master:
    device ``M<inst>/<dev>``, internal net ``<inst>/<net>``."""
    cards = _cards(top_text)
    head = next((c for c in cards if c.upper().startswith(".SUBCKT")), None)
    if head is None:
        raise BlockReportError("the routed block's CDL (write_cdl) holds no .SUBCKT")
    out = ["* flat transistor netlist of the routed block (taperloop.signoff.block.write_cdl)", head]
    missing = set()
    for c in cards:
        if not c.startswith("X"):
            continue
        tok = c.split()
        inst, nets, master = tok[0][1:], tok[1:-1], tok[-1]
        if master not in lib:
            missing.add(master)
            continue
        mc = _cards(lib[master])
        pins = mc[0].split()[2:]
        if len(pins) != len(nets):
            raise ValueError(f"{inst}: {len(nets)} nets for {master}'s {len(pins)} pins")
        conn = dict(zip(pins, nets))
        for d in mc[1:]:
            if not d or d.startswith("*") or d.upper().startswith(".ENDS"):
                continue
            if not d.upper().startswith("M"):
                raise ValueError(f"{master}: only MOS devices expected, got {d!r}")
            dt = d.split()
            terms = [conn.get(n, f"{inst}/{n}") for n in dt[1:5]]
            out.append(" ".join([f"M{inst}/{dt[0][1:]}"] + terms + dt[5:]))
    if missing:
        raise RuntimeError(f"no subcircuit for master(s) {sorted(missing)}")
    out.append(".ENDS")
    return "\n".join(out) + "\n"


def _cards(text: str) -> list[str]:
    """CDL lines with their '+' continuations joined."""
    cards: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    return cards


def run_drc_block(gds: Path, top: str, run_dir: Path, flat: bool = False) -> DrcResult:
    """Kit DRC as signoff.drc.run_drc runs it (both decks, --no_density); ``flat`` adds
    --run_mode=flat (the maximal deck crashed on hierarchy before, see the README)."""
    with own_run_dir(run_dir) as run_dir:
        code, secs = run(drc_args(gds, top, run_dir, *(["--run_mode=flat"] if flat else [])), run_dir / "drc.log",
                         guard=guards.KIT_BLOCK)
        return result(top, run_dir, code, secs)


def drc_block(gds: Path, run_dir: Path) -> tuple[DrcResult, str]:
    """Deep first; if the run did not produce the merged report of both decks, flat."""
    r = run_drc_block(gds, TOP, run_dir / "deep")
    if r.full:
        return r, "deep"
    return run_drc_block(gds, TOP, run_dir / "flat", flat=True), "flat"


# --- 5. timing -------------------------------------------------------------------------------
@dataclass
class Timing:
    wns: float = math.nan          # ns, worst slack of setup checks (max paths)
    tns: float = math.nan
    worst_path: str = ""
    spef: bool = False
    report: str = ""
    flow_worst_slack: float = math.nan     # the flow's own finish report (report_worst_slack max)
    flow_tns: float = math.nan             # its report_tns (clipped at 0, as OpenROAD prints it)


def _num_after(label: str, text: str) -> float:
    m = re.search(rf"^{label}\s+(-?[\d.eE+-]+|INF|-INF)", text, re.M)
    if not m:
        return math.nan
    v = m.group(1)
    try:
        return math.inf if v == "INF" else -math.inf if v == "-INF" else float(v)
    except ValueError:
        return math.nan


def need_num(label: str, text: str, path: Path) -> float:
    """The number on the line of ``text`` (the file ``path``) that starts with ``label``;
    BlockReportError naming the line when it is missing or not a number."""
    v = _num_after(label, text)
    if math.isnan(v):
        raise BlockReportError(f"{path}: no '{label} <number>' line")
    return v


def read_timing(text: str, log: Path, finish_rpt: Path) -> Timing:
    """OpenSTA's log ``text`` (the file ``log``) and the flow's finish report: WNS, TNS and the
    worst path, and the flow's own worst slack and TNS; BlockReportError naming what is missing."""
    t = Timing(report=text)
    t.wns, t.tns = need_num("TL_WNS", text, log), need_num("TL_TNS", text, log)
    m = re.search(r"Startpoint: (\S+).*?Endpoint: (\S+)", text, re.S)
    if not m:
        raise BlockReportError(f"{log}: no worst path (Startpoint ... Endpoint)")
    t.worst_path = f"{m.group(1)} -> {m.group(2)}"
    r = read_report(finish_rpt, "finish report of the flow")
    t.flow_worst_slack = need_num("worst slack max", r, finish_rpt)
    t.flow_tns = need_num("tns max", r, finish_rpt)
    return t


def sta_timing(results: Path, views: Path, out_dir: Path) -> Timing:
    """OpenSTA on 6_final.v with our tt 27 C Liberty (+ the driver's) and the final SPEF."""
    out_dir.mkdir(parents=True, exist_ok=True)
    libs = [ROOT / "lib/tl_tt_27C.lib", views / f"{DRIVER.name}_tt_27C.lib"]
    spef = results / "6_final.spef"
    lines = [f"read_liberty {p}" for p in libs] + [
        f"read_verilog {results / '6_final.v'}", f"link_design {TOP}",
        f"read_sdc {results / '6_final.sdc'}"]
    if spef.is_file():
        lines.append(f"read_spef {spef}")
    lines += ["report_checks -path_delay max -format full_clock_expanded -digits 3",
              'puts "TL_WNS [sta::format_time [sta::worst_slack_cmd max] 4]"',
              'puts "TL_TNS [sta::format_time [sta::total_negative_slack_cmd max] 4]"',
              "report_wns", "report_tns"]
    (out_dir / "sta.tcl").write_text("\n".join(lines) + "\n")
    p = guards.run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], guard=guards.OPENROAD, run_dir=out_dir,
                   log=out_dir / "sta.log", what="sta", cwd=out_dir, capture_output=True, text=True)
    text = p.stdout + p.stderr
    (out_dir / "sta.log").write_text(text)
    rpt = results.parent.parent.parent.parent / "reports" / PLATFORM / TOP / "base" / "6_finish.rpt"
    t = read_timing(text, out_dir / "sta.log", rpt)
    t.spef = spef.is_file()
    return t


# --- all of it ---------------------------------------------------------------------------------
@dataclass
class BlockResult:
    flow: FlowRun
    gds: Path
    cdl: Path | None = None
    drc: DrcResult | None = None
    drc_mode: str = ""
    lvs: LvsResult | None = None
    timing: Timing | None = None
    masters: dict = field(default_factory=dict)        # master -> instance count (final DEF)
    instances: int = 0
    die: tuple = ()                                    # (w, h) um
    core: tuple = ()
    max_tap_run: float = math.nan                      # um: the longest run of cells between taps (reported)
    runs_past_pitch: list = field(default_factory=list)  # the runs longer than the template's tap spacing (judged)
    times: dict = field(default_factory=dict)          # step -> seconds

    @property
    def missing(self) -> list[str]:
        """Library masters (and the driver) absent from the routed block."""
        want = [n for n in CELL_NAMES] + [DRIVER.name]
        return [n for n in want if not self.masters.get(n)]


def _die(def_path: Path) -> tuple:
    text = read_report(def_path, "DEF")
    dbu = def_units(text, def_path)
    m = re.search(r"DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text)
    if not m:
        raise BlockReportError(f"{def_path}: DEF without a DIEAREA rectangle")
    x0, y0, x1, y1 = (int(v) / dbu for v in m.groups())
    return (x1 - x0, y1 - y0)


def run_block(out: Path = BLOCK, cores: int | None = None, signoff: bool = True) -> BlockResult:
    """Prepare, run ORFS, then kit DRC + LVS and OpenSTA on the result (see the module doc).
    ``out`` is held for the whole run (guards.own_folder): one block run per folder at a time."""
    with guards.own_folder(Path(out)):
        return _run_block(Path(out), cores, signoff)


def _run_block(out: Path, cores: int | None, signoff: bool) -> BlockResult:
    times = {}
    t = time.time()
    views = out / "views"
    prepare(views)
    times["views"] = time.time() - t
    flow = run_flow(views, out / "orfs", cores)
    times["flow"] = flow.seconds
    gds = flow.results / "6_final.gds"
    res = BlockResult(flow, gds, times=times)
    if not flow.ok:
        return res
    comps = read_def_components(flow.results / "6_final.def")
    for _, m, *_ in comps:
        res.masters[m] = res.masters.get(m, 0) + 1
    res.instances = len(comps)
    res.die = _die(flow.results / "6_final.def")
    widths = {n: c.width for n, c in build_all().items()}
    widths[DRIVER.name] = build(DRIVER.name).width
    res.max_tap_run = longest_tap_run(comps, widths)
    res.runs_past_pitch = runs_past_pitch(comps, widths)
    t = time.time()
    res.timing = sta_timing(flow.results, views, out / "sta")
    times["sta"] = time.time() - t
    if not signoff:
        return res
    t = time.time()
    res.cdl = write_cdl(flow.results, views, out / "lvs_in" / f"{TOP}.cdl")
    times["write_cdl"] = time.time() - t

    def do_drc():
        return drc_block(gds, out / "drc")

    def do_lvs():
        t0 = time.time()
        r = run_lvs(gds, res.cdl, TOP, out / "lvs")
        return r, time.time() - t0

    t = time.time()
    with ThreadPoolExecutor(max_workers=2) as ex:
        fd, fl = ex.submit(do_drc), ex.submit(do_lvs)
        (res.drc, res.drc_mode), (res.lvs, times["lvs"]) = fd.result(), fl.result()
    times["drc"] = res.drc.seconds
    times["signoff_wall"] = time.time() - t
    return res


__all__ = ["DRIVER", "CASE", "BLOCK", "TOP", "prepare", "run_flow", "write_cdl", "drc_block", "sta_timing",
           "flatten_cdl",
           "run_block", "BlockResult", "read_def_components", "tap_runs", "tap_spans", "runs_past_pitch"]
