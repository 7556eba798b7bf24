"""Every least / greatest in ``taperloop/`` is accounted for.  An ``ast`` scan finds each call of
``min`` / ``max`` (the builtins, also passed as a value), numpy's ``min``, ``max``, ``amin``, ``amax``,
``minimum``, ``maximum``, ``nanmin``, ``nanmax``, ``argmin``, ``argmax`` (and ``np.minimum.reduceat``
and the like), the ``.min()`` / ``.max()`` / ``.argmin()`` / ``.argmax()`` methods and
``sorted(...)[0]`` / ``sorted(...)[-1]``, wherever they stand (comprehensions and lambdas too).  Each
site is keyed by its file, the qualified name of the function (or class) it lies in, its kind and
its place among the sites of that kind in that function (``taperloop/size.py::pvt_spread::max#0``):
no line numbers, so an edit elsewhere in the file moves nothing.

SITES maps every key to the test that holds it on unequal inputs in both orders (a swap of min and
max there fails it: ``tests/test_worst.py::test_...``), or to the reason it is neither judged,
reported nor written (one of REASONS).  A site that decides a verdict, a window, a Liberty index or
entry, or a reported figure has a test.  A new site without an entry fails here, as does an entry
whose site is gone or whose test does not exist; the scan is shown to catch a ``max(`` planted in a
copy of a module (tests/damage/minmax.py)."""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

from damage import minmax

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "taperloop"

BUILTINS = {"min", "max"}
NUMPY_NAMES = {"min", "max", "amin", "amax", "minimum", "maximum", "nanmin", "nanmax", "argmin", "argmax",
               "nanargmin", "nanargmax"}
METHODS = {"min", "max", "argmin", "argmax"}


# ---- the scan --------------------------------------------------------------------------------

def dotted(node: ast.AST) -> str | None:
    """``np.minimum.reduceat`` for the attribute chain of a name; None for anything else."""
    parts = []
    while isinstance(node, ast.Attribute):
        parts.append(node.attr)
        node = node.value
    if not isinstance(node, ast.Name):
        return None
    return ".".join([node.id] + parts[::-1])


def call_kind(call: ast.Call) -> str | None:
    """The kind of least / greatest a call is (``max``, ``np.maximum``, ``.min()``), or None."""
    f = call.func
    if isinstance(f, ast.Name):
        return f.id if f.id in BUILTINS else None
    if not isinstance(f, ast.Attribute):
        return None
    name = dotted(f)
    parts = name.split(".") if name else []
    if parts and parts[0] in ("np", "numpy"):
        return name if any(p in NUMPY_NAMES for p in parts[1:]) else None
    return f".{f.attr}()" if f.attr in METHODS else None


def sorted_end(node: ast.Subscript) -> str | None:
    """``sorted[0]`` / ``sorted[-1]`` for ``sorted(...)[0]`` / ``sorted(...)[-1]``, else None."""
    v = node.value
    if not (isinstance(v, ast.Call) and isinstance(v.func, ast.Name) and v.func.id == "sorted"):
        return None
    try:
        end = ast.literal_eval(node.slice)
    except ValueError:
        return None
    return f"sorted[{end}]" if end in (0, -1) else None


class _Scan(ast.NodeVisitor):
    """The least / greatest sites of one module: (scope, kind, line, column, node)."""

    def __init__(self):
        self.scope: list[str] = []
        self.found: list[tuple] = []

    def _add(self, node: ast.AST, kind: str):
        self.found.append((".".join(self.scope) or "<module>", kind, node.lineno, node.col_offset, node))

    def _scoped(self, node):
        self.scope.append(node.name)
        self.generic_visit(node)
        self.scope.pop()

    visit_FunctionDef = visit_AsyncFunctionDef = visit_ClassDef = _scoped

    def visit_Call(self, node: ast.Call):
        kind = call_kind(node)
        if kind:
            self._add(node, kind)
        if kind in BUILTINS:                # its name is the call, not a value passed on
            for child in node.args + [k.value for k in node.keywords]:
                self.visit(child)
        else:
            self.generic_visit(node)

    def visit_Subscript(self, node: ast.Subscript):
        kind = sorted_end(node)
        if kind:
            self._add(node, kind)
        self.generic_visit(node)

    def visit_Name(self, node: ast.Name):
        if node.id in BUILTINS and isinstance(node.ctx, ast.Load):
            self._add(node, f"{node.id} as a value")      # key=max, reduce(min, ...), f = max


