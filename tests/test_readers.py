"""Every reader a gate decides from refuses an input that is missing or garbled, naming what is
missing: a check that cannot read its evidence fails, it never passes as a zero.

- DRC reports (lyrdb: signoff.drc, signoff.sheet): missing, empty, cut short, a section missing,
  only one deck's report, a merge that left out a deck's report; and ``taperloop size`` whose DRC
  run wrote no report exits 1, where ``--no-signoff`` says in its report and last line that
  sign-off was not run.
- LVS databases (lvsdb: signoff.lvs): missing, empty, cut short, a line that does not parse, a
  section missing.
- Fit files (models.fitfile, the sizer's Models): missing, cut short, a section or field
  missing, a value that is not a number.
- The unmet list (UNMET.md: taperloop.unmet, as .ci/run and ``make release`` call it): missing,
  no table, a row that does not parse, an empty id.
- A loop's report.json (``taperloop build-driver``: handover.checked_spec): missing, cut short, a
  field missing, a field of the wrong type.  (No code of taperloop/ reads loop.json back.)
- The routed block's DEF, OpenSTA log and the flow's finish report (signoff.block): missing,
  empty, cut short, a section or line missing.

Each case has its twin: the same reader given the whole input reads it.  The inputs are made here
(a lyrdb with klayout.rdb, an lvsdb from a one-transistor layout with klayout.db, a DEF and
timing reports as text) or copied from the committed fits and UNMET.md; the damage is done to
copies (tests/damage/readers.py)."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest
from damage import readers as D

from taperloop import cli, drvcell, handover, unmet
from taperloop.handover import ReportError, checked_spec, signed_off
from taperloop.models import fitfile
from taperloop.models.fitfile import FITS, FitFileError
from taperloop.signoff import block as B
from taperloop.signoff import drc, lvs, sheet
from taperloop.signoff.drc import DrcReportError, DrcResult
from taperloop.signoff.lvs import LvsdbError, LvsResult
from taperloop.size import Models, Spec, size_hv

ROOT = Path(__file__).resolve().parent.parent


# === DRC reports ==================================================================================
TOP = "tl_test"


def write_lyrdb(path: Path, markers: dict[str, int], top: str = TOP) -> Path:
    """A KLayout report database like the kit's: rule categories (those given and two clean ones),
    the top cell and ``markers[rule]`` box markers of each rule in it."""
    db = rdb.ReportDatabase("test report")
    db.top_cell_name = top
    cell = db.create_cell(top)
    cats = {r: db.create_category(r) for r in sorted(set(markers) | {"M1.a", "Gat.a"})}
    for rule, n in markers.items():
        for i in range(n):
            item = db.create_item(cell.rdb_id(), cats[rule].rdb_id())
            item.add_value(kdb.DBox(i, 0, i + 0.2, 0.2))
    path.parent.mkdir(parents=True, exist_ok=True)
    db.save(str(path))
    return path


# the last line of a finished kit run's log (run_drc.py), as a run folder holds it beside its report
FINISHED_LOG = "18-Dec-2026 02:31:56 | INFO    | Total DRC Run time: 19.88 seconds\n"


def full_report(run_dir: Path, markers: dict[str, int] | None = None) -> Path:
    """A finished run's folder: the merged report and the kit's log saying the run finished."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "drc.log").write_text(FINISHED_LOG)
    return write_lyrdb(run_dir / f"drc_{TOP}_{TOP}_full.lyrdb", markers or {})


def _merged_text(tmp_path: Path) -> str:
    return full_report(tmp_path / "whole", {"M1.a": 1}).read_text()


# each: what the run folder holds (name -> text, from the whole merged report's text), what the
# refusal names
LYRDB_CASES = {
    "missing": (lambda t: {"drc.log": FINISHED_LOG}, "no merged report of both decks (*_full.lyrdb); other reports: none"),
    "empty": (lambda t: {f"drc_{TOP}_{TOP}_full.lyrdb": "", "drc.log": FINISHED_LOG}, "not a complete DRC report"),
    "cut short": (lambda t: {f"drc_{TOP}_{TOP}_full.lyrdb": D.cut_short(t), "drc.log": FINISHED_LOG},
                  "not a complete DRC report"),
    "no items section": (lambda t: {f"drc_{TOP}_{TOP}_full.lyrdb": D.drop_xml_section(t, "items"),
                                    "drc.log": FINISHED_LOG}, "sections missing: items"),
    "no categories section": (lambda t: {f"drc_{TOP}_{TOP}_full.lyrdb": D.drop_xml_section(t, "categories"),
                                         "drc.log": FINISHED_LOG}, "sections missing: categories"),
    "one deck's report": (lambda t: {f"drc_{TOP}_{TOP}_main.lyrdb": t, "drc.log": FINISHED_LOG},
                          f"no merged report of both decks (*_full.lyrdb); other reports: drc_{TOP}_{TOP}_main.lyrdb"),
    "no run log": (lambda t: {f"drc_{TOP}_{TOP}_full.lyrdb": t}, "no drc.log"),
    "a run log that does not say it finished": (
        lambda t: {f"drc_{TOP}_{TOP}_full.lyrdb": t,
                   "drc.log": D.replace_once(FINISHED_LOG, "Total DRC Run time", "Running Sg13g2_maximal checks")},
        "the kit's run did not say it finished"),
    "a deck's report left out by the merge": (
        lambda t: {f"drc_{TOP}_{TOP}_full.lyrdb": t,
                   "drc.log": f"01-Jan | ERROR   | Error parsing 'drc_{TOP}_{TOP}_sg13g2_maximal.lyrdb': "
                              "no element found. Skipping.\n"},
        "the kit's merge left out a deck's report: "),
}


