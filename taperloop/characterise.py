"""Whole-library characterisation: Liberty per corner and temperature, functional checks,
DC tests.  All simulations run in parallel processes and are cached under build/sim/."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .cells import CELL_NAMES, cell_def
from .extract import extract_cell, subckt_name
from .spice import bench, func
from .spice.char import ARC_FAMILIES, GRIDS, LIB_CORNERS, LIB_TEMPS, cell_domains, characterise, template_name
from .spice.ngspice import run_deck, temp_tag
from .views import liberty
from .cores import nproc

ROOT = Path(__file__).resolve().parent.parent


def logic_cells() -> list[str]:
    return [n for n in CELL_NAMES if cell_def(n).family in ARC_FAMILIES]


def device_cells() -> list[str]:
    return [n for n in CELL_NAMES if cell_def(n).devices]


def lib_name(corner: str, temp: float) -> str:
    return f"tl_{corner}_{temp_tag(temp)}"


def _pool(fn, items, jobs=None):
    jobs = jobs or nproc()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(fn, items))


def extract_all(names, engine="kpex", jobs=None) -> None:
    _pool(lambda n: extract_cell(n, engine), names, jobs)


def dc_test(name: str, corner: str, temp: float, engine: str = "kpex") -> dict:
    sub, ports = extract_cell(name, engine)
    m = run_deck(func.dc_deck(sub, ports, f"{name}_x", corner, temp))
    return dict(cell=name, corner=corner, temp=temp, i_vdd=-m["i_vdd"], i_vddh=-m["i_vddh"],
                c_vdd=-m["q_vdd"] / 0.1, c_vddh=-m["q_vddh"] / 0.1,
                levels={k[2:].upper(): m[k] for k in m if k.startswith("v_")})


def functional(name: str, corner: str, temp: float, engine: str = "kpex",
               sub_ports: tuple | None = None, vdd: float = 1.2, vddh: float = 3.3) -> list[str]:
    """Failures of the extracted cell against its Verilog model ([] = pass)."""
    c = cell_def(name)
    sub, ports = sub_ports or extract_cell(name, engine)
    step = 4 * func.stated_delay(c) + 2e-9
    deck, checks = func.func_deck(sub, ports, subckt_name(sub), c, corner, temp, step, vdd, vddh)
    return func.judge(run_deck(deck), checks)


def cell_leakage(name: str, corner: str, temp: float, engine: str = "kpex") -> dict:
    """{input state: {supply: current drawn (A)}} of the extracted cell, settled: a DC operating
    point per state of its inputs (bench.leak_deck), each supply it has; one state, (), for a
    cell without inputs."""
    c = cell_def(name)
    inputs = {p: c.domain_of(p) for p in c.inputs}
    return netlist_leakage(extract_cell(name, engine), f"{name}_x", inputs, corner, temp)


def netlist_leakage(sub_ports: tuple[str, list[str]], subckt: str, inputs: dict[str, str], corner: str,
                    temp: float) -> dict:
    """cell_leakage of any extracted netlist (sub, ports) whose subcircuit is ``subckt``, its
    ``inputs`` {pin: domain} in order: the kit's cells beside ours in the reports."""
    sub, ports = sub_ports
    m = run_deck(bench.leak_deck(sub, ports, subckt, inputs, corner, temp))
    return bench.leak_results(m, list(inputs), ports)


def static_leak_nw(name: str, corner: str, temp: float) -> tuple[float, str | None]:
    c = cell_def(name)
    if not c.devices:
        return 0.0, None            # no devices of its own; its bench is DC-tested for shorts
    # held to the bench's resolution: a reading within it is written as the resolution, one below
    # zero beyond it is an error (liberty.leakage_nw)
    leak = liberty.cell_leakage_nw(name, cell_leakage(name, corner, temp), corner=corner, temp=temp)
    tie = None
    if c.family == "tie":
        tie = "1" if "tiehi" in name else "0"
    return leak, tie


def write_libs(out: Path = ROOT / "lib", corners=LIB_CORNERS, temps=LIB_TEMPS, jobs=None,
               progress=print) -> list[Path]:
    t0 = time.time()
    extract_all(device_cells(), jobs=jobs)
    progress(f"extracted {len(device_cells())} cells in {time.time() - t0:.1f} s")
    tasks = [(n, c, t, p) for c in corners for t in temps for n in logic_cells() for p in cell_def(n).inputs]
    tables = dict(zip(tasks, _pool(lambda x: characterise(x[0], x[1], x[2], pin=x[3]), tasks, jobs)))
    progress(f"characterised {len(tasks)} cell/corner/temperature points in {time.time() - t0:.1f} s")
    points = [(n, c, t) for c in corners for t in temps for n in logic_cells()]
    leaks = dict(zip(points, _pool(lambda x: cell_leakage(*x), points, jobs)))
    stat = [(n, c, t) for c in corners for t in temps for n in CELL_NAMES if n not in logic_cells()]
    statics = dict(zip(stat, _pool(lambda x: static_leak_nw(*x), stat, jobs)))
    files = []
    for c in corners:
        for t in temps:
            templates = {template_name((i, o)): (GRIDS[i]["slews"], GRIDS[o]["loads"])
                         for i in GRIDS for o in GRIDS}
            text = liberty.header(lib_name(c, t), c, t, templates)
            for n in CELL_NAMES:
                cd = cell_def(n)
                if n in logic_cells():
                    doms = cell_domains(cd)
                    arcs = {p: tables[(n, c, t, p)] for p in cd.inputs}
                    text += liberty.logic_cell(cd, arcs, GRIDS[doms[0]]["slews"],
                                               GRIDS[doms[1]]["loads"], template_name(doms), corner=c, temp=t,
                                               leakage=leaks[(n, c, t)])
                else:
                    leak, tie = statics[(n, c, t)]
                    text += liberty.static_cell(cd, leak, tie)
            text += "}\n"
            liberty.parse(text)                      # our own reader must accept what we write
            f = out / f"{lib_name(c, t)}.lib"
            out.mkdir(parents=True, exist_ok=True)
            f.write_text(text)
            files.append(f)
    progress(f"wrote {len(files)} Liberty files in {time.time() - t0:.1f} s")
    return files


def isolation(name: str, corner: str, temp: float, vdd: float, en: float, a: str,
              sub_ports: tuple | None = None) -> dict:
    """Settled Y and supply currents of an isolation cell with EN held and A driven or floating."""
    sub, ports = sub_ports or extract_cell(name)
    m = run_deck(func.iso_deck(sub, ports, subckt_name(sub), corner, temp, vdd, en, a))
    return dict(y=m["v_y"], i_vddh=-m["i_vddh"], i_vdd=-m["i_vdd"])
