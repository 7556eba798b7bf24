"""Liberty (NLDM) writer and a small reader for our own checks.

Units: time ns, capacitance pF, voltage V, energy (internal power) pJ, leakage nW.
Thresholds: delay at 50 % of the swing, transitions 10-90 %.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from ..cells.base import CellDef
from ..spice.bench import leak_states
from ..tech import DOMAINS


def _num(x: float) -> str:
    s = f"{x:.4g}"
    return "0" if s in ("-0", "0") else s


def _vec(xs) -> str:
    return '"' + ", ".join(_num(x) for x in xs) + '"'


def table(kind: str, tmpl: str, slews, loads, grid: list[list[float]], ind: str) -> str:
    rows = ", \\\n".join(f"{ind}    " + _vec(r) for r in grid)
    return (f"{ind}{kind} ({tmpl}) {{\n{ind}  index_1 ({_vec(slews)});\n{ind}  index_2 ({_vec(loads)});\n"
            f"{ind}  values ( \\\n{rows} \\\n{ind}  );\n{ind}}}\n")


# ---- leakage against the bench's resolution -----------------------------------------------
# Every leakage written is a supply current read on a DC operating point of the extracted cell,
# one per input state (spice.bench.leak_deck: .meas dc FIND i(V...) of a two-point .dc sweep), times
# the supply's voltage.  ngspice resolves a current to its absolute current tolerance, abstol.  The
# leakage deck sets no option, and the kit's .spiceinit it runs beside sets none; so ngspice's
# default holds, 1 pA (ngspice User's Manual, simulator options: ABSTOL).  tests/test_leakage.py
# reads the deck's options and holds them to this value.
NGSPICE_ABSTOL = 1e-12                                                   # A
SUPPLY_VOLTS = {d.supply.lower(): d.vdd for d in DOMAINS.values()}       # "vdd" 1.2 V, "vddh" 3.3 V


def leak_resolution_nw(supplies) -> float:
    """The bench's resolution (nW) of a leakage that sums the powers drawn from ``supplies``
    ("vdd", "vddh"): abstol times each supply's voltage."""
    return NGSPICE_ABSTOL * sum(SUPPLY_VOLTS[s] for s in supplies) * 1e9


class LeakageError(ValueError):
    """A leakage reading below zero beyond the bench's resolution, or not a number."""


def leak_site(cell: str, what: str, corner: str, temp: float) -> str:
    """Where a leakage reading was taken, as its error names it."""
    return f"{cell} {what} at {corner} {_num(temp)} C"


def leakage_nw(reading: float, resolution: float, where: str) -> float:
    """The leakage (nW) written for a ``reading`` (nW): the reading itself when it exceeds the
    bench's ``resolution``; the resolution when the reading lies within it (from -resolution to
    +resolution: below what the bench resolves, as the library's comment says).  A reading below
    zero beyond the resolution, or not a number, is an error naming ``where`` (leak_site)."""
    if not math.isfinite(reading):
        raise LeakageError(f"{where}: leakage reading {reading} is not a number")
    if reading < -resolution:
        raise LeakageError(f"{where}: leakage reading {reading:.4g} nW is below zero beyond the bench's "
                           f"resolution {resolution:.4g} nW (ngspice abstol {NGSPICE_ABSTOL:g} A times the "
                           f"supply voltage)")
    return max(reading, resolution)


def leakage_comment() -> str:
    """The library comment's words on leakage: which value stands for a reading below what the
    bench resolves, what the resolution is and where it comes from."""
    r = {k: _num(leak_resolution_nw(k)) for k in (("vdd",), ("vddh",), tuple(SUPPLY_VOLTS))}
    return (f"leakage: a value equal to the bench resolution stands for a reading below what the bench "
            f"resolves (within plus or minus the resolution); the resolution is ngspice's current "
            f"tolerance abstol, {NGSPICE_ABSTOL * 1e12:g} pA (no deck sets it, the default), times the "
            f"supply voltage: {r[('vdd',)]} nW on VDD, {r[('vddh',)]} nW on VDDH, {r[tuple(SUPPLY_VOLTS)]} nW "
            f"where a value sums both supplies (cell_leakage_power, and the groups of all but the level shifters)")