def _fill(run_dir: Path, files: dict[str, str]) -> Path:
    run_dir.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (run_dir / name).write_text(text)
    return run_dir


@pytest.mark.parametrize("case", list(LYRDB_CASES))
def test_a_drc_run_without_a_whole_report_has_no_count_and_is_not_clean(tmp_path, case):
    make, words = LYRDB_CASES[case]
    run_dir = _fill(tmp_path / "run", make(_merged_text(tmp_path)))
    r = drc.result(TOP, run_dir, 0, 1.0)
    assert r.markers is None and not r.full and not r.clean and words in r.missing, r
    assert words in r.summary() and "0 markers" not in r.summary()
    with pytest.raises(DrcReportError, match=re.escape(words)):
        drc.count_markers(run_dir)
    with pytest.raises(DrcReportError):
        list(drc.each_marker(run_dir))
    with pytest.raises(DrcReportError):                      # the sheet counts markers per part from it
        sheet.attribute(run_dir, {"a": kdb.DBox(0, 0, 10, 10)}, TOP)


@pytest.mark.parametrize("markers,clean", [({}, True), ({"M1.a": 2}, False), ({"M1.a": 1, "Gat.a": 1}, False)])
def test_a_whole_report_is_counted(tmp_path, markers, clean):
    """The twin: the merged report read, its markers counted by rule."""
    run_dir = tmp_path / "run"
    full_report(run_dir, markers)
    r = drc.result(TOP, run_dir, 0 if clean else 1, 1.0)
    assert r.full and r.missing == "" and r.markers == sum(markers.values()) and r.by_rule == markers
    assert r.clean is clean
    assert drc.count_markers(run_dir)[:2] == (sum(markers.values()), markers)


def test_a_kit_error_exit_with_no_marker_is_not_clean(tmp_path):
    """The kit's run_drc.py exits 1 on markers only: an error exit whose report holds none is
    undecided, not clean; the same report with exit 0 is clean."""
    run_dir = tmp_path / "run"
    full_report(run_dir)
    bad = drc.result(TOP, run_dir, 2, 1.0)
    assert not bad.clean and bad.markers is None and "exited 2 with no marker" in bad.missing
    assert drc.result(TOP, run_dir, 0, 1.0).clean


@pytest.mark.parametrize("markers,full,missing", [(0, False, "x"), (0, False, ""), (None, True, ""), (3, True, "x")])
def test_a_drc_result_cannot_say_0_markers_for_a_run_without_a_report(markers, full, missing):
    with pytest.raises(ValueError, match="do not agree"):
        DrcResult(TOP, markers, {}, 0.0, 0, 0, full, missing)


def _kit_run_writes(monkeypatch, files: dict[str, str], module=drc, code: int = 0) -> list:
    """The kit run of ``module`` stood in: it writes ``files`` into its run folder and exits
    ``code`` (a run that wrote nothing: ``files`` empty)."""
    calls = []

    def fake_run(args, log, **k):
        calls.append(args)
        _fill(Path(log).parent, files)
        return code, 0.5

    monkeypatch.setattr(module, "run", fake_run)
    return calls


@pytest.mark.parametrize("case", ["missing", "cut short", "one deck's report"])
def test_a_sheet_whose_run_wrote_no_whole_report_leaves_every_part_uncounted(tmp_path, monkeypatch, case):
    make, words = LYRDB_CASES[case]
    calls = _kit_run_writes(monkeypatch, make(_merged_text(tmp_path)))
    parts = [sheet.Part("a", tmp_path / "s.gds", "ta"), sheet.Part("b", tmp_path / "s.gds", "tb")]
    boxes = {"a": kdb.DBox(0, 0, 10, 10), "b": kdb.DBox(0, 70, 10, 80)}
    r = sheet.check_sheet(tmp_path / "s.gds", parts, boxes, tmp_path / "run", TOP)
    assert len(calls) == 1 and not r.sheet.full
    for label in ("a", "b"):
        p = r.parts[label]
        assert p.markers is None and not p.clean and words in p.missing, p


