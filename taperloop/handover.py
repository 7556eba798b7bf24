"""What the closed loop hands over: the driver it ended with, written into the loop's folder.

A converged loop writes the cell a flow takes -- ``<cell>.gds``, ``<cell>.cdl``, ``<cell>.lef``,
``<cell>.v`` (power pins under USE_POWER_PINS, as the library's ``tl.v``), ``<cell>_nopg.v`` (no
power pins), Liberty at every point the library ships (``<cell>_<corner>_<T>.lib``: tt/ss x
-40/27/125 C), with input slews reaching the driver's real input edge and loads bracketing C_L
-- and ``report.md`` / ``report.json``: the extracted figures beside the model's, the kit DRC /
LVS verdict of the cell in its tap row, and the design, from which ``rebuild``
(``taperloop build-driver``) draws exactly that cell again.  ``prepare`` writes all but the
report (the kit LVS and, for a loop on its own, the kit DRC run beside the Liberty decks);
``finish`` writes the report with the DRC verdict: the cell's own run, or its part of one sheet
when several loops hand over at once (drivers_report.run_loops).

A loop that did not converge writes its last cell (GDS, CDL) and the report, whose first line
(report.md) and status (report.json) say NOT CONVERGED and why; no Liberty, no LEF, no Verilog.
No run time enters a view or the report: the same design writes the same bytes on any clone.
"""
from __future__ import annotations

import hashlib
import json
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import drvcell
from .size import NOMINAL, POINTS

CONVERGED = "converged"
NOT_CONVERGED = "NOT CONVERGED"
REPORT = "report.json"


class ReportError(ValueError):
    """A report.json ``build-driver`` cannot rebuild from: the message is one line."""


# --- names -----------------------------------------------------------------------------------
def cell_files(name: str) -> dict[str, str]:
    """The cell views by kind (Liberty apart: ``liberty_files``)."""
    return dict(gds=f"{name}.gds", cdl=f"{name}.cdl", lef=f"{name}.lef", v=f"{name}.v", v_nopg=f"{name}_nopg.v")


def liberty_files(name: str) -> list[str]:
    return [f"{drvcell.lib_stem(name, c, t)}.lib" for c, t in drvcell.lib_points()]


FAILED_KINDS = ("gds", "cdl")        # what a loop that did not converge hands over (beside the report)


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# --- the verdict -------------------------------------------------------------------------------
def why_not(rec: dict, last_row: dict | None) -> str:
    """Why a loop did not converge: its status, and the terms its last iteration missed."""
    terms = []
    if last_row is not None and not last_row.get("same_sizes"):
        terms.append("sizes changed (done means the same sizes twice)")
    if rec.get("problems"):
        terms.append(f"{len(rec['problems'])} edge(s) out of window or unmeasured, e.g. {rec['problems'][0]}")
    why = f"{rec['status']} after {rec['iterations']} of at most {rec['max_iter']} iteration(s)"
    return why + (f"; the last iteration: {'; '.join(terms)}" if terms else "")


def status_text(rec: dict, last_row: dict | None) -> str:
    return CONVERGED if rec["status"] == CONVERGED else f"{NOT_CONVERGED}: {why_not(rec, last_row)}"


# --- what was measured ---------------------------------------------------------------------------
def measured_input_edge(sims: list[dict]) -> float | None:
    """The 10-90 % edge at A through R_s on the extracted driver: the greatest of rise and fall
    at the six points (None if no point measured it)."""
    v = [st.get(k) for s in sims for st in (s.get("stages") or [])[:1] for k in ("inp_rise", "inp_fall")]
    v = [x for x in v if x is not None]
    return max(v) if v else None


def figures(rec: dict, d, sims: list[dict]) -> dict:
    """The extracted figures beside the model's (model: the sizing's estimate of the design the
    loop ended with; extracted: that cell extracted and simulated whole)."""
    from .xcheck import SECOND
    des = rec["design"]
    floor = des["floor_pj"]
    second = (rec.get("extractors") or {}).get(SECOND) or {}
    points = {}
    for p, s in zip(POINTS, sims):
        key = f"{p[0]} {p[1]}"
        m = des["out_tau_ns"][key]
        points[key] = dict(model=dict(rise=m["rise"], fall=m["fall"]),
                           extracted=dict(rise=s["tau_rise"], fall=s["tau_fall"], energy_pj=s["energy_pj"],
                                          delay_ns=s["delay"]))
        if key in second:
            points[key][SECOND] = dict(rise=second[key]["rise"], fall=second[key]["fall"])
    e_x = sims[NOMINAL]["energy_pj"]
    return dict(
        points=points,
        energy_pj=dict(model=des["energy_pj"], extracted=e_x, floor=floor,
                       model_over_floor=des["energy_pj"] / floor, extracted_over_floor=e_x / floor),
        delay_ns=dict(model=None, extracted=sims[NOMINAL]["delay"]),
        area_um2=rec["area_um2"],
        input_edge_ns=dict(model=drvcell.input_edge_ns(d), extracted=measured_input_edge(sims)))


