"""Liberty (NLDM) writer and a small reader for our own checks.

Units: time ns, capacitance pF, voltage V, energy (internal power) pJ, leakage nW.
Thresholds: delay at 50 % of the swing, transitions 10-90 %.
"""
from __future__ import annotations

import re

from ..cells.base import CellDef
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


def header(name: str, corner: str, temp: float, templates: dict) -> str:
    h = [f"library ({name}) {{",
         '  comment : "ig-taperloop row library, characterised from extracted netlists (klayout-pex 2.5D) with ngspice";',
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


def _leakage_groups(c: CellDef, a: str, pts: list[dict], sup: str, held: str = "",
                    skip_high: bool = False) -> list[str]:
    """One group per state of input ``a`` (other inputs as ``held``, e.g. " & EN"); a level
    shifter's per supply."""
    out = []
    states = [(f"!{a}{held}", "leak_in_low", "i_low")]
    if not skip_high:
        states.append((f"{a}{held}", "leak_in_high", "i_high"))
    for when, key, ikey in states:
        if is_shifter(c):
            for s, v in (("VDD", 1.2), ("VDDH", 3.3)):
                val = sum(p[ikey].get(s.lower(), 0.0) for p in pts) / len(pts) * v * 1e9
                out.append(f'    leakage_power () {{\n      when : "{when}";\n      value : {_num(max(val, 0.0))};\n'
                           f'      related_pg_pin : {s};\n    }}')
        else:
            val = sum(p[key] for p in pts) / len(pts) * 1e9
            out.append(f'    leakage_power () {{\n      when : "{when}";\n      value : {_num(max(val, 0.0))};\n'
                       f'      related_pg_pin : {sup};\n    }}')
    return out


def is_shifter(c: CellDef) -> bool:
    """Level shifters, and generated drivers whose input and output domains differ."""
    return c.family == "ls" or (c.family == "drv" and c.domain_of(c.inputs[0]) != c.domain_of(c.outputs[0]))


def liberty_function(expr: str) -> str:
    return expr.replace("~", "!")


def held_condition(c: CellDef, pin: str) -> str:
    """The other inputs' states while ``pin``'s arc is measured: all held at 1."""
    return "".join(f" & {o}" for o in c.inputs if o != pin)


def index_top(index) -> float:
    """The greatest value a table index covers: an input pin's max_transition (the slews), an
    output pin's max_capacitance (the loads)."""
    return max(index)


def logic_cell(c: CellDef, arcs, slews, loads, tmpl: str) -> str:
    """``arcs``: the table points of the single input, or {input pin: points} (other inputs
    held high while one switches)."""
    if not isinstance(arcs, dict):
        arcs = {c.inputs[0]: arcs}
    (y,) = c.outputs
    din, dout = c.domain_of(c.inputs[0]), c.domain_of(y)
    sup, sup_in = DOMAINS[dout].supply, DOMAINS[din].supply
    vsup = DOMAINS[dout].vdd
    iso = is_shifter(c) and len(c.inputs) > 1
    leak_states = []
    for i, (a, pts) in enumerate(arcs.items()):
        leak_states += [p["leak_in_low"] for p in pts] if i else \
            [p["leak_in_low"] for p in pts] + [p["leak_in_high"] for p in pts]
    leak = sum(leak_states) / len(leak_states) * 1e9 if len(arcs) > 1 else \
        (sum(p["leak_in_low"] for p in arcs[c.inputs[0]]) + sum(p["leak_in_high"] for p in arcs[c.inputs[0]])) \
        / len(arcs[c.inputs[0]]) / 2 * 1e9
    ls = []
    if is_shifter(c):
        ls = ["    is_level_shifter : true;",
              f"    level_shifter_type : {'LH' if DOMAINS[dout].vdd > DOMAINS[din].vdd else 'HL'};",
              f"    input_voltage_range ({_num(LS_RANGES[din][0])}, {_num(LS_RANGES[din][1])});",
              f"    output_voltage_range ({_num(LS_RANGES[dout][0])}, {_num(LS_RANGES[dout][1])});"]
    if iso:
        ls.append("    is_isolation_cell : true;")
    lines = [f"  cell ({c.name}) {{", f"    area : {_num(c.area)};"] + ls + [
        f"    cell_leakage_power : {_num(max(0.0, leak))};", pg_pins(c).rstrip("\n")]
    for i, (a, pts) in enumerate(arcs.items()):
        lines += _leakage_groups(c, a, pts, sup, held_condition(c, a), skip_high=i > 0)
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


def _tokens(text: str):
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"liberty: cannot read at offset {pos}: {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        tok = m.group(2) or m.group(3) or m.group(5)
        if tok:
            yield tok


def parse(text: str) -> Group:
    """Parse Liberty text into groups and attributes; raises ValueError on syntax faults."""
    toks = list(_tokens(text))
    i = 0

    def expect(t):
        nonlocal i
        if i >= len(toks) or toks[i] != t:
            got = toks[i] if i < len(toks) else "end of file"
            raise ValueError(f"liberty: expected {t!r}, got {got!r} (token {i})")
        i += 1

    def statement(parent: Group):
        nonlocal i
        name = toks[i]
        i += 1
        if toks[i] == ":":
            i += 1
            val = toks[i]
            i += 1
            expect(";")
            parent.attrs[name] = val.strip('"')
            return
        expect("(")
        args = []
        while toks[i] != ")":
            if toks[i] != ",":
                args.append(toks[i].strip('"'))
            i += 1
        expect(")")
        if i < len(toks) and toks[i] == "{":
            i += 1
            g = Group(name, args)
            while toks[i] != "}":
                statement(g)
            expect("}")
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
        raise ValueError("liberty: expected exactly one library group")
    bad = check_arcs(libs[0])
    if bad:
        raise ValueError("liberty: " + "; ".join(bad[:5]) + (f" (+{len(bad) - 5} more)" if len(bad) > 5 else ""))
    return libs[0]


def check_arcs(lib: Group) -> list[str]:
    """Arc faults OpenSTA reads with a warning only (and then times the design without them):
    a ``related_pin`` that is not a pin of its cell, a table whose values do not fit its
    indices (the table's own index_1/index_2, else its template's)."""
    tmpl = {g.args[0]: g for k in ("lu_table_template", "power_lut_template") for g in lib.find(k) if g.args}
    bad = []
    for cell in lib.find("cell"):
        cname = cell.args[0] if cell.args else "?"
        pins = {p.args[0] for p in cell.find("pin") if p.args}
        for pin in cell.find("pin"):
            where = f"{cname}/{pin.args[0] if pin.args else '?'}"
            for arc in pin.find("timing") + pin.find("internal_power"):
                for r in str(arc.attrs.get("related_pin", "")).split():
                    if r not in pins:
                        bad.append(f"{where} {arc.kind}: related_pin {r} is not a pin of {cname}")
                for t in arc.groups:
                    if "values" not in t.attrs:
                        continue
                    src = t if "index_1" in t.attrs else tmpl.get(t.args[0] if t.args else "")
                    if src is None or "index_1" not in src.attrs:
                        bad.append(f"{where} {t.kind}: no index_1 and no template")
                        continue
                    n1 = len(floats(src.attrs["index_1"][0]))
                    n2 = len(floats(src.attrs["index_2"][0])) if "index_2" in src.attrs else None
                    rows = [floats([r]) for r in t.attrs["values"][0]]
                    want = (n1, n2) if n2 is not None else (1, n1)
                    if len(rows) != want[0] or any(len(r) != want[1] for r in rows):
                        bad.append(f"{where} {t.kind}: values {len(rows)} x {sorted({len(r) for r in rows})} "
                                   f"do not fit indices {want[0]} x {want[1]}")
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