def test_a_sheet_with_its_whole_report_counts_each_part(tmp_path, monkeypatch):
    """The twin: the same sheet with the merged report: part a holds both markers."""
    text = full_report(tmp_path / "whole", {"M1.a": 2}).read_text()
    _kit_run_writes(monkeypatch, {f"drc_{TOP}_{TOP}_full.lyrdb": text, "drc.log": FINISHED_LOG}, code=1)
    parts = [sheet.Part("a", tmp_path / "s.gds", "ta"), sheet.Part("b", tmp_path / "s.gds", "tb")]
    boxes = {"a": kdb.DBox(-1, -1, 10, 10), "b": kdb.DBox(0, 70, 10, 80)}
    r = sheet.check_sheet(tmp_path / "s.gds", parts, boxes, tmp_path / "run", TOP)
    assert r.parts["a"].markers == 2 and not r.parts["a"].clean
    assert r.parts["b"].markers == 0 and r.parts["b"].clean


# --- the one sign-off verdict ---------------------------------------------------------------------
def _so(**change) -> dict:
    drc_r = DrcResult(TOP, 0, {}, 1.0, 0, 1, True)
    so = handover.signoff_record(drc_r, LvsResult(TOP, True))
    so.update(change)
    return so


@pytest.mark.parametrize("change,words", [
    (dict(drc_complete=False, drc_markers=None, drc_clean=False, drc_missing="no merged report"),
     "no complete DRC report (no merged report)"),
    (dict(drc_markers=1, drc_clean=False), "1 DRC markers"),
    (dict(lvs_match=False, lvs_read=False, lvs_problems=["x.lvsdb: no lvsdb"]), "LVS FAIL (x.lvsdb: no lvsdb)"),
    (dict(lvs_match=False, lvs_problems=["circuit A / A: NoMatch"]), "LVS FAIL (circuit A / A: NoMatch)"),
])
def test_the_signoff_verdict_needs_every_piece(change, words):
    assert signed_off(_so()) and handover.signoff_text(_so()).endswith(": signed off")
    so = _so(**change)
    assert not signed_off(so)
    assert words in handover.signoff_text(so) and handover.signoff_text(so).endswith("NOT signed off")
    for key in ("drc_complete", "drc_clean", "lvs_read", "lvs_match"):       # a field missing: not signed off
        assert not signed_off({k: v for k, v in _so().items() if k != key}), key
    assert not signed_off(None) and not signed_off({})


SIZE_ARGS = ["size", "--rs", "10k", "--cl", "200f", "--tau", "2n", "--window", "30%", "--polarity", "inverting",
             "--no-lib"]
SIZE_CELL = "tl_drv_r10k_c200f_t2n_w30_inv"


def test_size_whose_drc_run_wrote_no_report_is_not_signed_off(tmp_path, monkeypatch, capsys):
    """``taperloop size`` with the kit DRC run standing in as one that writes nothing (its LVS runs
    for real): exit 1, the last line and the report say the DRC report is missing."""
    calls = _kit_run_writes(monkeypatch, {})
    out = tmp_path / "run"
    rc = cli.main(SIZE_ARGS + ["--out", str(out)])
    lines = capsys.readouterr().out.strip().splitlines()
    assert len(calls) == 1 and rc == 1, lines
    assert lines[-1].startswith("sign-off: no complete DRC report (") and "no merged report of both decks" in lines[-1]
    assert lines[-1].endswith("NOT signed off"), lines[-1]
    rep = json.loads((out / "report.json").read_text())
    so = rep["signoff"]
    assert so["drc_markers"] is None and so["drc_complete"] is False and so["drc_clean"] is False
    assert "no merged report of both decks" in so["drc_missing"] and not signed_off(so)
    assert "no complete DRC report" in (out / "report.md").read_text()


def test_size_without_signoff_says_so(tmp_path, capsys):
    out = tmp_path / "run"
    rc = cli.main(SIZE_ARGS + ["--no-signoff", "--out", str(out)])
    lines = capsys.readouterr().out.strip().splitlines()
    assert rc == 0 and lines[-1] == f"sign-off: {cli.SIGNOFF_NOT_RUN}", lines[-1]
    rep = json.loads((out / "report.json").read_text())
    assert rep["signoff"] is None and rep["signoff_status"] == cli.SIGNOFF_NOT_RUN
    md = (out / "report.md").read_text()
    assert f"Sign-off (kit DRC / LVS of the cell in its tap row): {cli.SIGNOFF_NOT_RUN}." in md
    assert "NOT RUN (--no-signoff)" in md