def site_nodes(tree: ast.AST, rel: str) -> dict[str, ast.AST]:
    """{key: node} of every site in a module's tree; ``rel`` is its path under the repository."""
    scan = _Scan()
    scan.visit(tree)
    out, seen = {}, {}
    for scope, kind, line, col, node in sorted(scan.found, key=lambda s: (s[2], s[3])):
        i = seen.get((scope, kind), 0)
        seen[(scope, kind)] = i + 1
        out[f"{rel}::{scope}::{kind}#{i}"] = node
    return out


def module_sites(path: Path, rel: str) -> dict[str, int]:
    """{key: line} of the sites of the module at ``path`` (keyed as the file at ``rel``)."""
    return {k: n.lineno for k, n in site_nodes(ast.parse(Path(path).read_text(), str(path)), rel).items()}


def package_sites(root: Path = ROOT) -> dict[str, int]:
    """{key: line} of every site in ``root/taperloop/**/*.py``."""
    out = {}
    for p in sorted((root / "taperloop").rglob("*.py")):
        out.update(module_sites(p, p.relative_to(root).as_posix()))
    return out


# ---- the registry --------------------------------------------------------------------------------

GEOMETRY = ("layout geometry: a drawn coordinate, extent, device width or pin shape; the drawn cells "
            "are checked by the kit DRC and LVS")
CLAMP = ("numerical floor inside a model or fit (no division by zero, no logarithm of zero, no load "
         "below 0.1 fF): not a least or greatest of its own")
SIM_SETUP = "simulation set-up: the length or start of a transient, long enough for the slowest edge; not a figure"
GRID = ("characterisation grid: the loads a fit is simulated or evaluated at (kept between 0.5 fF and the "
        "grid's top); not a figure")
COUNT = "resource count: how many processes run at once"
TEXT = "text layout: the width of a printed column"
PLOT = "plot: the span a curve is drawn over"
REASONS = (GEOMETRY, CLAMP, SIM_SETUP, GRID, COUNT, TEXT, PLOT)

W = "tests/test_worst.py::"
XC = "tests/test_xcheck.py::"


def _all(prefix: str, kinds: str, reason: str) -> dict[str, str]:
    """``reason`` for each of ``kinds`` (``"max#0 max#1 min#0"``) in the function ``prefix``."""
    return {f"{prefix}::{k}": reason for k in kinds.split()}