def header(name: str, corner: str, temp: float, templates: dict) -> str:
    h = [f"library ({name}) {{",
         '  comment : "ig-taperloop row library, characterised from extracted netlists (klayout-pex 2.5D) '
         f'with ngspice; {leakage_comment()}";',
         "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  current_unit : "1mA";', '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);",
         '  pulling_resistance_unit : "1kohm";',
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 10;", "  slew_upper_threshold_pct_rise : 90;",
         "  slew_lower_threshold_pct_fall : 10;", "  slew_upper_threshold_pct_fall : 90;",
         "  slew_derate_from_library : 1;",
         "  nom_process : 1;", f"  nom_temperature : {_num(temp)};", "  nom_voltage : 1.2;",
         "  voltage_map (VDD, 1.2);", "  voltage_map (VDDH, 3.3);", "  voltage_map (VSS, 0);",
         f"  operating_conditions ({corner}_{_num(temp)}C) {{", "    process : 1;",
         f"    temperature : {_num(temp)};", "    voltage : 1.2;", "  }",
         f"  default_operating_conditions : {corner}_{_num(temp)}C;",
         "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
         "  default_leakage_power_density : 0;", "  default_max_transition : 5;"]
    for t, (slews, loads) in templates.items():
        for kind in ("lu_table_template", "power_lut_template"):
            pre = "" if kind == "lu_table_template" else "p_"
            h += [f"  {kind} ({pre}{t}) {{", "    variable_1 : input_transition_time;" if pre else
                  "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({_vec(slews)});", f"    index_2 ({_vec(loads)});", "  }"]
    return "\n".join(h) + "\n"


def pg_pins(c: CellDef) -> str:
    out = []
    for p, t in (("VDD", "primary_power"), ("VDDH", "primary_power"), ("VSS", "primary_ground")):
        out.append(f"    pg_pin ({p}) {{\n      pg_type : {t};\n      voltage_name : {p};\n    }}\n")
    return "".join(out)


LS_RANGES = {"lv": (1.08, 1.32), "hv": (3.0, 3.6)}


def _mean(xs: list[float]) -> float:
    return sum(xs) / len(xs)


def leak_when(c: CellDef, state: tuple[int, ...]) -> str:
    """The ``when`` of an input state (levels in ``c.inputs``' order): "!A & EN" for (0, 1)."""
    return " & ".join(p if level else f"!{p}" for p, level in zip(c.inputs, state))


def _leak_power_nw(amps: dict[str, float], supplies) -> float:
    """The power (nW) drawn from ``supplies`` at the currents ``amps`` {supply: A}."""
    return sum(amps[s] * SUPPLY_VOLTS[s] for s in supplies) * 1e9


def _leakage_groups(c: CellDef, leakage: dict, sup: str, *, corner: str, temp: float) -> list[str]:
    """One group per input state, its value the power the supplies read at that state sum to; a
    level shifter's per supply.  Each value held to the bench's resolution (leakage_nw)."""
    out = []
    for state in leak_states(c.inputs):
        amps, when = leakage[state], leak_when(c, state)
        pins = [(s, [s.lower()]) for s in ("VDD", "VDDH")] if is_shifter(c) else [(sup, sorted(amps))]
        for pin, supplies in pins:
            where = leak_site(c.name, f'leakage when "{when}" on {pin}', corner, temp)
            val = leakage_nw(_leak_power_nw(amps, supplies), leak_resolution_nw(supplies), where)
            out.append(f'    leakage_power () {{\n      when : "{when}";\n      value : {_num(val)};\n'
                       f'      related_pg_pin : {pin};\n    }}')
    return out