# === LVS databases ================================================================================
def write_lvsdb(path: Path) -> Path:
    """A whole lvsdb that matches: one NMOS (diffusion crossed by poly in a well) extracted by
    KLayout and compared with its one-transistor schematic."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    diff, poly, well, lbl, wlbl = (ly.layer(n, 0) for n in (1, 2, 3, 4, 5))
    top.shapes(diff).insert(kdb.Box(0, 0, 1000, 500))
    top.shapes(poly).insert(kdb.Box(400, -200, 600, 700))
    top.shapes(well).insert(kdb.Box(-500, -500, 1500, 1000))
    for t, x, y in (("A", 100, 100), ("B", 900, 100), ("G", 500, 650)):
        top.shapes(lbl).insert(kdb.Text(t, kdb.Trans(x, y)))
    top.shapes(wlbl).insert(kdb.Text("W", kdb.Trans(-400, -400)))
    db = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(ly, top, []))
    rdiff, rpoly, rwell = db.make_layer(diff, "diff"), db.make_layer(poly, "poly"), db.make_layer(well, "well")
    rl, rw = db.make_text_layer(lbl, "lbl"), db.make_text_layer(wlbl, "wlbl")
    sd, gate = rdiff - rpoly, rdiff & rpoly
    db.register(sd, "sd")
    db.extract_devices(kdb.DeviceExtractorMOS4Transistor("NMOS"), {"SD": sd, "G": gate, "P": rpoly, "W": rwell})
    for r in (rpoly, sd, rwell):
        db.connect(r)
    db.connect(rpoly, rl)
    db.connect(sd, rl)
    db.connect(rwell, rw)
    db.extract_netlist()
    db.netlist().make_top_level_pins()
    cir = path.with_suffix(".cir")
    cir.write_text(".SUBCKT TOP A B G W\nM1 A G B W NMOS L=0.2u W=0.5u\n.ENDS\n")
    ref = kdb.Netlist()
    ref.read(str(cir), kdb.NetlistSpiceReader())
    db.reference = ref
    assert db.compare(kdb.NetlistComparer())
    db.write(str(path), True)
    return path


@pytest.fixture(scope="module")
def lvsdb_text(tmp_path_factory) -> str:
    return write_lvsdb(tmp_path_factory.mktemp("lvsdb") / "TOP.lvsdb").read_text()


LVSDB_CASES = {
    "empty": (lambda t: "", "the lvsdb has no schematic netlist and no cross-reference"),
    "cut short": (D.cut_short, "the lvsdb cannot be read ("),
    "a line that does not parse": (lambda t: D.garble_line(t, r"^\s+D\(1 "), "the lvsdb cannot be read ("),
    "no cross-reference": (lambda t: D.drop_lvsdb_section(t, "Z"), "the lvsdb has no cross-reference"),
    "no schematic": (lambda t: D.drop_lvsdb_section(t, "H"), "the lvsdb cannot be read ("),
    "only its header": (lambda t: D.cut_short(t, t.index("\n") + 1), "the lvsdb has no schematic netlist"),
}


def test_a_whole_lvsdb_matches(tmp_path, lvsdb_text):
    """The twin: the lvsdb as written reads and matches."""
    f = tmp_path / "TOP.lvsdb"
    f.write_text(lvsdb_text)
    v = lvs.read_lvsdb(f)
    assert v.ok and v.problems == []


def test_a_missing_lvsdb_is_named(tmp_path):
    with pytest.raises(LvsdbError, match="TOP.lvsdb: no lvsdb"):
        lvs.read_lvsdb(tmp_path / "TOP.lvsdb")


@pytest.mark.parametrize("case", list(LVSDB_CASES))
def test_a_garbled_lvsdb_is_refused_naming_what(tmp_path, lvsdb_text, case):
    make, words = LVSDB_CASES[case]
    f = tmp_path / "TOP.lvsdb"
    f.write_text(make(lvsdb_text))
    with pytest.raises(LvsdbError) as e:
        lvs.read_lvsdb(f)
    assert str(f) in str(e.value) and words in str(e.value), str(e.value)


@pytest.mark.parametrize("case", ["missing", *LVSDB_CASES])
def test_an_lvs_run_with_no_whole_lvsdb_fails_on_its_lvsdb_term(tmp_path, monkeypatch, lvsdb_text, case):
    """run_lvs with the kit run standing in: it writes the damaged lvsdb (or none); the run fails
    on the ``lvsdb`` term alone, naming what is missing; with the whole lvsdb it matches."""
    files = {} if case == "missing" else {"TOP.lvsdb": LVSDB_CASES[case][0](lvsdb_text)}
    words = "no lvsdb written (exit 0)" if case == "missing" else LVSDB_CASES[case][1]
    _kit_run_writes(monkeypatch, files, module=lvs)
    r = lvs.run_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", "TOP", tmp_path / "lvs")
    assert not r.match and r.terms == frozenset({"lvsdb"}) and words in r.problems[0], r
    assert not handover.signoff_record(DrcResult(TOP, 0, {}, 0.0, 0, 1, True), r)["lvs_read"]
    _kit_run_writes(monkeypatch, {"TOP.lvsdb": lvsdb_text}, module=lvs)
    good = lvs.run_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", "TOP", tmp_path / "lvs")
    assert good.match and good.terms == frozenset()


# === fit files ====================================================================================
INV = "inv_lv_tt_27C.json"
LS = "ls_cc_ss_125C.json"


@pytest.fixture
def fits(tmp_path) -> Path:
    d = tmp_path / "fits"
    shutil.copytree(FITS, d)
    return d


def _rewrite(path: Path, damage) -> None:
    path.write_text(json.dumps(damage(json.loads(path.read_text()))))


FIT_CASES = {
    # (file, damage of the record, what the refusal names)
    "no range": (INV, lambda r: D.without_field(r, "range"), "field 'range' missing"),
    "no tau_in range": (LS, lambda r: D.without_field(r, "range", "tau_in"), ".range: field 'tau_in' missing"),
    "no sub-model table": (INV, lambda r: D.without_field(r, "tables", 1, "submodels"),
                           ".tables[1]: field 'submodels' missing"),
    "an empty sub-model list": (INV, lambda r: D.with_field(r, [], "tables", 0, "submodels"),
                                ".tables[0].submodels: a non-empty list expected"),
    "no rise form": (INV, lambda r: D.without_field(r, "tables", 0, "submodels", 2, "rise"),
                     ".tables[0].submodels[2]: field 'rise' missing"),
    "no beta sub-models": (LS, lambda r: D.without_field(r, "per_k", 0, "beta_sub"),
                           ".per_k[0]: field 'beta_sub' missing"),
    "no shifter tables": (LS, lambda r: D.without_field(r, "per_k"), "field 'per_k' missing"),
    "k1 a word": (INV, lambda r: D.with_field(r, "fast", "tables", 0, "submodels", 0, "k1"),
                  ".tables[0].submodels[0].k1: a number expected, found 'fast'"),
    "temperature a string": (INV, lambda r: D.with_field(r, "27", "temp_c"), ".temp_c: a number expected, found '27'"),
    "vdd true": (INV, lambda r: D.with_field(r, True, "vdd"), ".vdd: a number expected, found True"),
    "pull-up null": (LS, lambda r: D.with_field(r, None, "per_k", 1, "req_kohm"),
                     ".per_k[1].req_kohm: a number expected, found None"),
    "input capacitance short": (LS, lambda r: D.with_field(r, [1.0, 2.0], "cin_ff"),
                                ".cin_ff: a list of 3 numbers expected"),
    "range reversed": (INV, lambda r: D.with_field(r, [10000.0, 0.003], "range", "tau_in"),
                       "its low end above its high"),
}


def test_the_committed_fits_read_whole(fits):
    """The twin: every committed fit file reads, and the sizer's models load from a copy."""
    names = sorted(p.name for p in FITS.glob("*.json"))
    assert len(names) == 18 and INV in names and LS in names
    for n in names:
        fitfile.read(FITS / n)
    Models(fits)