SITES: dict[str, str] = {
    # benchmarks and reports
    **_all("taperloop/bench.py::markdown", "min#0 max#0 min#1 max#1 max#2 min#2 max#3 min#3 max#4 max#5",
           W + "test_bench_report_ranges_are_least_and_greatest"),
    "taperloop/bench_ci.py::reference_seconds::min#0": W + "test_ci_reference_is_the_least_of_its_runs",
    "taperloop/compare.py::hv_vs_lv::min#0": W + "test_equal_drive_pairs_the_nearest_hv_inverter",
    **_all("taperloop/drivers_report.py::_margin_text", "min#0 min#1",
           XC + "test_report_margin_is_the_least_either_edge_in_either_order"),
    "taperloop/shifter_report.py::worst_change::max#0": W + "test_shifter_report_worst_change_is_the_greatest",
    "taperloop/models/model_report.py::_summary::np.max#0": W + "test_model_report_summary_mean_and_worst",
    "taperloop/models/model_report.py::_summary::np.max#1": W + "test_model_report_summary_mean_and_worst",
    "taperloop/unmet.py::render::max#0": TEXT,
    "taperloop/models/ls_fit.py::plot::min#0": PLOT,
    "taperloop/models/ls_fit.py::plot::max#0": PLOT,
    # the driver's input edge (the Liberty slews of a handed-over driver)
    "taperloop/handover.py::measured_input_edge::max#0": W + "test_measured_input_edge_is_the_greatest_at_a",
    **_all("taperloop/drvcell.py::input_edge_ns", "max#0 max#1 max#2",
           W + "test_model_input_edge_is_the_greatest_of_rise_and_fall"),
    # Liberty
    "taperloop/views/liberty.py::index_top::max#0": W + "test_liberty_limits_are_the_greatest_grid_values",
    "taperloop/views/liberty.py::leakage_nw::max#0": W + "test_leakage_written_is_the_reading_or_the_resolution",
    "taperloop/views/liberty.py::_grid_key::max#0": W + "test_table_lookup_tolerance_is_relative_to_the_greater",
    # the checks
    "taperloop/signoff/block.py::longest_tap_run::max#0": W + "test_the_longest_tap_run_is_the_greatest",
    "taperloop/tech.py::check_template::max#0": W + "test_template_check_needs_the_greater_of_two_rules",
    "taperloop/tech.py::check_template::max#1": W + "test_template_check_needs_the_greater_of_two_rules",
    "taperloop/spice/func.py::stated_delay::max#0": W + "test_functional_check_waits_the_slower_domains_delay",
    # the loop and the second extractor
    "taperloop/loop.py::output_miss::max#0": W + "test_output_miss_is_the_worst_point_and_edge",
    "taperloop/loop.py::output_miss::max#1": W + "test_output_miss_is_the_worst_point_and_edge",
    "taperloop/loop.py::output_miss::min#0": W + "test_output_miss_is_bounded_to_1_to_10_percent",
    "taperloop/loop.py::output_miss::max#2": W + "test_output_miss_is_bounded_to_1_to_10_percent",
    **_all("taperloop/loop.py::half_period", "max#0 np.max#0 np.max#1 max#1", SIM_SETUP),
    "taperloop/loop.py::refit_points::max#0": CLAMP,
    "taperloop/xcheck.py::spread::max#0": XC + "test_spread_is_the_worst_signed_difference_in_either_order",
    "taperloop/xcheck.py::aimed_guard::min#0": XC + "test_guard_after_a_magic_miss_is_the_larger_of_miss_and_spread",
    "taperloop/xcheck.py::aimed_guard::max#0": XC + "test_guard_after_a_magic_miss_is_the_larger_of_miss_and_spread",
    "taperloop/xcheck.py::summary::min#0": W + "test_progress_line_of_the_second_extractor_is_least_to_greatest",
    "taperloop/xcheck.py::summary::max#0": W + "test_progress_line_of_the_second_extractor_is_least_to_greatest",
    # the sizer
    "taperloop/size.py::name_value::max#0": "tests/test_cell_names.py::test_prefix_leaves_the_least_integer_mantissa",
    "taperloop/size.py::name_value::min#0": "tests/test_cell_names.py::test_prefix_leaves_the_least_integer_mantissa",
    "taperloop/size.py::Opt.wp::min#0": GEOMETRY,
    **_all("taperloop/size.py::edge_range", "np.minimum#0 .min()#0 .min()#1 np.maximum#0 .max()#0 .max()#1",
           W + "test_input_edge_range_over_the_points_is_least_and_greatest"),
    "taperloop/size.py::least_per_key::np.minimum.reduceat#0":
        "tests/test_traversal.py::test_least_per_key_keeps_the_least_not_the_greatest",
    "taperloop/size.py::_bin::np.maximum#0": CLAMP,
    "taperloop/size.py::size_chain.finish::min#0": W + "test_branch_and_bound_prunes_on_the_least_energy_found",
    "taperloop/size.py::size_chain.finish::np.min#0": W + "test_branch_and_bound_prunes_on_the_least_energy_found",
    "taperloop/size.py::polish::np.argmin#0": W + "test_polish_takes_the_least_energy_width_in_the_band",
    "taperloop/size.py::size_chain_local::np.argmin#0": W + "test_local_resize_takes_the_least_energy_chain_in_the_band",
    "taperloop/size.py::shifter_energy::max#0": W + "test_shifter_short_circuit_energy_is_floored_at_zero",
    "taperloop/size.py::check_spec::min#0": W + "test_a_refusal_counts_only_stages_whose_least_transition_is_positive",
    "taperloop/size.py::max_load_ff::max#0": W + "test_the_load_limit_is_the_greatest_characterised_load",
    "taperloop/size.py::pvt_spread::max#0": W + "test_the_pvt_spread_that_decides_a_refusal",
    "taperloop/size.py::pvt_spread::min#0": W + "test_the_pvt_spread_that_decides_a_refusal",
    "taperloop/size.py::least_spread::min#0": W + "test_the_pvt_spread_that_decides_a_refusal",
    # the models and their fits
    "taperloop/models/inverter.py::span::min#0": W + "test_span_is_least_then_greatest",
    "taperloop/models/inverter.py::span::max#0": W + "test_span_is_least_then_greatest",
    "taperloop/models/inverter.py::worst::np.max#0": W + "test_worst_error_is_the_greatest",
    "taperloop/models/inverter.py::InvModel.arrays::np.argmin#0":
        W + "test_a_stage_takes_the_table_of_the_nearest_fitted_length",
    "taperloop/models/inverter.py::esc_model::np.maximum#0": CLAMP,
    "taperloop/models/ls_fit.py::sub_top::min#0": W + "test_beta_sub_model_top_is_the_greatest_balanced_tau_or_its_range",
    "taperloop/models/ls_fit.py::sub_top::max#0": W + "test_beta_sub_model_top_is_the_greatest_balanced_tau_or_its_range",
    **_all("taperloop/models/ls_fit.py::fit_point", "min#0 max#0 max#1",
           W + "test_shifter_fit_range_is_least_and_greatest"),
    **_all("taperloop/models/ls_fit.py::split_fingers", "min#0 max#0", GEOMETRY),
    "taperloop/models/inv_char.py::Variant.wp::min#0": GEOMETRY,
    **_all("taperloop/models/inv_char.py::loads", "min#0 max#0", GRID),
    **_all("taperloop/models/refit.py::grid_rows", "min#0 max#0", GRID),
    **_all("taperloop/models/inv_char.py::window", "max#0 max#1", SIM_SETUP),
    # simulation decks
    **_all("taperloop/spice/bench.py::window", "max#0 max#1 max#2 max#3", SIM_SETUP),
    "taperloop/spice/bench.py::char_deck::max#0": SIM_SETUP,
    "taperloop/spice/char.py::output_width::min#0": SIM_SETUP,
    # processes
    "taperloop/cores.py::_quota::max#0": COUNT,
    **_all("taperloop/cores.py::nproc", "max#0 min#0", COUNT),
    **_all("taperloop/drivers_report.py::run_loops", "max#0 min#0", COUNT),
    # layout
    **_all("taperloop/cells/driver.py::driver", " ".join([f"max#{i}" for i in range(11)] + [f"min#{i}" for i in range(6)]),
           GEOMETRY),
    **_all("taperloop/cells/driver.py::driver.new_tap", "max#0 max#1", GEOMETRY),
    "taperloop/cells/driver.py::driver.stacked_cols::min#0": GEOMETRY,
    **_all("taperloop/cells/shifters.py::_up_core", "max#0 max#1", GEOMETRY),
    **_all("taperloop/cells/shifters.py::level_up_iso", "max#0 min#0 max#1 max#2 max#3", GEOMETRY),
    "taperloop/cells/shifters.py::level_dn::max#0": GEOMETRY,
    **_all("taperloop/pcells/geom.py::Builder.box", "min#0 min#1 max#0 max#1", GEOMETRY),
    **_all("taperloop/pcells/route.py::path", "min#0 min#1 max#0 max#1", GEOMETRY),
    **_all("taperloop/pcells/mos.py::Stage.draw", "max#0 min#0 max#1 min#1 max#2 min#2 max#3 max#4 min#3 max#5",
           GEOMETRY),
}