def cell_leakage_nw(cell: str, leakage: dict, *, corner: str, temp: float) -> float:
    """cell_leakage_power of ``cell``: the mean over its input states of the power every supply
    read sums to, held to the bench's resolution (leakage_nw)."""
    supplies = sorted({s for amps in leakage.values() for s in amps})
    reading = _mean([_leak_power_nw(amps, supplies) for amps in leakage.values()])
    return leakage_nw(reading, leak_resolution_nw(supplies), leak_site(cell, "cell_leakage_power", corner, temp))


def check_states(c: CellDef, leakage: dict) -> None:
    """Every input state of ``c`` read, and no other: a state left out would be a Liberty without
    its group."""
    want = leak_states(c.inputs)
    if sorted(leakage) != want:
        raise ValueError(f"{c.name}: leakage read at states {sorted(leakage)}, its inputs "
                         f"{', '.join(c.inputs) or 'none'} have {want}")


def is_shifter(c: CellDef) -> bool:
    """Level shifters, and generated drivers whose input and output domains differ."""
    return c.family == "ls" or (c.family == "drv" and c.domain_of(c.inputs[0]) != c.domain_of(c.outputs[0]))


def liberty_function(expr: str) -> str:
    return expr.replace("~", "!")


def index_top(index) -> float:
    """The greatest value a table index covers: an input pin's max_transition (the slews), an
    output pin's max_capacitance (the loads)."""
    return max(index)


def logic_cell(c: CellDef, arcs, slews, loads, tmpl: str, *, corner: str, temp: float, leakage: dict) -> str:
    """``arcs``: the table points of the single input, or {input pin: points} (other inputs
    held high while one switches); ``leakage``: {input state: {supply: current drawn (A)}} at
    every input state (spice.bench.leak_results: a DC operating point per state); ``corner`` and
    ``temp``: where they were taken (a leakage reading the bench cannot stand behind is an error
    naming them)."""
    if not isinstance(arcs, dict):
        arcs = {c.inputs[0]: arcs}
    (y,) = c.outputs
    din, dout = c.domain_of(c.inputs[0]), c.domain_of(y)
    sup, sup_in = DOMAINS[dout].supply, DOMAINS[din].supply
    vsup = DOMAINS[dout].vdd
    iso = is_shifter(c) and len(c.inputs) > 1
    check_states(c, leakage)
    cell_leak = cell_leakage_nw(c.name, leakage, corner=corner, temp=temp)
    ls = []
    if is_shifter(c):
        ls = ["    is_level_shifter : true;",
              f"    level_shifter_type : {'LH' if DOMAINS[dout].vdd > DOMAINS[din].vdd else 'HL'};",
              f"    input_voltage_range ({_num(LS_RANGES[din][0])}, {_num(LS_RANGES[din][1])});",
              f"    output_voltage_range ({_num(LS_RANGES[dout][0])}, {_num(LS_RANGES[dout][1])});"]
    if iso:
        ls.append("    is_isolation_cell : true;")
    lines = [f"  cell ({c.name}) {{", f"    area : {_num(c.area)};"] + ls + [
        f"    cell_leakage_power : {_num(cell_leak)};", pg_pins(c).rstrip("\n")]
    lines += _leakage_groups(c, leakage, sup, corner=corner, temp=temp)
    for a, pts in arcs.items():
        cin = sum(p["cin"] for p in pts) / len(pts) * 1e12
        lines += [f"    pin ({a}) {{", "      direction : input;", f"      capacitance : {_num(cin)};",
                  f"      rise_capacitance : {_num(cin)};", f"      fall_capacitance : {_num(cin)};",
                  f"      max_transition : {_num(index_top(slews))};"]
        if is_shifter(c):
            lines += ["      level_shifter_data_pin : true;",
                      f"      input_voltage_range ({_num(LS_RANGES[din][0])}, {_num(LS_RANGES[din][1])});"]
        if iso:
            lines.append("      isolation_cell_enable_pin : true;" if a == "EN" else "      isolation_cell_data_pin : true;")
        lines += [f"      related_power_pin : {sup_in};", "      related_ground_pin : VSS;", "    }"]
    fn = liberty_function(c.function[y])
    lines += [f"    pin ({y}) {{", "      direction : output;", f'      function : "{fn}";',
              f"      max_capacitance : {_num(index_top(loads))};"]
    if is_shifter(c):
        lines.append(f"      output_voltage_range ({_num(LS_RANGES[dout][0])}, {_num(LS_RANGES[dout][1])});")
    lines += [f"      related_power_pin : {sup};", "      related_ground_pin : VSS;"]
    body = "\n".join(lines) + "\n"
    ind = "        "
    pos_all = not c.function[y].startswith("~")
    for a, pts in arcs.items():
        grid = lambda key, scale=1.0: [[p[key] * scale for p in pts[i * len(loads):(i + 1) * len(loads)]]
                                       for i in range(len(slews))]
        body += "      timing () {\n" + f'        related_pin : "{a}";\n' + \
            f"        timing_sense : {'positive_unate' if pos_all else 'negative_unate'};\n" + \
            "        timing_type : combinational;\n"
        body += table("cell_rise", tmpl, slews, loads, grid("cell_rise", 1e9), ind)
        body += table("rise_transition", tmpl, slews, loads, grid("rise_transition", 1e9), ind)
        body += table("cell_fall", tmpl, slews, loads, grid("cell_fall", 1e9), ind)
        body += table("fall_transition", tmpl, slews, loads, grid("fall_transition", 1e9), ind)
        body += "      }\n"
    for a, pts in arcs.items():
        grid = lambda key, scale=1.0: [[p[key] * scale for p in pts[i * len(loads):(i + 1) * len(loads)]]
                                       for i in range(len(slews))]
        loadsq = [[l * vsup ** 2 for l in loads] for _ in slews]
        e_rise = [[e - q for e, q in zip(er, lq)] for er, lq in zip(grid("e_rise", 1e12), loadsq)]
        body += "      internal_power () {\n" + f'        related_pin : "{a}";\n' + \
            f"        related_pg_pin : {sup};\n"
        body += table("rise_power", "p_" + tmpl, slews, loads, e_rise, ind)
        body += table("fall_power", "p_" + tmpl, slews, loads, grid("e_fall", 1e12), ind)
        body += "      }\n"
    body += "    }\n  }\n"
    return body