@pytest.mark.parametrize("case", list(FIT_CASES))
def test_a_fit_file_lacking_a_field_or_a_number_is_refused(fits, case):
    name, damage, words = FIT_CASES[case]
    _rewrite(fits / name, damage)
    with pytest.raises(FitFileError) as e:
        fitfile.read(fits / name)
    assert f"fit file {fits / name}" in str(e.value) and words in str(e.value), str(e.value)
    with pytest.raises(FitFileError, match=name):
        Models(fits)


@pytest.mark.parametrize("damage,words", [(D.cut_short, "not whole JSON"), (lambda t: "", "not whole JSON"),
                                          (lambda t: "[1, 2]", "a record expected, found list")])
def test_a_fit_file_cut_short_or_not_a_record_is_refused(fits, damage, words):
    f = fits / INV
    f.write_text(damage(f.read_text()))
    with pytest.raises(FitFileError, match=words) as e:
        Models(fits)
    assert INV in str(e.value)


def test_a_missing_fit_file_is_named(fits):
    (fits / LS).unlink()
    with pytest.raises(FileNotFoundError, match=re.escape(f"no fit file {LS} in {fits}")):
        Models(fits)


def test_size_refuses_a_damaged_fit_in_one_line(fits, tmp_path, capsys):
    _rewrite(fits / INV, FIT_CASES["no sub-model table"][1])
    out = tmp_path / "run"
    rc = cli.main(SIZE_ARGS + ["--no-signoff", "--fits", str(fits), "--out", str(out)])
    err = capsys.readouterr().err.strip()
    assert rc == 2 and len(err.splitlines()) == 1 and "field 'submodels' missing" in err and INV in err, err
    assert not out.exists()


# === the unmet list ===============================================================================
UNMET_CASES = {
    "no table": (lambda t: D.drop_lines(t, r"^\|"), "no table (header and separator)"),
    "a header alone": (lambda t: D.drop_lines(t, r"^\|(?! id \|)"), "no table (header and separator)"),
    "a row short of a cell": (lambda t: D.replace_once(t, "| io-pad-drivers | drivers sized",
                                                       "| io-pad-drivers drivers sized"), "4 cells where 5 are needed"),
    "a row with a cell too many": (lambda t: D.replace_once(t, "| io-pad-drivers |", "| io-pad-drivers | x |"),
                                   "6 cells where 5 are needed"),
    "an empty id": (lambda t: D.replace_once(t, "| io-pad-drivers |", "|  |"), "a row with an empty id"),
    "an id of backticks alone": (lambda t: D.replace_once(t, "| io-pad-drivers |", "| `` |"),
                                 "a row with an empty id"),
    "a row that lost its leading bar": (lambda t: D.replace_once(t, "| io-pad-drivers |", "io-pad-drivers |"),
                                        "holds table cells but does not start with '|'"),
    "a row that lost its closing bar": (lambda t: D.replace_once(t, "| `README.md` |\n", "| `README.md`\n"),
                                        "not a table row"),
}