def is_test(entry: str) -> bool:
    return "::" in entry and entry.startswith("tests/")


def unregistered(found, registry: dict = SITES) -> list[str]:
    """Sites the scan found that the registry does not account for."""
    return sorted(set(found) - set(registry))


def stale(found, registry: dict = SITES) -> list[str]:
    """Registry entries whose site the scan no longer finds."""
    return sorted(set(registry) - set(found))


def functions_of(path: Path) -> set[str]:
    """The names of the module-level test functions of a test file."""
    tree = ast.parse(path.read_text(), str(path))
    return {n.name for n in tree.body if isinstance(n, ast.FunctionDef) and n.name.startswith("test_")}


def missing_tests(registry: dict = SITES, root: Path = ROOT) -> list[str]:
    """Registry entries naming a test file or function that does not exist."""
    bad, seen = [], {}
    for key, entry in registry.items():
        if not is_test(entry):
            continue
        file, name = entry.split("::")
        if file not in seen:
            seen[file] = functions_of(root / file) if (root / file).is_file() else set()
        if name not in seen[file]:
            bad.append(f"{key}: {entry} does not exist")
    return bad


# ---- the tests --------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def found() -> dict[str, int]:
    return package_sites()


def test_the_scan_reads_the_package(found):
    """The scan is reading the package: over a hundred sites, in more than twenty modules."""
    assert len(found) > 100 and len({k.split("::")[0] for k in found}) > 20, len(found)


