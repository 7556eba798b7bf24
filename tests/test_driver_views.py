"""The views a closed loop hands over, against the extracted driver they describe: every driver the
CI's loops converge on (the driver spec's cross-domain cases, tests/test_drivers.py; the session
fixture ``driver_loops``), from its hand-over folder alone.

- Liberty: one arc of every driver simulated at a point off the table grid (between the two
  largest input slews and the two largest loads, tt 27 C) on the extracted cell, with a bench
  written here, apart from the characterisation bench that wrote the tables (spice.bench): one
  copy of the cell, an ideal ramp at A (ngspice PULSE), the crossings of A and Y measured as times
  and the delays and 10-90 % transitions taken from them, the polarity read from Y.  The four
  timing tables interpolated at that point (liberty.interpolate, bilinear as STA tools read them)
  must lie within the library's stated accuracy (liberty.TABLE_TOLERANCE, 10 % of the simulated
  value).
- Verilog: every driver simulated at ss -40 C and ss 125 C (the slow corner at both ends of the
  temperature range) with every input vector (spice.func.vectors), its output at the end of each
  vector and half-way through it compared with the function of the handed-over ``<cell>.v``
  (parsed here: ``assign Y = ...``) within 10 % of the rail (spice.func.judge).

The extracted driver is the one the loop characterised: its bench row as the hand-over's kit
sign-off holds it (``signoff/<cell>/tb``) through extract.extract_gds, whose cache the loop filled.
A view that is missing or cannot be read fails the check, naming it."""
from __future__ import annotations

import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest
from damage import liberty as liberty_damage
from damage import verilog as verilog_damage

from taperloop.drivers_report import read_cases
from taperloop.drvcell import lib_stem
from taperloop.extract import extract_gds
from taperloop.spice import func
from taperloop.spice.ngspice import model_lines, run_deck
from taperloop.views import liberty

pytestmark = pytest.mark.kit
CASES = {s.cell_name(): s for s in read_cases()}
TOL = liberty.TABLE_TOLERANCE
ARC_POINT = ("tt", 27)                  # the arc's point: the library's nominal
SLOW_POINTS = (("ss", -40), ("ss", 125))

# the arc bench: the half period holds the input ramp and WINDOW times the longest of the four
# table values at the point (an output still moving there would miss the tables many times over);
# ngspice's step at most 1/STEPS of the fastest edge (the input ramp or the tables' transitions)
WINDOW = 3
STEPS = 50
SETTLED = 0.05                          # Y within 5 % of its rail at the end of each half period
# the functional bench: each vector lasts VECTOR times the driver's delay plus transition (its
# Liberty at that point, the logic edge at A, the spec's load); Y is read half-way and at the end
VECTOR = 4


class ViewError(ValueError):
    """A hand-over view that is missing or cannot be read: the message names it."""


# --- the hand-over's views ---------------------------------------------------------------------
def view(out: Path, fname: str) -> str:
    p = Path(out) / fname
    if not p.is_file():
        raise ViewError(f"{Path(out).name}: {fname} not handed over")
    return p.read_text()


def lib_name(name: str, point: tuple) -> str:
    return f"{lib_stem(name, *point)}.lib"


def read_lib(out: Path, name: str, point: tuple):
    f = lib_name(name, point)
    text = view(out, f)
    try:
        lib = liberty.parse(text)
    except ValueError as e:
        raise ViewError(f"{f}: {e}") from None
    if not lib.find("cell", name):
        raise ViewError(f"{f}: no cell {name}")
    return lib


def extracted(out: Path, name: str) -> tuple[str, list[str]]:
    """The driver extracted in its bench row, as the hand-over's kit sign-off holds the bench."""
    tb = Path(out) / "signoff" / name / "tb"
    gds, cdl = tb / f"{name}_tb.gds", tb / f"{name}_tb.cdl"
    for f in (gds, cdl):
        if not f.is_file():
            raise ViewError(f"{Path(out).name}: {f.relative_to(out)} not handed over")
    return extract_gds(gds, cdl, f"{name}_tb", f"{name}_x")


def supplies(lib) -> dict[str, float]:
    """{supply: volts} from the library's voltage_map."""
    return {a[0]: float(a[1]) for a in lib.attrs.get("voltage_map", [])}


