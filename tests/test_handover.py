"""What the closed loop hands over: a loop that does not converge writes its last cell
(GDS, CDL) and a report saying NOT CONVERGED and why, no Liberty, and `taperloop loop` exits 1;
`taperloop build-driver report.json` draws exactly the recorded cell again and refuses a report
whose design was changed or lacks a field (exit 2, nothing written; the damage is done to copies:
tests/damage/readers.py).  The converged cells and their views: tests/test_drivers.py (all 15
converged cases of the driver spec)."""
import json
import shutil

import pytest
from damage import readers as D

from taperloop import cli, drvcell, handover
from taperloop.drvcell import DesignRecordError, design_record, slews_covering, spec_from_design, to_spec
from taperloop.size import Models, Spec, size_cv, size_hv
from taperloop.views import verilog

SPEC = Spec(1e6, 0.5e-12, 10e-9, 0.3)          # a case of tests/cases/drivers.csv
LOOP_ARGS = ["loop", "--rs", "1meg", "--cl", "0.5p", "--tau", "10n", "--window", "30%"]


# --- without the kit ----------------------------------------------------------------------------
def test_slews_reach_the_real_input_edge():
    """The driver's Liberty slews: a logic cell's edge, the real input edge rounded up, twice that;
    3 slews however the edge falls against the fast one; the loads bracket C_L."""
    assert slews_covering(474.0) == [0.05, 480.0, 960.0]        # 100 MOhm: 2.2 R_s C_in
    assert slews_covering(480.0001)[1] == 490.0                  # just past a rounding step: up
    assert slews_covering(0.0044) == [0.0044, 0.0088, 0.05]      # 1 kOhm: below a logic cell's edge
    assert slews_covering(0.025) == [0.025, 0.05, 0.1]           # twice the edge is the fast one: doubled again
    for edge in (0.0044, 0.025, 0.05, 4.77, 474.0, 2300.0):
        s = slews_covering(edge)
        assert len(s) == 3 and s == sorted(set(s)) and s[-1] >= edge and min(s) <= drvcell.FAST_SLEW_NS, (edge, s)
    d = size_hv(SPEC, Models())
    slews, loads = drvcell.lib_grid(d, 474.0)
    assert slews[-1] >= 474.0 and loads[0] < SPEC.cl * 1e12 < loads[-1]
    assert drvcell.lib_grid(d)[0][-1] >= drvcell.input_edge_ns(d)      # no measurement: the model's edge


@pytest.mark.parametrize("sizer", [size_cv, size_hv])
def test_the_design_record_holds_every_size_the_generator_reads(sizer):
    """report.json's design, read back, gives the DriverSpec the sizing's Design gives."""
    d = sizer(SPEC, Models())
    name = SPEC.cell_name(single=sizer is size_hv)
    rec = json.loads(json.dumps(design_record(d, name)))
    assert spec_from_design(rec) == to_spec(d, name)


def test_a_design_record_without_a_field_is_refused_naming_it():
    d = size_cv(SPEC, Models())
    rec = json.loads(json.dumps(design_record(d, SPEC.cell_name())))
    [shifter] = [k for k, s in enumerate(rec["stages"]) if s["stage"] == "shifter"]
    cases = [(D.without_field(rec, "stages", 1, "wn_um"), "design stage 2: field 'wn_um' missing"),
             (D.with_field(rec, 2.0, "stages", -1, "nf"), "field 'nf' is 2.0, not an integer"),
             (D.without_field(rec, "stages", shifter, "inv"), "field 'inv'"),
             (D.with_field(rec, "middle 1", "stages", 0, "stage"), "neither front, shifter nor back"),
             (D.without_field(rec, "stages"), "field 'stages' missing")]
    for bad, words in cases:
        with pytest.raises(DesignRecordError, match=words.replace("(", r"\(")):
            spec_from_design(bad)


def test_verilog_with_and_without_power_pins():
    from taperloop.cells import build
    c = build("tl_lv_inv_1")
    assert verilog.module(c) in verilog.library([c])                 # the library's form
    assert "`ifdef USE_POWER_PINS" in verilog.module(c) and "inout VDD" in verilog.module(c)
    bare = verilog.module(c, power_pins=False)
    assert "VDD" not in bare and "USE_POWER_PINS" not in bare and "input A" in bare and "output Y" in bare


def test_a_stale_view_of_an_earlier_hand_over_is_removed(tmp_path):
    name = "tl_drv_x"
    for n in list(handover.cell_files(name).values()) + handover.liberty_files(name) + ["other.lib"]:
        (tmp_path / n).write_text("old")
    written = [tmp_path / f"{name}.gds", tmp_path / f"{name}.cdl"]
    gone = handover.remove_stale(name, tmp_path, written)
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted([f"{name}.gds", f"{name}.cdl", "other.lib"])
    assert len(gone) == 3 + 6


