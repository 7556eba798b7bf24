"""The driver spec's cases in CI: every case of tests/cases/drivers.csv through the closed loop
(generate, extract, simulate the whole driver at tt/ss x -40/27/125 C, refit, resize).  Every case
converges with its extracted output in the window at all six points, but the one no cross-domain
driver can meet (200 fF at 10 ns, see tests/test_size.py), which the loop refuses at its first
sizing; every converged loop hands over its cell and views (GDS, CDL, LEF, Verilog, Liberty at
the six points with slews reaching the real input edge, report), and the cells pass the kit DRC
and LVS."""
import json

import pytest

from taperloop.drivers_report import SHEET, read_cases
from taperloop.handover import cell_files, liberty_files, signed_off
from taperloop.views import liberty

pytestmark = pytest.mark.kit
CASES = {s.cell_name(): s for s in read_cases()}
INFEASIBLE = {"tl_drv_r100meg_c200f_t10n_w30"}
REBUILT = "tl_drv_r1meg_c500f_t10n_w30"          # the case build-driver draws again here


def converged(driver_loops) -> list[str]:
    return sorted(n for n, r in driver_loops.items() if r["status"] == "converged")


def report(work, name: str) -> dict:
    return json.loads((work / "loops" / name / "report.json").read_text())


def test_all_sixteen_cases_ran(driver_loops):
    assert set(driver_loops) == set(CASES) and len(CASES) == 16


def test_every_case_converges_but_the_one_no_driver_can_meet(driver_loops):
    failed = {n: r["status"] for n, r in driver_loops.items() if r["status"] != "converged"}
    assert set(failed) == INFEASIBLE, failed
    for n in INFEASIBLE:
        assert "no cross-domain driver meets" in failed[n]


def test_extracted_output_lands_in_the_window_at_six_points(driver_loops):
    for n, r in driver_loops.items():
        if n in INFEASIBLE:
            continue
        lo, hi = CASES[n].band
        assert len(r["extracted"]) == 6
        for p, v in r["extracted"].items():
            assert lo <= v["rise"] <= hi and lo <= v["fall"] <= hi, (n, p, v)
        assert r["problems"] == [] and 2 <= r["iterations"] <= r["max_iter"], n


def test_extracted_energy_agrees_with_the_model_and_lies_above_the_floor(driver_loops):
    for n, r in driver_loops.items():
        if n in INFEASIBLE:
            continue
        e, m, floor = r["energy_extracted_pj"], r["energy_model_pj"], r["floor_pj"]
        assert e > floor, n
        assert abs(e / m - 1) < 0.05, (n, e, m)