def pin_volts(lib, name: str) -> dict[str, float]:
    """{signal pin: the swing of its related power pin}, as the driver's Liberty states them."""
    sup = supplies(lib)
    out = {}
    for p in lib.find("cell", name)[0].find("pin"):
        rail = p.attrs.get("related_power_pin")
        if rail not in sup:
            raise ViewError(f"{name}: pin {p.args[0]}'s related power pin {rail} has no voltage_map")
        out[p.args[0]] = sup[rail]
    return out


def nets(ports: list[str], known) -> dict[str, str]:
    """Deck node of each port of the extracted cell (VSS the ground); a port nothing drives or
    loads is an error naming it."""
    odd = [p for p in ports if p not in known and p != "VSS"]
    if odd:
        raise ViewError(f"extracted ports {', '.join(odd)} are neither a pin nor a supply of the Liberty")
    return {p: ("0" if p == "VSS" else p.lower()) for p in ports}


def header(what: str, sub: str, ports: list[str], corner: str, temp: float, node: dict, sup: dict) -> list[str]:
    """Title, models, temperature, the extracted cell, one instance and its supplies."""
    cell_x = re.search(r"^\.SUBCKT\s+(\S+)", sub, re.M | re.I).group(1)
    return [f"* {what} {cell_x} {corner} {temp}C", model_lines(corner), f".temp {temp}",
            ".option reltol=1e-4 method=gear", sub,
            f"X1 {' '.join(node[p] for p in ports)} {cell_x}"] + \
        [f"V{p} {node[p]} 0 {sup[p]:g}" for p in ports if p in sup and p != "VSS"]


# --- one arc off the grid --------------------------------------------------------------------------
def off_grid(tables: dict) -> tuple[float, float]:
    """The slew (ns) and load (pF) half-way (geometric) between the two largest of each index."""
    i1, i2, _ = tables["cell_rise"]
    return math.sqrt(i1[-2] * i1[-1]), math.sqrt(i2[-2] * i2[-1])


def arc_deck(sub: str, ports: list[str], lib, name: str, point: tuple, slew: float, load: float) -> str:
    """A rising then a falling ramp at A (10-90 % in ``slew`` ns: 0-100 % in slew / 0.8), ``load``
    pF on Y; the crossings of 50 % at A and of 10, 50 and 90 % at Y, each edge's, as times."""
    volts, sup = pin_volts(lib, name), supplies(lib)
    node = nets(ports, set(volts) | set(sup))
    vin, vy = volts["A"], volts["Y"]
    tables = liberty.arc_tables(lib, name)
    at = {k: liberty.interpolate(*tables[k], slew, load) for k in liberty.TABLES if k in tables}
    fastest = min([slew / 0.8] + [v for k, v in at.items() if "transition" in k])
    longest = max(abs(v) for v in at.values())          # a delay from a slow ramp's midpoint may be negative
    ramp, half, td = slew / 0.8 * 1e-9, (slew / 0.8 + WINDOW * longest) * 1e-9, 1e-9
    end = td + 2 * half
    stop = end + half / 20                  # run past the last reading, so it lies inside the run
    lines = header("independent arc bench of", sub, ports, *point, node, sup)
    lines += [f"Va {node['A']} 0 PULSE(0 {vin:g} {td:.6g} {ramp:.6g} {ramp:.6g} {half - ramp:.6g} {4 * stop:.6g})",
              f"Cy {node['Y']} 0 {load * 1e-12:.6g}",
              f".meas tran a_up WHEN v({node['A']})={vin / 2:g} RISE=1",
              f".meas tran a_down WHEN v({node['A']})={vin / 2:g} FALL=1",
              f".meas tran y_start FIND v({node['Y']}) AT={td / 2:.6g}",
              f".meas tran y_first FIND v({node['Y']}) AT={td + half:.6g}",
              f".meas tran y_second FIND v({node['Y']}) AT={end:.6g}"]
    for edge in (1, 2):
        for pct in (10, 50, 90):
            lines.append(f".meas tran y{pct}_{edge} WHEN v({node['Y']})={vy * pct / 100:.6g} CROSS={edge}")
    lines += [f".tran {stop / 4000:.4g} {stop:.6g} 0 {fastest * 1e-9 / STEPS:.4g}", ".end"]
    return "\n".join(lines) + "\n"