def test_the_committed_unmet_list_reads():
    """The twin: the committed list parses, its rows are printed with their count, and a release
    is refused while it holds a row."""
    rows = unmet.read()
    assert rows and all(r.id for r in rows)
    assert unmet.main(["--release-check"]) == 1


@pytest.mark.parametrize("case", list(UNMET_CASES))
def test_a_garbled_unmet_list_is_refused_naming_the_line(tmp_path, capsys, case):
    damage, words = UNMET_CASES[case]
    text = damage(unmet.UNMET.read_text())
    with pytest.raises(unmet.UnmetListError, match=re.escape(words)):
        unmet.parse(text)
    f = tmp_path / "UNMET.md"
    f.write_text(text)
    for argv in (["--file", str(f)], ["--file", str(f), "--release-check"]):   # .ci/run's print, make release
        assert unmet.main(argv) == 2, argv
        err = capsys.readouterr().err
        assert f"unmet list {f}:" in err and words in err, err


def test_a_missing_unmet_list_fails_naming_it(tmp_path):
    """As .ci/run prints it and ``make release`` checks it: exit 2 naming the missing file, never
    an empty list (which would let a release through)."""
    gone = tmp_path / "UNMET.md"
    with pytest.raises(unmet.UnmetListError, match=re.escape(f"no unmet list at {gone}")):
        unmet.read(gone)
    for extra in ([], ["--release-check"]):
        p = subprocess.run([sys.executable, "-m", "taperloop.unmet", "--file", str(gone), *extra], cwd=ROOT,
                           capture_output=True, text=True, timeout=60)
        assert p.returncode == 2 and f"no unmet list at {gone}" in p.stderr, (extra, p.stderr)
    assert unmet.main(["--file"]) == 2


# === a loop's report.json (build-driver) ============================================================
@pytest.fixture(scope="module")
def report(tmp_path_factory) -> tuple[Path, dict]:
    """A report.json as a loop that did not converge writes it (the fields build-driver reads), for
    the single-3.3 V driver sized for 1 MOhm, 0.5 pF, 10 ns: its design and the sha256 of the
    cell that design draws."""
    spec = Spec(1e6, 0.5e-12, 10e-9, 0.3)
    name = spec.cell_name(single=True)
    design = drvcell.design_record(size_hv(spec, Models()), name)
    drawn = handover.drawn_hashes(drvcell.draw(drvcell.spec_from_design(design, name)))
    rep = dict(status="NOT CONVERGED: iteration limit reached after 1 of at most 1 iteration(s)", converged=False,
               cell=name, liberty=None, design=design,
               files={k: dict(name=f"{name}.{k}", sha256=drawn[k]) for k in ("gds", "cdl")})
    path = tmp_path_factory.mktemp("report") / "report.json"
    path.write_text(json.dumps(rep, indent=1))
    return path, rep


REPORT_CASES = {
    # (damage of the record, what the refusal names)
    "no status": (lambda r: D.without_field(r, "status"), "field 'status' missing"),
    "no converged": (lambda r: D.without_field(r, "converged"), "field 'converged' missing"),
    "no cell": (lambda r: D.without_field(r, "cell"), "field 'cell' missing"),
    "no design": (lambda r: D.without_field(r, "design"), "field 'design' missing"),
    "no stages": (lambda r: D.without_field(r, "design", "stages"), "field 'stages' missing"),
    "no GDS hash": (lambda r: D.without_field(r, "files", "gds", "sha256"), "field 'files.gds.sha256' missing"),
    "converged a string": (lambda r: D.with_field(r, "no", "converged"),
                           "field 'converged' is \"no\", not true or false"),
    "cell a number": (lambda r: D.with_field(r, 5, "cell"), "field 'cell' is 5, not a string"),
    "a hash a number": (lambda r: D.with_field(r, 12, "files", "cdl", "sha256"),
                        "field 'files.cdl.sha256' is 12, not a sha256"),
    "a width a string": (lambda r: D.with_field(r, "0.4", "design", "stages", 0, "wn_um"),
                         "field 'wn_um' is '0.4', not a number"),
    "a finger count a number": (lambda r: D.with_field(r, 1.5, "design", "stages", 0, "nf"),
                                "field 'nf' is 1.5, not an integer"),
    "converged without Liberty": (lambda r: D.with_field(r, True, "converged"), "field 'liberty.slews_ns' missing"),
    "converged, its slews a string": (
        lambda r: D.with_field(D.with_field(r, True, "converged"), dict(slews_ns="0.05", loads_pf=[0.25]), "liberty"),
        "field 'liberty.slews_ns' is \"0.05\", not a list of positive numbers"),
}