def test_converged_cells_pass_kit_drc_and_lvs(driver_loops, all_loops, work):
    """The hand-over's kit DRC and LVS of each converged cell in its tap row, as report.json
    records it: the LVS run by the loop into its folder, the DRC on one sheet of every converged
    cell's bench (run_loops: signoff.sheet; the single-3.3 V loops' too), whose merged report of
    both decks exists and whose sheet holds exactly those benches."""
    import klayout.db as kdb
    assert len(converged(driver_loops)) == 15
    names = converged(all_loops)
    bad = {}
    for n in names:
        so = report(work, n)["signoff"]
        if not signed_off(so):
            bad[n] = (so["drc_markers"], so["lvs_problems"][:3])
        assert list((work / "loops" / n / "signoff" / n).glob("lvs/*.lvsdb")), n
    assert not bad, bad
    sheet = work / "loops" / SHEET
    assert list(sheet.glob("drc/*_full.lyrdb"))
    (gds,) = sheet.glob("*.gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    benches = [kdb.Layout() for _ in names]
    for n, b in zip(names, benches):
        b.read(str(work / "loops" / n / "signoff" / n / "tb" / f"{n}_tb.gds"))
    shapes = lambda l: sum(1 for c in l.each_cell() for li in l.layer_indexes() for _ in c.shapes(li).each())
    assert shapes(ly) == sum(shapes(b) for b in benches) > 0


def lib_checks(name: str, spec, rep: dict, text: str) -> list[str]:
    """What a hand-over's Liberty of one corner must hold: the driver cell, input slews reaching
    its real input edge (measured through R_s, and 2.2 R_s C_A with the file's own pin
    capacitance), loads bracketing C_L; [] when it does."""
    lib = liberty.parse(text)
    if not lib.find("cell", name):
        return [f"no cell {name}"]
    tables = liberty.arc_tables(lib, name, "A")
    slews, loads = tables["cell_rise"][0], tables["cell_rise"][1]
    (pin,) = lib.find("cell", name)[0].find("pin", "A")
    rc_edge = 2.2 * spec.rs * float(pin.attrs["capacitance"]) * 1e-12 * 1e9
    edge = rep["figures"]["input_edge_ns"]["extracted"]
    bad = []
    if not (edge and max(slews) >= edge and max(slews) >= rc_edge):
        bad.append(f"slews {slews} short of the input edge {edge} ns (2.2 R_s C_A {rc_edge:.4g} ns)")
    if not min(loads) < spec.cl * 1e12 < max(loads):
        bad.append(f"loads {loads} do not bracket C_L {spec.cl * 1e12:g} pF")
    return bad


def test_every_converged_loop_hands_over_its_cell_and_views(driver_loops, work):
    bad = {}
    for n in converged(driver_loops):
        out, spec = work / "loops" / n, CASES[n]
        rep = report(work, n)
        assert rep["status"] == "converged" and rep["converged"] and rep["design"]["cell"] == n
        assert rep["polarity"] == ("inverting" if driver_loops[n]["inverting"] else "non-inverting")
        files = {k: out / f for k, f in cell_files(n).items()}
        missing = [f.name for f in list(files.values()) + [out / f for f in liberty_files(n)] if not f.is_file()]
        if missing:
            bad[n] = missing
            continue
        assert f"\n.SUBCKT {n} A Y VDD VDDH VSS\n" in files["cdl"].read_text(), n
        assert f"\nMACRO {n}\n" in files["lef"].read_text(), n
        assert f"module {n} (" in files["v"].read_text() and "`ifdef USE_POWER_PINS" in files["v"].read_text()
        nopg = files["v_nopg"].read_text()
        assert f"module {n} (" in nopg and "VDD" not in nopg, n
        for f in liberty_files(n):
            miss = lib_checks(n, spec, rep, (out / f).read_text())
            if miss:
                bad[f] = miss
        assert rep["liberty"]["slews_ns"][-1] >= rep["figures"]["input_edge_ns"]["extracted"], n
    assert not bad, bad


def test_build_driver_rebuilds_a_converged_driver_byte_for_byte(driver_loops, work, tmp_path):
    """build-driver on a converged loop's report.json: every view equal to the loop's, byte for
    byte; its Liberty comes from the decks' cache (no deck simulated)."""
    from taperloop import cli
    from taperloop.spice.ngspice import decks_simulated
    assert driver_loops[REBUILT]["status"] == "converged"
    out = work / "loops" / REBUILT
    n0 = decks_simulated()
    assert cli.main(["build-driver", str(out / "report.json"), "--out", str(tmp_path)]) == 0
    assert decks_simulated() == n0
    names = list(cell_files(REBUILT).values()) + liberty_files(REBUILT)
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(names)
    for f in names:
        assert (tmp_path / f).read_bytes() == (out / f).read_bytes(), f


def test_the_hand_over_sheet_fails_the_one_damaged_driver_alone(driver_loops, work, tmp_path):
    """run_loops checks the converged cells on one kit DRC sheet and finishes each hand-over with
    its own part (sign_off_on_sheet).  Two converged hand-overs prepared again from their reports,
    each bench a copy, one copy with a lone Metal1 wire under the kit's minimum width (M1.a,
    0.16 um: 0.10 um planted): on one sheet, the damaged one's report counts M1.a and is not
    signed off, the other's is clean and signed off; a record without a prepared hand-over passes
    through as it was."""
    from damage import layout
    from taperloop.drivers_report import sign_off_on_sheet
    from taperloop.signoff.lvs import LvsResult
    from taperloop.signoff.sheet import Part
    a, b = converged(driver_loops)[:2]
    records = []
    for n in (a, b):
        src = work / "loops" / n / "signoff" / n / "tb" / f"{n}_tb.gds"
        out = tmp_path / n
        out.mkdir()
        gds = out / src.name
        if n == a:
            layout.thin_wire(src, gds, "Metal1", width=0.10, length=1.0, clear=0.36)
        else:
            gds.write_bytes(src.read_bytes())
        rep = dict(report(work, n), signoff=None)
        pending = dict(out=out, rep=rep, files=[], part=Part(n, gds, f"{n}_tb"),
                       lvs=LvsResult(f"{n}_tb", True), drc=None, liberty_seconds=0, liberty_decks=0, seconds=0)
        records.append(dict(cell=n, status="converged", pending=pending))
    records.append(dict(cell="tl_drv_not_converged", status="iteration limit reached"))
    done = sign_off_on_sheet(records, tmp_path / "sheet" / "drc")
    assert [r["cell"] for r in done] == [a, b, "tl_drv_not_converged"] and done[2] == records[2]
    assert all("pending" not in r for r in done)
    so = {n: json.loads((tmp_path / n / "report.json").read_text())["signoff"] for n in (a, b)}
    assert so[a]["drc_markers"] >= 1 and not so[a]["drc_clean"] and done[0]["handover"]["signed_off"] is False
    assert so[b]["drc_markers"] == 0 and so[b]["drc_clean"] and done[1]["handover"]["signed_off"] is True
    assert json.loads((tmp_path / a / "loop.json").read_text())["handover"]["signed_off"] is False


def test_single_hv_driver_beside_the_cross_domain_one_after_extraction(driver_loops, single_loops, work):
    """The paper's argument (Computer-aided Design of Cross-voltage-domain Energy-optimized Tapered
    Buffers, sec. 5) after extraction, not only in the sizing: from a 1 kOhm source the single-3.3 V
    driver spends less energy than the cross-domain one (no shifter to pay for); from a 10 MOhm
    source the cross-domain driver spends less (a 3.3 V first stage on a slow RC edge burns
    short-circuit energy).  Both of each pair converged, signed off, and extracted at tt 27 C on the
    same bench (tests/conftest.py SINGLE_CASES; the other cases' pairs: reports/drivers.md)."""
    from conftest import SINGLE_CASES
    cheaper_single = {"tl_drv_r1k_c200f_t1n_w30": True, "tl_drv_r10meg_c500f_t2n_w30": False}
    assert set(cheaper_single) == set(SINGLE_CASES)
    energy = {}
    for cv in SINGLE_CASES:
        hv = CASES[cv].cell_name(single=True)
        for n, loops in ((cv, driver_loops), (hv, single_loops)):
            assert loops[n]["status"] == "converged", (n, loops[n]["status"])
            so = report(work, n)["signoff"]
            assert signed_off(so), (n, so)
            energy[n] = report(work, n)["figures"]["energy_pj"]["extracted"]
        e_cv, e_hv = energy[cv], energy[hv]
        assert (e_hv < e_cv) == cheaper_single[cv], (cv, e_cv, hv, e_hv)