def arc_figures(meas: dict, vy: float) -> tuple[dict, list[str]]:
    """({table kind: ns}, problems): the first Y edge follows A rising, the second A falling; Y
    high before the first is an inverting driver, whose first edge is the fall.  Every figure
    needs its crossings measured and Y settled at its rail before and after each edge."""
    need = ["a_up", "a_down", "y_start", "y_first", "y_second"] + \
        [f"y{p}_{e}" for e in (1, 2) for p in (10, 50, 90)]
    m = {k: meas.get(k) for k in need}
    bad = [f"measure {k} failed" for k, v in m.items() if v is None]
    if bad:
        return {}, bad
    high = m["y_start"] > vy / 2
    levels = [("y_start", high), ("y_first", not high), ("y_second", high)]
    bad = [f"Y {m[k]:.4g} V at {k}, not settled within {SETTLED:.0%} of {vy if hi else 0:g} V"
           for k, hi in levels if abs(m[k] - (vy if hi else 0)) > SETTLED * vy]
    delay = {1: m["y50_1"] - m["a_up"], 2: m["y50_2"] - m["a_down"]}
    trans = {e: abs(m[f"y90_{e}"] - m[f"y10_{e}"]) for e in (1, 2)}
    fall, rise = (1, 2) if high else (2, 1)
    figs = dict(cell_rise=delay[rise], cell_fall=delay[fall], rise_transition=trans[rise],
                fall_transition=trans[fall])
    return {k: v * 1e9 for k, v in figs.items()}, bad


def arc_misses(lib, name: str, slew: float, load: float, sim: dict, tol: float = TOL) -> list[str]:
    """Each timing table whose value at (``slew`` ns, ``load`` pF), interpolated, lies farther than
    ``tol`` (relative to the simulation) from ``sim``; a table or a figure missing is a miss."""
    tables = liberty.arc_tables(lib, name)
    bad = []
    for kind in liberty.TABLES:
        where = f"{name} {kind} at slew {slew:.4g} ns, load {load:.4g} pF"
        got = sim.get(kind)
        if kind not in tables:
            bad.append(f"{name}: no {kind} table")
        elif got is None:
            bad.append(f"{where}: not simulated")
        else:
            want = liberty.interpolate(*tables[kind], slew, load)
            if not abs(want - got) <= tol * abs(got):
                bad.append(f"{where}: table {want:.4g} ns, simulated {got:.4g} ns "
                           f"({(want / got - 1) * 100:+.2f} %, limit {tol * 100:g} %)")
    return bad


def deviations(lib, name: str, slew: float, load: float, sim: dict) -> dict[str, float]:
    """{table kind: (interpolated / simulated - 1) in %}, for the log."""
    tables = liberty.arc_tables(lib, name)
    return {k: (liberty.interpolate(*tables[k], slew, load) / sim[k] - 1) * 100 for k in liberty.TABLES
            if k in tables and k in sim}


def arc_check(out: Path, name: str, point: tuple = ARC_POINT) -> dict:
    """One arc of the handed-over driver ``name`` (folder ``out``) simulated off the grid against
    its Liberty at ``point``: dict(slew, load, sim, lib, misses); every view that is missing or
    cannot be read is a miss naming it."""
    try:
        lib = read_lib(out, name, point)
        slew, load = off_grid(liberty.arc_tables(lib, name))
        sub, ports = extracted(out, name)
        deck = arc_deck(sub, ports, lib, name, point, slew, load)
    except (ViewError, KeyError) as e:
        return dict(slew=None, load=None, sim={}, lib=None, misses=[f"{name}: {e}"])
    sim, unsettled = arc_figures(run_deck(deck), pin_volts(lib, name)["Y"])
    return dict(slew=slew, load=load, sim=sim, lib=lib,
                misses=[f"{name}: {u}" for u in unsettled] + arc_misses(lib, name, slew, load, sim))


# --- the function of its Verilog ---------------------------------------------------------------------
def verilog_model(text: str, name: str) -> SimpleNamespace:
    """Inputs, outputs and {output: expression} of module ``name`` in a Verilog text (the form
    views.verilog writes: ``input A``, ``output Y``, ``assign Y = <expression>;``)."""
    m = re.search(rf"^module\s+{re.escape(name)}\s*\((.*?)\);(.*?)^endmodule", text, re.S | re.M)
    if m is None:
        raise ViewError(f"{name}.v: no module {name}")
    ins, outs = re.findall(r"\binput\s+(\w+)", m.group(1)), re.findall(r"\boutput\s+(\w+)", m.group(1))
    if not ins or not outs:
        raise ViewError(f"{name}.v: module {name} declares {len(ins)} inputs and {len(outs)} outputs")
    function = {}
    for o in outs:
        a = re.findall(rf"^\s*assign\s+{o}\s*=\s*(.+?)\s*;", m.group(2), re.M)
        if len(a) != 1:
            raise ViewError(f"{name}.v: {len(a)} assignments of output {o}, not one")
        function[o] = a[0]
    return SimpleNamespace(inputs=ins, outputs=outs, function=function)