def signoff_record(drc, lvs) -> dict:
    """The report's sign-off entry: the kit DRC of the cell in its tap row (its own run or its part
    of a sheet: signoff.drc.DrcResult; ``drc_markers`` None and ``drc_missing`` saying why when the
    run wrote no complete report) and its kit LVS (signoff.lvs.LvsResult; ``lvs_read``: its lvsdb
    was read)."""
    from .signoff.lvs import NO_LVSDB
    return dict(drc_markers=drc.markers, drc_complete=drc.full, drc_clean=drc.clean, drc_missing=drc.missing,
                lvs_match=lvs.match, lvs_read=NO_LVSDB not in lvs.terms, lvs_problems=lvs.problems[:10])


def bench_checks(name: str, out: Path, own_drc: bool) -> tuple:
    """The cell in its tap row under ``out/signoff`` and its kit LVS, and its own kit DRC if
    ``own_drc`` (else None: a sheet of several hand-overs checks it): (part, lvs, drc)."""
    from .signoff.cellcheck import bench_lvs, check_cell
    if own_drc:
        r = check_cell(name, out / "signoff")
        return r["part"], r["lvs"], r["drc"]
    return (*bench_lvs(name, out / "signoff"), None)


def signed_off(so: dict | None) -> bool:
    """The one sign-off verdict (``taperloop size`` and the loop's hand-over) of a
    ``signoff_record``: the DRC report of both decks read and holding no marker, the LVS database
    read and matching.  No record, or any of these missing, is not signed off."""
    return (isinstance(so, dict) and so.get("drc_complete") is True and so.get("drc_markers") == 0
            and so.get("drc_clean") is True and so.get("lvs_read") is True and so.get("lvs_match") is True)


def signoff_text(so: dict) -> str:
    """A ``signoff_record`` in words: the DRC count (or why there is none), the LVS verdict, and
    whether that signs the cell off."""
    drc = (f"{so['drc_markers']} DRC markers" if so["drc_complete"] else
           f"no complete DRC report ({so.get('drc_missing') or 'run incomplete'})")
    lvs = "LVS match" if so["lvs_match"] else f"LVS FAIL ({'; '.join(so['lvs_problems'][:3])})"
    return f"{drc}, {lvs}: {'signed off' if signed_off(so) else 'NOT signed off'}"


# --- writing ---------------------------------------------------------------------------------------
def write_cell(name: str, out: Path, kinds=tuple(cell_files("x"))) -> dict[str, Path]:
    """The registered cell's views of ``kinds`` into ``out``; {kind: path}."""
    f = {k: out / n for k, n in cell_files(name).items() if k in kinds}
    writers = dict(gds=drvcell.write_gds, cdl=drvcell.write_cdl, lef=drvcell.write_lef, v=drvcell.write_verilog,
                   v_nopg=lambda n, p: drvcell.write_verilog(n, p, power_pins=False))
    return {k: writers[k](name, p) for k, p in f.items()}


def remove_stale(name: str, out: Path, written) -> list[str]:
    """A view of this cell that an earlier hand-over left in ``out`` and this one did not write
    (a NOT CONVERGED loop after a converged one): removed, so the folder holds one hand-over."""
    keep = {Path(p).name for p in written}
    gone = []
    for n in list(cell_files(name).values()) + liberty_files(name):
        if n not in keep and (out / n).is_file():
            (out / n).unlink()
            gone.append(n)
    return gone


def file_record(files: dict[str, Path]) -> dict:
    return {k: dict(name=p.name, sha256=sha256(p)) for k, p in files.items()}