def static_cell(c: CellDef, leak_nw: float, tie_level: str | None = None) -> str:
    s = [f"  cell ({c.name}) {{", f"    area : {_num(c.area)};"]
    if c.family == "fill":
        s.append("    is_filler_cell : true;")
    elif c.family == "tap":
        s.append("    is_tap_cell : true;")
    elif c.family == "decap":
        s.append("    is_decap_cell : true;")
    s.append(f"    cell_leakage_power : {_num(leak_nw)};")
    s.append(pg_pins(c).rstrip("\n"))
    if tie_level is not None:
        sup = DOMAINS[c.domain].supply
        s += ["    pin (Y) {", "      direction : output;", f'      function : "{tie_level}";',
              f"      related_power_pin : {sup};", "      related_ground_pin : VSS;", "    }"]
    s.append("  }")
    return "\n".join(s) + "\n"


# ---- a small reader ------------------------------------------------------------------
_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind: str, args: list[str]):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []

    def find(self, kind: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def __repr__(self):
        return f"Group({self.kind} {self.args})"


def _line(text: str, pos: int) -> int:
    return text.count("\n", 0, pos) + 1


def _tokens(text: str):
    """(token, line) of the text; a character that starts no token (e.g. an unclosed quote) is an
    error naming its line."""
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"liberty: cannot read line {_line(text, pos)}: {text[pos:pos + 40].strip()!r}")
        if m.group(1) or m.group(4):
            pos = m.end()
            continue
        tok = m.group(2) or m.group(3) or m.group(5)
        if tok:
            yield tok, _line(text, m.end())
        pos = m.end()


_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*$")
_PUNCT = set("{}();:,")