def vector_pwl(levels: list[int], step: float, v: float) -> str:
    """A source at ``levels`` (0/1) one per ``step`` seconds, each change a logic edge
    (func.FUNC_SLEW, 10-90 %) 0.1 ns into its vector."""
    ramp = func.FUNC_SLEW / 0.8
    pts = [(0.0, levels[0] * v)]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            t = i * step + 0.1e-9
            pts += [(t, levels[i - 1] * v), (t + ramp, levels[i] * v)]
    return "PWL(" + " ".join(f"{t:.6g} {x:.4g}" for t, x in pts) + ")"


def vector_time(lib, name: str, load_pf: float) -> float:
    """A vector's length (s): VECTOR times the driver's longer delay plus its longer transition,
    as its Liberty states them for a logic edge at A and ``load_pf`` on Y."""
    tables = liberty.arc_tables(lib, name)
    missing = [k for k in liberty.TABLES if k not in tables]
    if missing:
        raise ViewError(f"{name}: no {', '.join(missing)} table")
    v = {k: liberty.interpolate(*tables[k], func.FUNC_SLEW * 1e9, load_pf) for k in liberty.TABLES}
    return VECTOR * (max(v["cell_rise"], v["cell_fall"]) + max(v["rise_transition"], v["fall_transition"])) * 1e-9


def function_deck(sub: str, ports: list[str], lib, name: str, model, point: tuple, load_pf: float):
    """Every input vector of ``model`` applied one per vector time, ``load_pf`` on every output;
    Y read half-way through each vector and at its end.  (deck, [(measure, output, vector, tag)],
    vectors); the deck holds no expected value, so one run serves any Verilog's function."""
    volts, sup = pin_volts(lib, name), supplies(lib)
    node = nets(ports, set(volts) | set(sup))
    absent = [p for p in model.inputs + model.outputs if p not in node]
    if absent:
        raise ViewError(f"{name}.v: pins {', '.join(absent)} are not ports of the extracted cell")
    vecs = func.vectors(model)
    step = vector_time(lib, name, load_pf)
    lines = header("functional check against the Verilog of", sub, ports, *point, node, sup)
    lines += [f"V{p} {node[p]} 0 {vector_pwl([v[p] for v in vecs], step, volts[p])}" for p in model.inputs]
    lines += [f"C{o} {node[o]} 0 {load_pf * 1e-12:.6g}" for o in model.outputs]
    reads = []
    for i in range(len(vecs)):
        for tag, t in (("d", (i + 0.5) * step), ("s", (i + 1) * step)):
            for o in model.outputs:
                m = f"v_{o.lower()}_{i}_{tag}"
                lines.append(f".meas tran {m} FIND v({node[o]}) AT={t:.6g}")
                reads.append((m, o, i, tag))
    lines += [f".tran {step / 500:.4g} {(len(vecs) + 0.05) * step:.6g}", ".end"]      # past the last reading
    return "\n".join(lines) + "\n", reads, vecs


def function_misses(name: str, point: tuple, meas: dict, reads: list, vecs: list[dict], model, volts) -> list[str]:
    """The readings against ``model``'s function (func.judge: each output within 10 % of the rail
    the function asks for), each failure naming the cell and the point."""
    checks = [(m, o, func.eval_function(model.function[o], vecs[i]), i, tag, volts[o]) for m, o, i, tag in reads]
    return [f"{name} {point[0]} {point[1]} C: {b}" for b in func.judge(meas, checks)]


def function_check(out: Path, name: str, point: tuple, load_pf: float) -> dict:
    """The handed-over driver ``name`` (folder ``out``) simulated at ``point`` against the function
    of its ``<cell>.v``: dict(meas, reads, vecs, volts, misses); a view that is missing or cannot
    be read is a miss naming it."""
    try:
        model = verilog_model(view(out, f"{name}.v"), name)
        lib = read_lib(out, name, point)
        sub, ports = extracted(out, name)
        deck, reads, vecs = function_deck(sub, ports, lib, name, model, point, load_pf)
    except (ViewError, KeyError) as e:
        return dict(meas=None, reads=[], vecs=[], volts={}, misses=[f"{name}: {e}"])
    meas, volts = run_deck(deck), pin_volts(lib, name)
    return dict(meas=meas, reads=reads, vecs=vecs, volts=volts,
                misses=function_misses(name, point, meas, reads, vecs, model, volts))