def _plain(o):
    if isinstance(o, np.generic):
        return o.item()
    if isinstance(o, np.ndarray):
        return o.tolist()
    raise TypeError(f"{type(o).__name__} is not JSON")


def write_report(out: Path, rep: dict) -> tuple[Path, Path]:
    j, m = out / REPORT, out / "report.md"
    j.write_text(json.dumps(rep, indent=1, default=_plain) + "\n")
    m.write_text(markdown(rep))
    return j, m


def prepare(out: Path, rec: dict, d, sims: list[dict], pool, last_row: dict | None = None,
            own_drc: bool = True) -> dict:
    """Hand over the cell the loop ended with (registered under rec["cell"]: the last one it
    generated) into ``out``, all but the report: the views; if converged, Liberty at every point
    while the kit checks the cell in its tap row (LVS, and DRC if ``own_drc``).  Returns what
    ``finish`` needs (plain data: it may cross to another process); its "part" is the bench a
    sheet's DRC takes when ``own_drc`` is off (None unless converged)."""
    name = rec["cell"]
    ok = rec["status"] == CONVERGED
    t0 = time.time()
    files = write_cell(name, out, tuple(cell_files(name)) if ok else FAILED_KINDS)
    lib = None
    t_lib = n_decks = 0
    part = lvs = drc = None
    if ok:
        grid = drvcell.lib_grid(d, measured_input_edge(sims))
        with ThreadPoolExecutor(max_workers=1) as ex:       # the kit's DRC / LVS while ngspice characterises
            kit = ex.submit(bench_checks, name, out, own_drc)
            t1 = time.time()
            libs = drvcell.write_libs(name, grid, out, pool)
            t_lib, n_decks = time.time() - t1, len(libs) * len(grid[0])
            part, lvs, drc = kit.result()
        files.update({f"lib {stem}": p for stem, p in libs.items()})
        lib = dict(slews_ns=grid[0], loads_pf=grid[1], points=[f"{c} {t}" for c, t in drvcell.lib_points()],
                   threshold_pct=dict(delay=50, slew=[10, 90]))
    remove_stale(name, out, files.values())
    rep = dict(status=status_text(rec, last_row), converged=ok, cell=name, kind=rec["kind"],
               polarity="inverting" if d.inverting else "non-inverting",
               iterations=rec["iterations"], max_iter=rec["max_iter"], spec=rec["spec"],
               figures=figures(rec, d, sims), problems=rec.get("problems", []),
               signoff=None, liberty=lib, files=file_record(files), design=drvcell.design_record(d, name))
    return dict(out=out, rep=rep, files=sorted(p.name for p in files.values()), part=part, lvs=lvs, drc=drc,
                liberty_seconds=round(t_lib, 1), liberty_decks=n_decks, seconds=time.time() - t0)


def finish(pending: dict, drc=None) -> dict:
    """The report of a prepared hand-over (``prepare``), with the kit DRC verdict of the cell:
    ``drc`` (its part of a sheet) or the run ``prepare`` made; returns what was written and what it
    took (for loop.json)."""
    t0 = time.time()
    rep = dict(pending["rep"])
    ok = rep["converged"]
    drc = drc or pending["drc"]
    if ok and drc is None:
        raise ValueError(f"{rep['cell']}: a converged hand-over needs its kit DRC verdict")
    so = signoff_record(drc, pending["lvs"]) if ok else None
    rep["signoff"] = so
    j, m = write_report(pending["out"], rep)
    return dict(status=rep["status"], files=pending["files"] + [j.name, m.name],
                signed_off=signed_off(so) if ok else None, liberty_seconds=pending["liberty_seconds"],
                liberty_decks=pending["liberty_decks"],
                seconds=round(pending["seconds"] + time.time() - t0, 1))


# --- report.md ---------------------------------------------------------------------------------------
def _num(v, fmt: str = ".3f") -> str:
    return "n/a" if v is None else f"{v:{fmt}}"


def _signoff_line(rep: dict) -> str:
    so = rep.get("signoff")
    if not rep["converged"]:
        return "Kit DRC / LVS of the cell in its tap row: not run (the loop did not converge)."
    return f"Kit DRC / LVS of the cell in its tap row: {signoff_text(so)}."


