"""A real OpenROAD block (tests/cases/block): every row cell and a generated driver placed and
routed by ORFS on our rows, then the kit's DRC (0 markers) and LVS (match), OpenSTA timing;
a damaged copy of the routed GDS fails LVS.  Plus: OpenSTA reads every committed Liberty
without a warning and links the routed netlist, and our Liberty reader catches faults OpenSTA
lets through.

The flow runs once for the module (taperloop.signoff.block.run_block): about 4-5 min on
8 cores (flow 1.5-3.5 min depending on load, DRC ~75 s in parallel with LVS ~13 s)."""
import math
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from damage import layout, liberty_sta

from taperloop.guards import tool_env
from taperloop.cells import CELL_NAMES
from taperloop.signoff import block as B
from taperloop.signoff.lvs import run_lvs
from taperloop.tech import T
from taperloop.tools import require
from taperloop.unmet import check_row
from taperloop.views import liberty

pytestmark = pytest.mark.kit

ROOT = Path(__file__).resolve().parent.parent
LIBS = sorted((ROOT / "lib").glob("tl_*.lib"))

# Masters the flow may legitimately leave out: filler_placement fills every gap from the widest
# master down and takes one master per width, so of the three 1.92 um fillers in FILL_CELLS
# (tl_lv_decap_4 listed first, tl_hv_decap_4, tl_fill_4) only tl_lv_decap_4 is used.
NOT_PLACED = {"tl_hv_decap_4", "tl_fill_4"}


@pytest.fixture(scope="module")
def block():
    t0 = time.time()
    r = B.run_block()
    r.times["total"] = time.time() - t0
    print(f"\nblock: {r.instances} instances, die {r.die}, times {({k: round(v, 1) for k, v in r.times.items()})}")
    return r


def _tail(p: Path, n: int = 40) -> str:
    return "\n".join(p.read_text(errors="replace").splitlines()[-n:]) if p.is_file() else f"(no {p})"


def test_flow_routes_the_block(block):
    assert block.flow.ok, _tail(block.flow.log)
    assert block.gds.is_file() and block.instances > 0
    routed = (block.flow.logs / "5_2_route.log").read_text()
    left = re.findall(r"Number of violations = (\d+)", routed)
    assert left and int(left[-1]) == 0, f"detailed router left {left[-1:]} violations"


def test_drc_clean(block):
    d = block.drc
    assert d is not None and d.full, f"DRC did not produce the merged report of both decks ({block.drc_mode})"
    assert d.markers == 0, d.by_rule


def test_lvs_match(block):
    assert block.lvs is not None and block.lvs.match, block.lvs.problems[:30]


def test_every_master_placed(block):
    assert not set(block.missing) - NOT_PLACED, f"not in the routed block: {sorted(set(block.missing) - NOT_PLACED)}"
    assert block.masters.get(B.DRIVER.name) == 1
    for n in set(CELL_NAMES) - NOT_PLACED:
        assert block.masters.get(n, 0) >= 1, n
    strangers = [m for m in block.masters if m not in CELL_NAMES and m != B.DRIVER.name]
    assert not strangers, f"masters that are not ours in the block (kit cells, buffers?): {strangers}"
    # the netlist went through unchanged: every hand-written instance is there, nothing added
    v = (B.CASE / "tl_block.v").read_text()
    written = set(re.findall(r"^\s*tl_\w+\s+(u_\w+)\s*\(", v, re.M))
    comps = B.read_def_components(block.flow.results / "6_final.def")
    logic = {i for i, m, *_ in comps if not re.match(r"(TAP|ENDCAP|PHY|FILLER)", i)}
    assert logic == written


def test_unmet_row_block_fillers(block):
    """UNMET.md's row: filler masters the flow leaves unplaced."""
    unplaced = sorted(set(NOT_PLACED) & set(block.missing))
    check_row("block-fillers", not unplaced, f"unplaced: {', '.join(unplaced) or 'none'}")