# --- the CI's hand-overs -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def handovers(driver_loops, work) -> dict[str, Path]:
    """{cell: hand-over folder} of every converged loop."""
    return {n: work / "loops" / n for n in sorted(driver_loops) if driver_loops[n]["status"] == "converged"}


@pytest.fixture(scope="module")
def arcs(handovers, pool) -> dict[str, dict]:
    names = list(handovers)
    return dict(zip(names, pool.map(lambda n: arc_check(handovers[n], n), names)))


@pytest.fixture(scope="module")
def functions(handovers, pool) -> dict[tuple, dict]:
    jobs = [(n, p) for n in handovers for p in SLOW_POINTS]
    return dict(zip(jobs, pool.map(lambda j: function_check(handovers[j[0]], j[0], j[1],
                                                             CASES[j[0]].cl * 1e12), jobs)))


def test_every_converged_driver_is_checked(driver_loops, handovers, arcs, functions):
    """Every driver a loop handed over is checked (how many converge: tests/test_drivers.py)."""
    assert handovers and set(handovers) == {n for n, r in driver_loops.items() if r["status"] == "converged"}
    assert set(arcs) == set(handovers)
    assert set(functions) == {(n, p) for n in handovers for p in SLOW_POINTS}


def test_one_arc_of_every_driver_within_10_percent_of_its_liberty(arcs):
    """The driver spec's row: one arc of every generated driver re-simulated within
    10 % of its Liberty table (tt 27 C, off the grid)."""
    for n, r in arcs.items():
        if r["lib"] is not None:
            dev = deviations(r["lib"], n, r["slew"], r["load"], r["sim"])
            print(f"{n} at {r['slew']:.4g} ns, {r['load']:.4g} pF: "
                  + ", ".join(f"{k} {r['sim'][k]:.4g} ns {d:+.2f} %" for k, d in dev.items()))
    bad = [m for r in arcs.values() for m in r["misses"]]
    assert not bad, bad


def first(arcs) -> tuple[str, dict]:
    name = sorted(arcs)[0]
    return name, arcs[name]


@pytest.mark.parametrize("factor", [1 + TOL + 0.001, 1 - TOL - 0.001, 1 + TOL - 0.001, 1 - TOL + 0.001],
                         ids=["above-out", "below-out", "above-in", "below-in"])
@pytest.mark.parametrize("kind", liberty.TABLES)
def test_the_arc_check_just_past_its_tolerance(arcs, handovers, kind, factor):
    """One table of a copy of the first driver's Liberty scaled so that its value at the arc's
    point is ``factor`` times the simulation: 10.1 % off either way fails naming that table alone,
    9.9 % passes."""
    name, r = first(arcs)
    slew, load, sim = r["slew"], r["load"], r["sim"]
    text = view(handovers[name], lib_name(name, ARC_POINT))
    want = liberty.interpolate(*liberty.arc_tables(r["lib"], name)[kind], slew, load)
    lib = liberty.parse(liberty_damage.scale_table(text, name, "A", kind, factor * sim[kind] / want))
    assert liberty.interpolate(*liberty.arc_tables(lib, name)[kind], slew, load) == pytest.approx(factor * sim[kind],
                                                                                                  rel=1e-9)
    misses = arc_misses(lib, name, slew, load, sim)
    if abs(factor - 1) > TOL:
        assert len(misses) == 1 and misses[0].startswith(f"{name} {kind} at slew "), misses
    else:
        assert misses == [], misses


@pytest.mark.parametrize("factor", [1 + TOL + 0.001, 1 - TOL - 0.001, 1 + TOL - 0.001, 1 - TOL + 0.001],
                         ids=["above-out", "below-out", "above-in", "below-in"])
def test_the_table_gate_on_a_driver_liberty_just_past_its_tolerance(handovers, tmp_path, factor):
    """The library's table gate (tests/test_liberty_gate.py) on a driver's Liberty: one entry of
    each timing table scaled by ``factor`` fails naming that entry alone when 10.1 % off, passes
    at 9.9 %."""
    from test_liberty_gate import planted
    name = sorted(handovers)[0]
    text = view(handovers[name], lib_name(name, ARC_POINT))
    for kind, (i, j) in zip(liberty.TABLES, [(0, 0), (2, 1), (1, 2), (2, 2)]):
        misses, (s, l), v = planted((text, liberty.parse(text)), tmp_path, (name, "A", kind, i, j), factor)
        assert v != 0
        if abs(factor - 1) > TOL:
            assert misses == [misses[0]] and misses[0].startswith(
                f"{name} {kind} from A at slew {s:g} ns, load {l:g} pF: "), misses
        else:
            assert misses == [], misses