def test_a_whole_report_draws_its_cell_again(report, tmp_path, capsys):
    """The twin: the report as written passes checked_spec and build-driver draws its cell."""
    path, rep = report
    got, spec = checked_spec(path)
    assert got == rep and spec.name == rep["cell"]
    dst = tmp_path / "again"
    assert cli.main(["build-driver", str(path), "--out", str(dst)]) == 0, capsys.readouterr().err
    assert sorted(p.name for p in dst.iterdir()) == sorted([f"{rep['cell']}.gds", f"{rep['cell']}.cdl"])
    assert handover.sha256(dst / f"{rep['cell']}.gds") == rep["files"]["gds"]["sha256"]


@pytest.mark.parametrize("case", list(REPORT_CASES))
def test_a_report_lacking_a_field_or_of_a_wrong_type_is_refused(report, tmp_path, capsys, case):
    path, rep = report
    damage, words = REPORT_CASES[case]
    bad = tmp_path / "report.json"
    bad.write_text(json.dumps(damage(rep)))
    with pytest.raises(ReportError) as e:
        checked_spec(bad)
    assert str(bad) in str(e.value) and words in str(e.value), str(e.value)
    dst = tmp_path / "x"
    assert cli.main(["build-driver", str(bad), "--out", str(dst)]) == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and words in err and not dst.exists(), err


@pytest.mark.parametrize("damage,words", [(D.cut_short, "not a report.json"), (lambda t: "", "not a report.json"),
                                          (lambda t: "[]", "no record at its top"), (None, "no such report file")])
def test_a_report_cut_short_or_missing_is_refused(report, tmp_path, damage, words):
    path, _ = report
    bad = tmp_path / "report.json"
    if damage is not None:
        bad.write_text(damage(path.read_text()))
    with pytest.raises(ReportError, match=words):
        checked_spec(bad)


# === the routed block: DEF, OpenSTA's log, the flow's finish report ================================
DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tl_block ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 40000 30240 ) ;
ROW ROW_0 CoreSite 0 0 N DO 100 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - TAP_0 tl_tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - u_inv tl_lv_inv_1 + PLACED ( 1920 0 ) N ;
    - u_buf tl_lv_buf_2
      + PLACED ( 4800 0 ) FN ;
    - TAP_1 tl_tap + SOURCE DIST + FIXED ( 12000 0 ) N ;
END COMPONENTS
PINS 0 ;
END PINS
END DESIGN
"""
WIDTHS = {"tl_tap": 0.96, "tl_lv_inv_1": 1.44, "tl_lv_buf_2": 2.4}


def test_a_whole_def_is_read(tmp_path):
    """The twin: every component with its location (um), the die, the tap runs."""
    f = tmp_path / "6_final.def"
    f.write_text(DEF)
    comps = B.read_def_components(f)
    assert comps == [("TAP_0", "tl_tap", 0.0, 0.0, "N"), ("u_inv", "tl_lv_inv_1", 0.96, 0.0, "N"),
                     ("u_buf", "tl_lv_buf_2", 2.4, 0.0, "FN"), ("TAP_1", "tl_tap", 6.0, 0.0, "N")]
    assert B._die(f) == (20.0, 15.12)
    assert B.tap_runs(comps, WIDTHS) == [0.0, 5.04, 0.0]


DEF_CASES = {
    "empty": (lambda t: "", "the DEF is empty"),
    "cut short in its components": (lambda t: D.cut_short(t, "    - u_buf"), "without a COMPONENTS ... END COMPONENTS"),
    "no COMPONENTS section": (lambda t: D.drop_lines(t, r"COMPONENTS|^\s+[-+]"), "without a COMPONENTS"),
    "a component line lost": (lambda t: D.drop_lines(t, r"u_inv"),
                              "COMPONENTS declares 4 components, the section holds 3"),
    "a component without a location": (lambda t: D.replace_once(t, "+ PLACED ( 4800 0 ) FN ;", "+ UNPLACED ;"),
                                       "component u_buf (tl_lv_buf_2) has no location"),
    "no units": (lambda t: D.drop_lines(t, r"^UNITS"), "DEF without UNITS DISTANCE MICRONS"),
}


@pytest.mark.parametrize("case", ["missing", *DEF_CASES])
def test_a_def_missing_or_garbled_is_refused(tmp_path, case):
    f = tmp_path / "6_final.def"
    words = "no DEF" if case == "missing" else DEF_CASES[case][1]
    if case != "missing":
        f.write_text(DEF_CASES[case][0](DEF))
    with pytest.raises(B.BlockReportError) as e:
        B.read_def_components(f)
    assert str(f) in str(e.value) and words in str(e.value), str(e.value)


@pytest.mark.parametrize("damage,words", [(lambda t: D.drop_lines(t, r"^DIEAREA"), "DEF without a DIEAREA"),
                                          (lambda t: D.drop_lines(t, r"^UNITS"), "DEF without UNITS"),
                                          (lambda t: "", "the DEF is empty")])
def test_a_def_without_its_die_is_refused(tmp_path, damage, words):
    f = tmp_path / "6_final.def"
    f.write_text(damage(DEF))
    with pytest.raises(B.BlockReportError, match=words):
        B._die(f)


def test_tap_runs_refuse_what_they_cannot_measure(tmp_path):
    f = tmp_path / "6_final.def"
    f.write_text(DEF)
    comps = B.read_def_components(f)
    with pytest.raises(B.BlockReportError, match=re.escape("no width for master(s) tl_lv_buf_2")):
        B.tap_runs(comps, {k: v for k, v in WIDTHS.items() if k != "tl_lv_buf_2"})
    with pytest.raises(B.BlockReportError, match="no placed component"):
        B.tap_runs([], WIDTHS)


STA_LOG = """Startpoint: u_ff1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: u_ff2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
   0.412   slack (MET)