def parse(text: str) -> Group:
    """Parse Liberty text into groups and attributes; raises ValueError naming the line and the
    groups it is in on a syntax fault: a statement that does not parse, the text ending inside a
    group (a file cut short), no library group; and on arc faults (check_arcs)."""
    toks = list(_tokens(text))
    i = 0
    inside: list[str] = []            # the groups open at token i, outermost first

    def fault(what: str) -> ValueError:
        line = f"line {toks[i][1]}" if i < len(toks) else "the end of the text"
        return ValueError(f"liberty: {what} at {line}" + (f", in {' > '.join(inside)}" if inside else ""))

    def at() -> str:
        """The token at i; the text ending before it is a fault naming the open groups."""
        if i >= len(toks):
            raise fault("the text ends inside a statement or group (cut short?)")
        return toks[i][0]

    def expect(t):
        nonlocal i
        if at() != t:
            raise fault(f"expected {t!r}, got {at()!r}")
        i += 1

    def statement(parent: Group):
        nonlocal i
        name = at()
        if not _NAME.match(name):
            raise fault(f"{name!r} where a statement should begin")
        i += 1
        if at() == ":":
            i += 1
            val = at()
            if val in _PUNCT:
                raise fault(f"no value for {name}")
            i += 1
            expect(";")
            parent.attrs[name] = val.strip('"')
            return
        expect("(")
        args = []
        while at() != ")":
            if at() in _PUNCT - {","}:
                raise fault(f"{at()!r} among the arguments of {name}")
            if at() != ",":
                args.append(at().strip('"'))
            i += 1
        expect(")")
        if i < len(toks) and toks[i][0] == "{":
            i += 1
            g = Group(name, args)
            inside.append(f"{name} ({', '.join(args)})")
            while at() != "}":
                statement(g)
            expect("}")
            inside.pop()
            parent.groups.append(g)
        else:
            expect(";")
            parent.attrs.setdefault(name, [])
            if isinstance(parent.attrs[name], list):
                parent.attrs[name].append(args)
            else:
                parent.attrs[name] = [args]

    root = Group("root", [])
    while i < len(toks):
        statement(root)
    libs = root.find("library")
    if len(libs) != 1:
        raise ValueError(f"liberty: {len(libs)} library groups, not one" + (" (an empty text?)" if not toks else ""))
    bad = check_arcs(libs[0])
    if bad:
        raise ValueError("liberty: " + "; ".join(bad[:5]) + (f" (+{len(bad) - 5} more)" if len(bad) > 5 else ""))
    return libs[0]


def read(path) -> Group:
    """The Liberty file at ``path``, parsed (parse); a file that is not there is an error naming it."""
    p = Path(path)
    if not p.is_file():
        raise ValueError(f"liberty: no file {p}")
    return parse(p.read_text())


def _numbers(g: Group, attr: str, where: str, bad: list[str]) -> list[list[float]] | None:
    """The rows of numbers of ``g``'s complex attribute ``attr`` (index_1, values, ...); None, and
    a fault in ``bad`` naming ``where``, when one is not a number."""
    try:
        return [floats([r]) for r in g.attrs[attr][0]]
    except ValueError as e:
        bad.append(f"{where} {attr}: {e}")
        return None


def _arc_tables_fit(where: str, arc: Group, tmpl: dict, bad: list[str]) -> None:
    """Faults of the tables of one timing or internal_power group: a table without values, a
    value or index that is not a number, values that do not fit their indices."""
    for t in arc.groups:
        at = f"{where} {t.kind}"
        if "values" not in t.attrs:
            bad.append(f"{at}: no values")
            continue
        src = t if "index_1" in t.attrs else tmpl.get(t.args[0] if t.args else "")
        if src is None or "index_1" not in src.attrs:
            bad.append(f"{at}: no index_1 and no template")
            continue
        i1 = _numbers(src, "index_1", at, bad)
        i2 = _numbers(src, "index_2", at, bad) if "index_2" in src.attrs else [[]]
        rows = _numbers(t, "values", at, bad)
        if i1 is None or i2 is None or rows is None:
            continue
        n1, n2 = len(i1[0]), len(i2[0]) if "index_2" in src.attrs else None
        want = (n1, n2) if n2 is not None else (1, n1)
        if len(rows) != want[0] or any(len(r) != want[1] for r in rows):
            bad.append(f"{at}: values {len(rows)} x {sorted({len(r) for r in rows})} "
                       f"do not fit indices {want[0]} x {want[1]}")