def test_the_arc_check_fails_without_its_inputs(arcs, handovers, tmp_path):
    """A Liberty not handed over or cut short, a table missing from it, the extracted bench not
    handed over, a failed measurement: each is a miss naming it."""
    name, r = first(arcs)
    src = handovers[name]
    lonely = tmp_path / "no_lib"
    lonely.mkdir()
    assert arc_check(lonely, name) == dict(slew=None, load=None, sim={}, lib=None,
                                           misses=[f"{name}: no_lib: {lib_name(name, ARC_POINT)} not handed over"])
    text = view(src, lib_name(name, ARC_POINT))
    (lonely / lib_name(name, ARC_POINT)).write_text(text[:len(text) // 2])           # cut short
    (miss,) = arc_check(lonely, name)["misses"]
    assert miss.startswith(f"{name}: {lib_name(name, ARC_POINT)}: liberty: "), miss
    (lonely / lib_name(name, ARC_POINT)).write_text(text)
    assert arc_check(lonely, name)["misses"] == [f"{name}: no_lib: signoff/{name}/tb/{name}_tb.gds not handed over"]
    lib = liberty.parse(liberty_damage.remove_table(text, name, "A", "fall_transition"))
    assert arc_misses(lib, name, r["slew"], r["load"], r["sim"]) == [f"{name}: no fall_transition table"]
    meas = {k: 1e-9 for k in ("a_up", "a_down", "y10_1", "y50_1", "y90_1", "y10_2", "y50_2", "y90_2")}
    meas.update(y_start=0.0, y_first=3.3, y_second=None)
    assert arc_figures(meas, 3.3) == ({}, ["measure y_second failed"])


def test_every_driver_matches_its_verilog_at_the_slow_corner(functions):
    """The driver spec's row: generated drivers checked against their Verilog at the slow corner
    (ss -40 C and ss 125 C)."""
    for (n, p), r in functions.items():
        if r["meas"] is not None:
            print(f"{n} {p[0]} {p[1]} C: Y " + ", ".join(f"{r['meas'].get(m):.3f}" for m, _, _, _ in r["reads"]) + " V")
    bad = [m for r in functions.values() for m in r["misses"]]
    assert not bad, bad


def test_an_inverted_verilog_fails_the_check_naming_the_cell(functions, handovers):
    """A copy of each driver's Verilog with Y's function inverted, judged on the same simulation:
    every vector fails, each failure naming the cell and the point."""
    for (n, p), r in functions.items():
        text = verilog_damage.invert_function(view(handovers[n], f"{n}.v"), "Y")
        bad = function_misses(n, p, r["meas"], r["reads"], r["vecs"], verilog_model(text, n), r["volts"])
        assert len(bad) == len(r["reads"]) and all(b.startswith(f"{n} {p[0]} {p[1]} C: vector ") for b in bad), bad


def test_the_function_check_fails_without_its_inputs(handovers, tmp_path):
    """A Verilog not handed over, one without Y's assignment, one of another module, a Liberty not
    handed over: each is a miss naming it."""
    name = sorted(handovers)[0]
    src, cl = handovers[name], CASES[name].cl * 1e12
    out = tmp_path / "copy"
    out.mkdir()
    point = SLOW_POINTS[-1]
    assert function_check(out, name, point, cl)["misses"] == [f"{name}: copy: {name}.v not handed over"]
    text = view(src, f"{name}.v")
    (out / f"{name}.v").write_text(verilog_damage.remove_assignment(text, "Y"))
    assert function_check(out, name, point, cl)["misses"] == [f"{name}: {name}.v: 0 assignments of output Y, not one"]
    (out / f"{name}.v").write_text(text.replace(f"module {name} (", f"module {name}_other (", 1))
    assert function_check(out, name, point, cl)["misses"] == [f"{name}: {name}.v: no module {name}"]
    (out / f"{name}.v").write_text(text)
    assert function_check(out, name, point, cl)["misses"] == [f"{name}: copy: {lib_name(name, point)} not handed over"]