def _points_table(rep: dict) -> list[str]:
    """Model, klayout-pex and (where the loop asked it) Magic at each point; "in window": the
    output's rise and fall under every extractor shown."""
    from .xcheck import SECOND
    lo, hi = rep["spec"]["band_ns"]
    inside = lambda x: lo <= x["rise"] <= hi and lo <= x["fall"] <= hi      # noqa: E731
    L = ["| point | rise model | rise extracted | rise Magic | fall model | fall extracted | fall Magic "
         "| energy extracted (fJ) | delay extracted (ns) | extracted in window |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for p, v in rep["figures"]["points"].items():
        m, x, g = v["model"], v["extracted"], v.get(SECOND)
        ok = inside(x) and (g is None or inside(g))
        L.append(f"| {p} C | {m['rise']:.3f} | {x['rise']:.3f} | {_num(g and g['rise'])} | {m['fall']:.3f} | "
                 f"{x['fall']:.3f} | {_num(g and g['fall'])} | {x['energy_pj'] * 1e3:.1f} | {x['delay_ns']:.3f} | "
                 f"{'yes' if ok else 'NO'} |")
    return L


def _liberty_lines(rep: dict) -> list[str]:
    lib = rep.get("liberty")
    if not lib:
        return ["No Liberty: a loop that did not converge hands over no timing views."]
    return [f"Liberty at {', '.join(p + ' C' for p in lib['points'])}: input slews "
            f"{', '.join(f'{s:g}' for s in lib['slews_ns'])} ns (10-90 %: a logic cell's edge and past the driver's "
            f"input edge), "
            f"loads {', '.join(f'{c:g}' for c in lib['loads_pf'])} pF (C_L / 2, C_L, 2 C_L)."]


def markdown(rep: dict) -> str:
    from .drvreport import as_markdown
    s, f = rep["spec"], rep["figures"]
    lo, hi = s["band_ns"]
    e, edge = f["energy_pj"], f["input_edge_ns"]
    title = (f"# {rep['cell']}: converged in {rep['iterations']} iterations" if rep["converged"] else
             f"# {rep['cell']}: {rep['status']}")
    L = [title, "",
         f"Spec: R_s {s['rs_ohm']:g} ohm, C_L {s['cl_f'] * 1e12:g} pF, output transition (10-90 %) "
         f"{s['tau_s'] * 1e9:g} ns +-{s['window'] * 100:g} % ({lo:.4g} .. {hi:.4g} ns) at tt/ss x -40/27/125 C.",
         f"Polarity: {rep['polarity']} (A through R_s, Y at 3.3 V). Closed loop: {rep['iterations']} of at most "
         f"{rep['max_iter']} iterations.", _signoff_line(rep), "",
         "## The cell the loop ended with: extracted (klayout-pex 2.5D, simulated whole; Magic: the second "
         "extractor, asked when klayout-pex finds the loop converged) beside the model", "",
         "Output transitions in ns at the six points; energy per output transition, both supplies.", ""]
    L += _points_table(rep)
    L += ["", f"- Energy per transition (tt 27 C): model {e['model'] * 1e3:.1f} fJ = {e['model_over_floor']:.3f} x, "
          f"extracted {e['extracted'] * 1e3:.1f} fJ = {e['extracted_over_floor']:.3f} x the floor "
          f"C_L V_DDH^2/2 = {e['floor'] * 1e3:.1f} fJ.",
          f"- Delay A to Y (50 %, mean of both edges, tt 27 C): extracted {_num(f['delay_ns']['extracted'])} ns "
          "(the model sizes transitions, not delay).",
          f"- Area: {f['area_um2']:.1f} um2 (drawn).",
          f"- Input edge at A (10-90 %, through R_s; greatest of the six points): model {_num(edge['model'])} ns, "
          f"extracted {_num(edge['extracted'])} ns.", ""]
    L += _liberty_lines(rep)
    L += ["", "Files: " + ", ".join(f"`{v['name']}`" for v in rep["files"].values()) + ", `report.json` "
          "(the design, from which `taperloop build-driver report.json` draws this cell again).", ""]
    design = as_markdown(rep["design"])
    L.append("# The design (the sizing's model figures)\n\n" + design[design.index("## "):])
    return "\n".join(L).rstrip("\n") + "\n"


# --- build-driver -----------------------------------------------------------------------------------
def read_report(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report file")
    try:
        rep = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as e:
        raise ReportError(f"{path}: not a report.json ({e})") from None
    if not isinstance(rep, dict):
        raise ReportError(f"{path}: not a report.json (no record at its top)")
    return rep


def _need(rep: dict, path: Path, *keys):
    v = rep
    for i, k in enumerate(keys):
        if not isinstance(v, dict) or k not in v:
            raise ReportError(f"{path}: field {'.'.join(keys[:i + 1])!r} missing")
        v = v[k]
    return v


_FORMS = {str: ("a string", lambda v: isinstance(v, str) and v != ""),
          bool: ("true or false", lambda v: isinstance(v, bool)),
          "sha256": ("a sha256 (64 hex digits)", lambda v: isinstance(v, str) and len(v) == 64
                     and all(ch in "0123456789abcdef" for ch in v)),
          "numbers": ("a list of positive numbers", lambda v: isinstance(v, list) and len(v) > 0 and all(
              isinstance(x, (int, float)) and not isinstance(x, bool) and 0 < x < float("inf") for x in v))}


def _need_as(rep: dict, path: Path, form, *keys):
    """``_need``, and the field must be of ``form`` (_FORMS); ReportError naming it otherwise."""
    v = _need(rep, path, *keys)
    what, ok = _FORMS[form]
    if not ok(v):
        raise ReportError(f"{path}: field {'.'.join(keys)!r} is {json.dumps(v)[:40]}, not {what}")
    return v


def drawn_hashes(c) -> dict[str, str]:
    """sha256 of the GDS and CDL of the CellDef ``c`` (written to a scratch folder)."""
    with tempfile.TemporaryDirectory() as tmp:
        g = drvcell.write_gds(c.name, Path(tmp) / "c.gds", cell=c)
        n = drvcell.write_cdl(c.name, Path(tmp) / "c.cdl", cell=c)
        return dict(gds=sha256(g), cdl=sha256(n))


def checked_spec(path: Path):
    """The DriverSpec recorded in report.json ``path``, refused (ReportError) when a field is
    missing or when the cell it draws is not the one the loop wrote (GDS or CDL bytes differ)."""
    from .cells.driver import validate
    rep = read_report(path)
    name = _need_as(rep, path, str, "cell")
    _need_as(rep, path, str, "status")
    if _need_as(rep, path, bool, "converged"):       # a converged hand-over's Liberty grid, for rebuild
        for k in ("slews_ns", "loads_pf"):
            _need_as(rep, path, "numbers", "liberty", k)
    design = _need(rep, path, "design")
    if _need(rep, path, "design", "cell") != name:
        raise ReportError(f"{path}: the design is of {design['cell']!r}, the report of {name!r}")
    want = {k: _need_as(rep, path, "sha256", "files", k, "sha256") for k in ("gds", "cdl")}
    try:
        spec = drvcell.spec_from_design(design, name)
        validate(spec)
    except ValueError as e:
        raise ReportError(f"{path}: {e}") from None
    got = drawn_hashes(drvcell.draw(spec))
    bad = [k for k in want if got[k] != want[k]]
    if bad:
        raise ReportError(f"{path}: the cell drawn from its design is not the one the loop wrote ("
                          + ", ".join(f"{k.upper()} sha256 {got[k][:12]} where {want[k][:12]} was recorded" for k in bad)
                          + "): the design was changed, or the generator has changed since")
    return rep, spec


def rebuild(path: Path, out: Path, pool, lib: bool = True, checked: tuple | None = None) -> dict[str, Path]:
    """``taperloop build-driver``: the cell of report.json ``path`` drawn again into ``out`` --
    the views the loop handed over (a NOT CONVERGED report: GDS and CDL), and with ``lib`` the
    Liberty on the recorded grid.  Everything is checked before anything is written
    (``checked``: what checked_spec(path) returned, if the caller checked already)."""
    from .cells.driver import register
    rep, spec = checked or checked_spec(path)
    grid = None
    if lib and rep["converged"]:
        grid = (_need(rep, path, "liberty", "slews_ns"), _need(rep, path, "liberty", "loads_pf"))
    register(spec)
    out.mkdir(parents=True, exist_ok=True)
    name = spec.name
    files = write_cell(name, out, tuple(cell_files(name)) if rep["converged"] else FAILED_KINDS)
    if grid is not None:
        files.update({f"lib {k}": p for k, p in drvcell.write_libs(name, grid, out, pool).items()})
    return files


__all__ = ["prepare", "finish", "rebuild", "checked_spec", "ReportError", "cell_files", "liberty_files", "markdown"]