# --- a loop that does not converge, and build-driver on what it wrote -----------------------------------
@pytest.fixture(scope="module")
def failed(work):
    """One iteration never converges (done means the same sizes twice)."""
    out = work / "handover_limit"
    shutil.rmtree(out, ignore_errors=True)
    rc = cli.main(LOOP_ARGS + ["--max-iter", "1", "--out", str(out)])
    return rc, out


@pytest.mark.kit
def test_a_loop_that_does_not_converge_hands_over_its_last_cell(failed):
    rc, out = failed
    name = SPEC.cell_name()
    assert rc == 1
    have = {p.name for p in out.iterdir() if p.is_file()}
    assert {f"{name}.gds", f"{name}.cdl", "report.md", "report.json", "loop.csv", "loop.json", "loop.png"} <= have
    assert not [n for n in have if n.endswith((".lib", ".lef", ".v"))], have       # no Liberty, no timing views
    first = (out / "report.md").read_text().splitlines()[0]
    assert "NOT CONVERGED" in first and "iteration limit reached" in first and "same sizes twice" in first
    rep = json.loads((out / "report.json").read_text())
    assert rep["status"].startswith("NOT CONVERGED: iteration limit reached after 1 of at most 1")
    assert rep["converged"] is False and rep["liberty"] is None and rep["iterations"] == 1
    assert set(rep["files"]) == {"gds", "cdl"}
    assert rep["files"]["gds"]["sha256"] == handover.sha256(out / f"{name}.gds")
    assert rep["polarity"] in ("inverting", "non-inverting") and rep["design"]["cell"] == name
    assert len(rep["figures"]["points"]) == 6


@pytest.mark.kit
def test_build_driver_draws_the_recorded_cell_again(failed, tmp_path):
    _, out = failed
    name = SPEC.cell_name()
    dst = tmp_path / "again"
    assert cli.main(["build-driver", str(out / "report.json"), "--out", str(dst)]) == 0
    assert sorted(p.name for p in dst.iterdir()) == sorted([f"{name}.gds", f"{name}.cdl"])
    for ext in (".gds", ".cdl"):
        assert (dst / f"{name}{ext}").read_bytes() == (out / f"{name}{ext}").read_bytes(), ext


def _refused(args, capsys, dst):
    rc = cli.main(args)
    err = capsys.readouterr().err.strip()
    assert rc == 2 and len(err.splitlines()) == 1 and err.startswith("error: "), err
    assert not dst.exists()
    return err


@pytest.mark.kit
def test_build_driver_refuses_a_changed_width(failed, tmp_path, capsys):
    """A stage width changed on a copy of report.json draws another cell: refused, nothing written."""
    _, out = failed
    rec = json.loads((out / "report.json").read_text())
    k = [i for i, s in enumerate(rec["design"]["stages"]) if s["stage"].startswith("back ")][-1]
    wn = rec["design"]["stages"][k]["wn_um"]
    rep = D.with_field(rec, round(wn + 0.005, 3), "design", "stages", k, "wn_um")    # one step of the 5 nm grid
    changed = drvcell.draw(spec_from_design(rep["design"]))
    assert handover.drawn_hashes(changed)["gds"] != rep["files"]["gds"]["sha256"]       # another cell
    bad = tmp_path / "report.json"
    bad.write_text(json.dumps(rep))
    err = _refused(["build-driver", str(bad), "--out", str(tmp_path / "x")], capsys, tmp_path / "x")
    assert "not the one the loop wrote" in err and "GDS sha256" in err


@pytest.mark.kit
@pytest.mark.parametrize("path", [("design", "stages", 0, "l_um"), ("files", "gds"), ("design",), ("cell",)])
def test_build_driver_refuses_a_missing_field(failed, tmp_path, capsys, path):
    _, out = failed
    rep = D.without_field(json.loads((out / "report.json").read_text()), *path)
    bad = tmp_path / "report.json"
    bad.write_text(json.dumps(rep))
    err = _refused(["build-driver", str(bad), "--out", str(tmp_path / "x")], capsys, tmp_path / "x")
    assert f"{path[-1]}' missing" in err, err


def test_build_driver_refuses_what_is_not_a_report(tmp_path, capsys):
    bad = tmp_path / "report.json"
    bad.write_text("{not json")
    err = _refused(["build-driver", str(bad), "--out", str(tmp_path / "x")], capsys, tmp_path / "x")
    assert "not a report.json" in err
    err = _refused(["build-driver", str(tmp_path / "none.json"), "--out", str(tmp_path / "x")], capsys,
                   tmp_path / "x")
    assert "no such report file" in err