TL_WNS 0.4120
TL_TNS 0.0000
wns max 0.41
tns max 0.00
"""
FINISH = """==========================================================================
finish report_tns
--------------------------------------------------------------------------
tns max 0.00

==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 0.41
"""


def test_whole_timing_reports_are_read(tmp_path):
    """The twin: WNS, TNS, the worst path and the flow's own figures."""
    rpt = tmp_path / "6_finish.rpt"
    rpt.write_text(FINISH)
    t = B.read_timing(STA_LOG, tmp_path / "sta.log", rpt)
    assert (t.wns, t.tns, t.worst_path, t.flow_worst_slack, t.flow_tns) == (0.412, 0.0, "u_ff1 -> u_ff2", 0.41, 0.0)


TIMING_CASES = {
    # (damage of the OpenSTA log, of the finish report (None: the file missing), what is named)
    "no WNS line": (lambda t: D.drop_lines(t, r"^TL_WNS"), lambda t: t, "sta.log: no 'TL_WNS <number>' line"),
    "a WNS that is not a number": (lambda t: D.replace_once(t, "TL_WNS 0.4120", "TL_WNS -"), lambda t: t,
                                   "no 'TL_WNS <number>' line"),
    "no TNS line": (lambda t: D.drop_lines(t, r"^TL_TNS"), lambda t: t, "sta.log: no 'TL_TNS <number>' line"),
    "an empty log": (lambda t: "", lambda t: t, "sta.log: no 'TL_WNS <number>' line"),
    "no worst path": (lambda t: D.drop_lines(t, r"^(Start|End)point"), lambda t: t, "sta.log: no worst path"),
    "no finish report": (lambda t: t, None, "6_finish.rpt: no finish report of the flow"),
    "an empty finish report": (lambda t: t, lambda t: "", "6_finish.rpt: the finish report of the flow is empty"),
    "a finish report without its slack": (lambda t: t, lambda t: D.drop_lines(t, r"^worst slack"),
                                          "6_finish.rpt: no 'worst slack max <number>' line"),
    "a finish report cut short": (lambda t: t, lambda t: D.cut_short(t, "worst slack"),
                                  "6_finish.rpt: no 'worst slack max <number>' line"),
    "a finish report without its TNS": (lambda t: t, lambda t: D.drop_lines(t, r"^tns max"),
                                        "6_finish.rpt: no 'tns max <number>' line"),
}


@pytest.mark.parametrize("case", list(TIMING_CASES))
def test_timing_reports_missing_a_line_are_refused(tmp_path, case):
    log_damage, rpt_damage, words = TIMING_CASES[case]
    rpt = tmp_path / "6_finish.rpt"
    if rpt_damage is not None:
        rpt.write_text(rpt_damage(FINISH))
    with pytest.raises(B.BlockReportError, match=re.escape(words)):
        B.read_timing(log_damage(STA_LOG), tmp_path / "sta.log", rpt)


def test_a_routed_cdl_without_a_subcircuit_is_refused():
    """write_cdl's netlist of the routed block flattened into its masters' transistors (the twin),
    and the same netlist without its .SUBCKT line refused."""
    lib = {"tl_lv_inv_1": ".SUBCKT tl_lv_inv_1 A Y VDD VSS\nMN Y A VSS VSS sg13_lv_nmos W=0.3u L=0.13u\n.ENDS\n"}
    top = ".SUBCKT tl_block a y VDD VSS\nXu1 a y VDD VSS tl_lv_inv_1\n.ENDS\n"
    flat = B.flatten_cdl(top, lib).splitlines()
    assert flat[1:] == [".SUBCKT tl_block a y VDD VSS", "Mu1/N y a VSS VSS sg13_lv_nmos W=0.3u L=0.13u", ".ENDS"]
    with pytest.raises(B.BlockReportError, match="holds no .SUBCKT"):
        B.flatten_cdl(D.drop_lines(top, r"^\.SUBCKT"), lib)