def _missing_arcs(cname: str, pin: Group, inputs: set[str], bad: list[str]) -> None:
    """An output pin whose function names an input it has no timing arc from (one table
    missing from an arc is table_misses' to name, against its reference)."""
    related = {r for t in pin.find("timing") for r in str(t.attrs.get("related_pin", "")).split()}
    named = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", str(pin.attrs.get("function", "")))) & inputs
    for a in sorted(named - related):
        bad.append(f"{cname}/{pin.args[0] if pin.args else '?'}: no timing arc from {a}, which its function names")


def check_arcs(lib: Group) -> list[str]:
    """Arc faults OpenSTA reads with a warning only (and then times the design without them):
    a ``related_pin`` that is not a pin of its cell, a table whose values do not fit its
    indices (the table's own index_1/index_2, else its template's), a table without values or
    with a value or index that is not a number, an output without an arc from an input its
    function names."""
    tmpl = {g.args[0]: g for k in ("lu_table_template", "power_lut_template") for g in lib.find(k) if g.args}
    bad = []
    for name, t in tmpl.items():
        for attr in ("index_1", "index_2", "index_3"):
            if attr in t.attrs:
                _numbers(t, attr, f"template {name}", bad)
    for cell in lib.find("cell"):
        cname = cell.args[0] if cell.args else "?"
        pins = {p.args[0] for p in cell.find("pin") if p.args}
        inputs = {p.args[0] for p in cell.find("pin") if p.args and p.attrs.get("direction") == "input"}
        for pin in cell.find("pin"):
            where = f"{cname}/{pin.args[0] if pin.args else '?'}"
            for arc in pin.find("timing") + pin.find("internal_power"):
                for r in str(arc.attrs.get("related_pin", "")).split():
                    if r not in pins:
                        bad.append(f"{where} {arc.kind}: related_pin {r} is not a pin of {cname}")
                _arc_tables_fit(where, arc, tmpl, bad)
            _missing_arcs(cname, pin, inputs, bad)
    return bad


def floats(args: list[str]) -> list[float]:
    return [float(x) for a in args for x in a.replace(",", " ").split()]


def table_of(g: Group) -> tuple[list[float], list[float], list[list[float]]]:
    i1 = floats(g.attrs["index_1"][0])
    i2 = floats(g.attrs["index_2"][0])
    rows = [floats([r]) for r in g.attrs["values"][0]]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise ValueError(f"liberty: table {g.kind} shape {len(rows)} x ? does not match its indices")
    return i1, i2, rows


def interpolate(i1, i2, rows, x: float, y: float) -> float:
    """Bilinear interpolation (extrapolating linearly from the edge segments), as STA tools do."""
    def seg(ix, v):
        for k in range(len(ix) - 2):
            if v < ix[k + 1]:
                return k
        return len(ix) - 2
    a, b = seg(i1, x), seg(i2, y)
    x0, x1, y0, y1 = i1[a], i1[a + 1], i2[b], i2[b + 1]
    tx, ty = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    q = rows
    return (q[a][b] * (1 - tx) * (1 - ty) + q[a + 1][b] * tx * (1 - ty) +
            q[a][b + 1] * (1 - tx) * ty + q[a + 1][b + 1] * tx * ty)


# ---- checks over parsed libraries -------------------------------------------------------
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arc_tables(lib: Group, cell: str, related: str | None = None) -> dict:
    """{table kind: (index_1, index_2, values)} of the cell's timing arc from ``related``
    (default: the first arc)."""
    c = lib.find("cell", cell)
    if not c:
        raise KeyError(f"{cell} not in library {lib.args}")
    out = {}
    for pin in c[0].find("pin"):
        for t in pin.find("timing"):
            if related is not None and t.attrs.get("related_pin") != related:
                continue
            for kind in TABLES:
                g = t.find(kind)
                if g and kind not in out:
                    out[kind] = table_of(g[0])
    return out