def test_tap_runs_within_pitch(block):
    """Judged by runs_past_pitch, the check tests/test_tap_spacing.py shows just past its limit (a
    run one site longer than the template's spacing named, the one at it passing)."""
    assert block.runs_past_pitch == [], block.runs_past_pitch
    assert 0 < block.max_tap_run <= T.tap_pitch_max, block.max_tap_run        # the reported figure agrees


def test_timing_reported(block):
    t = block.timing
    assert t is not None and t.spef, "no SPEF from the flow's final extraction"
    assert math.isfinite(t.wns) and t.worst_path, t.report[-2000:]
    # our OpenSTA run on the routed netlist agrees with the flow's own finish report
    assert abs(t.wns - t.flow_worst_slack) < 0.02, (t.wns, t.flow_worst_slack)
    assert math.isfinite(t.tns)


def test_damaged_block_fails_lvs(block):
    """The router's Via1 onto the generated driver's input removed: LVS must fail."""
    out = B.BLOCK / "damage"
    n = layout.cut_driver_input(block.gds, out / "cut_driver_input.gds", B.TOP, B.DRIVER.name)
    assert n >= 1
    r = run_lvs(out / "cut_driver_input.gds", block.cdl, B.TOP, out / "lvs")
    assert not r.match
    assert r.problems


# --- Liberty: OpenSTA and our reader --------------------------------------------------------
def _sta(script: str, cwd: Path) -> tuple[int, str]:
    require("sta")
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / "run.tcl").write_text(script)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=cwd,
                       capture_output=True, text=True, timeout=300, env=tool_env())
    return p.returncode, p.stdout + p.stderr


def _complaints(text: str) -> list[str]:
    return [l for l in text.splitlines() if re.match(r"\s*(Warning|Error)\b", l)]


def test_sta_reads_every_committed_liberty_and_links_the_block(block):
    assert len(LIBS) == 6, LIBS
    drv = B.BLOCK / "views" / f"{B.DRIVER.name}_tt_27C.lib"
    written = re.findall(r"^\s*tl_\w+\s+(u_\w+)\s*\(", (B.CASE / "tl_block.v").read_text(), re.M)

    def one(lib: Path):
        script = (f"read_liberty {lib}\nputs TL_READ\nread_liberty {drv}\n"
                  f"read_verilog {block.flow.results / '6_final.v'}\nlink_design {B.TOP}\n"
                  f"puts \"TL_CELLS [llength [get_cells u_*]]\"\n")
        return lib.name, *_sta(script, B.BLOCK / "sta_libs" / lib.stem)

    with ThreadPoolExecutor(max_workers=len(LIBS)) as ex:
        runs = list(ex.map(one, LIBS))
    for name, rc, out in runs:
        assert rc == 0 and "TL_READ" in out, (name, out[-1500:])
        assert _complaints(out) == [], (name, _complaints(out))
        m = re.search(r"TL_CELLS (\d+)", out)
        assert m and int(m.group(1)) == len(written), (name, out[-500:])     # every logic instance linked


# the faults in a Liberty text that OpenSTA reads without an error (tests/damage/liberty_sta.py)
LIBERTY_FAULTS = {"missing_semicolon": lambda t: liberty_sta.drop_semicolon(t, "    area : 10.89;"),
                  "related_pin": lambda t: liberty_sta.rename_related_pin(t, "A", "B"),
                  "table_values": liberty_sta.short_values_row}


@pytest.mark.parametrize("kind", list(LIBERTY_FAULTS))
def test_reader_catches_what_sta_lets_through(tmp_path, kind):
    good = (ROOT / "lib" / "tl_tt_27C.lib").read_text()
    liberty.parse(good)
    bad = LIBERTY_FAULTS[kind](good)
    f = tmp_path / f"{kind}.lib"
    f.write_text(bad)
    rc, out = _sta(f"read_liberty {f}\nputs TL_READ\n", tmp_path)
    # OpenSTA reads the damaged file: no error exit, at most a warning
    assert rc == 0 and "TL_READ" in out and not [l for l in _complaints(out) if "Error" in l], out
    with pytest.raises(ValueError):
        liberty.parse(bad)


def test_committed_libraries_pass_our_reader():
    for lib in LIBS:
        assert liberty.check_arcs(liberty.parse(lib.read_text())) == [], lib.name