def test_every_site_is_registered(found):
    new = unregistered(found)
    assert not new, ("least / greatest sites with no entry in SITES: name the both-orders test that holds each "
                     "(tests/test_worst.py), or the reason it is neither judged, reported nor written:\n"
                     + "\n".join(f"{k} (line {found[k]})" for k in new))


def test_no_registered_site_is_stale(found):
    gone = stale(found)
    assert not gone, "entries of SITES whose site is gone (remove or re-key them):\n" + "\n".join(gone)


def test_every_named_test_exists():
    bad = missing_tests()
    assert not bad, "\n".join(bad)


def test_every_entry_is_a_test_or_a_stated_reason():
    odd = {k: v for k, v in SITES.items() if not is_test(v) and v not in REASONS}
    assert not odd, odd


# ---- the scan itself, on made-up modules and a planted copy ---------------------------------------

SAMPLE = '''
import numpy as np
LIMIT = max(1, 2)

def f(xs, a):
    worst = max(abs(x) for x in xs)
    pick = min(xs, key=lambda x: max(x, 0))
    return np.max(a), np.nanmin(a), np.minimum.reduceat(a, [0]), a.argmax(), a.min(), sorted(xs)[-1], worst, pick

class C:
    def g(self, xs):
        return sorted(xs)[0], sorted(xs)[1], np.argmin(xs), np.amax(xs), np.mean(xs), functools.reduce(max, xs)
'''


def test_the_scan_finds_every_kind_keyed_by_function_and_order(tmp_path):
    """Each kind of least / greatest, in comprehensions and lambdas too, keyed by its function and
    its order there; a mean, a sort and sorted(...)[1] are none."""
    p = tmp_path / "sample.py"
    p.write_text(SAMPLE)
    assert sorted(module_sites(p, "m.py")) == sorted([
        "m.py::<module>::max#0", "m.py::f::max#0", "m.py::f::min#0", "m.py::f::max#1", "m.py::f::np.max#0",
        "m.py::f::np.nanmin#0", "m.py::f::np.minimum.reduceat#0", "m.py::f::.argmax()#0", "m.py::f::.min()#0",
        "m.py::f::sorted[-1]#0", "m.py::C.g::sorted[0]#0", "m.py::C.g::np.argmin#0", "m.py::C.g::np.amax#0",
        "m.py::C.g::max as a value#0"])
    # an edit elsewhere (a line added above) moves no key
    p.write_text("import os\n\n" + SAMPLE)
    assert len(module_sites(p, "m.py")) == 14 and "m.py::f::max#1" in module_sites(p, "m.py")


def test_a_planted_max_is_reported_unregistered_and_its_twin_is_not(tmp_path, found):
    """A copy of taperloop/size.py with one more max( in pvt_spread: the scan reports that one site
    unregistered, and nothing stale; the unplanted copy reports nothing."""
    rel = "taperloop/size.py"
    others = {k: v for k, v in found.items() if not k.startswith(rel + "::")}
    bad = minmax.plant_max(ROOT / rel, tmp_path / "planted" / "size.py", "pvt_spread")
    planted = others | module_sites(bad, rel)
    assert unregistered(planted) == [f"{rel}::pvt_spread::max#1"] and stale(planted) == []
    twin = tmp_path / "twin" / "size.py"
    twin.parent.mkdir()
    twin.write_text((ROOT / rel).read_text())
    assert unregistered(others | module_sites(twin, rel)) == []
    with pytest.raises(ValueError, match="no top-level function"):
        minmax.plant_max(ROOT / rel, tmp_path / "none.py", "no_such_function")


def test_a_gone_site_and_a_missing_test_are_caught():
    """An entry whose site is gone is stale; one naming a test that does not exist is caught."""
    registry = SITES | {"taperloop/size.py::gone::max#0": CLAMP,
                        "taperloop/size.py::gone::min#0": W + "test_no_such_test"}
    assert stale(package_sites(), registry) == ["taperloop/size.py::gone::max#0", "taperloop/size.py::gone::min#0"]
    assert missing_tests(registry) == [f"taperloop/size.py::gone::min#0: {W}test_no_such_test does not exist"]