def diff_libs(a: str, b: str) -> list[str]:
    """Differences between two Liberty texts, by cell and table (for readable failures)."""
    la, lb = parse(a), parse(b)
    out = []
    ca = {g.args[0]: g for g in la.find("cell")}
    cb = {g.args[0]: g for g in lb.find("cell")}
    for n in sorted(set(ca) ^ set(cb)):
        out.append(f"cell {n} only in one library")
    for n in sorted(set(ca) & set(cb)):
        ta, tb = arc_tables(la, n), arc_tables(lb, n)
        for k in sorted(set(ta) | set(tb)):
            if ta.get(k) != tb.get(k):
                out.append(f"{n} {k} differs")
        if ca[n].attrs != cb[n].attrs:
            out.append(f"{n} attributes differ")
    if not out and a != b:
        out.append("texts differ outside the timing tables")
    return out


# ---- the tables against reference values ------------------------------------------------
# The library's stated accuracy: every table entry within 10 % of a simulation of the extracted
# cell at the same grid point, relative to the simulated value (the off-grid check of the
# tables holds the interpolated value to the same figure).
TABLE_TOLERANCE = 0.10
POWER_TABLES = ("rise_power", "fall_power")


def table_points(lib: Group, cell: str) -> dict:
    """Every entry of the cell's tables: {(related pin, table kind): {(slew, load): value}}, the
    timing tables (TABLES) and the internal power tables (POWER_TABLES) of every arc."""
    c = lib.find("cell", cell)
    if not c:
        raise KeyError(f"{cell} not in library {lib.args}")
    out = {}
    for pin in c[0].find("pin"):
        for arc, kinds in [(t, TABLES) for t in pin.find("timing")] + \
                [(t, POWER_TABLES) for t in pin.find("internal_power")]:
            rel = arc.attrs.get("related_pin")
            for kind in kinds:
                for g in arc.find(kind):
                    i1, i2, rows = table_of(g)
                    out[(rel, kind)] = {(s, l): v for s, row in zip(i1, rows) for l, v in zip(i2, row)}
    return out


def _grid_key(entries: dict, point: tuple) -> tuple | None:
    """The table's grid point equal to ``point`` (to float noise), or None."""
    for k in entries:
        if all(abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-12) for a, b in zip(k, point)):
            return k
    return None


def table_misses(lib: Group, cell: str, reference: dict, tol: float = TABLE_TOLERANCE) -> list[str]:
    """The entries of ``cell``'s tables farther than ``tol`` (relative to the reference) from the
    reference values given at the same grid points, ``reference`` shaped as ``table_points``
    returns; a reference value with no table entry at its point is a miss too, and so is an
    empty reference (nothing compared is nothing shown)."""
    have = table_points(lib, cell)
    if not any(reference.values()):
        return [f"{cell}: no reference values to compare the tables with"]
    bad = []
    for (rel, kind), ref in sorted(reference.items(), key=lambda kv: (str(kv[0][0]), kv[0][1])):
        entries = have.get((rel, kind))
        if entries is None:
            bad.append(f"{cell} {kind} from {rel}: no such table")
            continue
        for point, want in sorted(ref.items()):
            k = _grid_key(entries, point)
            where = f"{cell} {kind} from {rel} at slew {point[0]:g} ns, load {point[1]:g} pF"
            if k is None:
                bad.append(f"{where}: not a grid point of the table")
            elif abs(entries[k] - want) > tol * abs(want):
                bad.append(f"{where}: {entries[k]:.4g}, reference {want:.4g} "
                           f"({(entries[k] / want - 1) * 100 if want else float('inf'):+.1f} %, limit {tol * 100:g} %)")
    return bad

