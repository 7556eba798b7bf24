"""The kit LVS, as we run it, on damaged copies of bench schematics: one device's W or L moved
just past the MOS tolerance (each side) fails, just inside it matches; two ports swapped on the
cell's .SUBCKT line fail; and each case names the term of the verdict that caught it
(taperloop.signoff.lvs).  Four subjects: an lv cell, an hv cell, a level shifter and a
generated driver.  Every kit run of the schematic cases goes in one pool.  And damaged layouts:
the generated driver's back-end (3.3 V) stage, and the hv cell whole, drawn without ThickGateOx
fail on device type (the stage's devices extract as sg13_lv_* where the schematic has
sg13_hv_*), while the untouched copies match."""
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest
from damage import deck as D
from damage import layout as LY
from damage import lvs_checks
from damage import netlist as N

from taperloop.guards import tool_env
from taperloop.build import sandwich
from taperloop.cells import build
from taperloop.cells.driver import DriverSpec, InvSize, ShifterSize, register
from taperloop.cores import nproc
from taperloop.signoff import lvs as L
from taperloop.signoff.kit import deck_dir, kit_python
from taperloop.pcells.taps import TAP_W
from taperloop.tech import LAYERS, um
from taperloop.spice.probe import devices
from taperloop.unmet import check_row

pytestmark = pytest.mark.kit

DRIVER = DriverSpec("tl_drv_t_lvs", (InvSize("lv", 0.55, 0.80, 1, 0.13),),
                    ShifterSize(InvSize("lv", 0.55, 0.80, 1, 0.13), 0.60, 2, 0.30, 0.45),
                    (InvSize("hv", 0.60, 1.23, 2, 0.45),))
# subject -> the device whose W is moved, the (other) device whose L is moved
SUBJECTS = {
    "tl_lv_inv_1": {"W": "MN0", "L": "MP0"},
    "tl_hv_inv_1": {"W": "MP0", "L": "MN0"},
    "tl_ls_up_cc": {"W": "MN1", "L": "MP2"},            # MN1: four fingers; MP2: L 1.0
    DRIVER.name: {"W": "MNB0", "L": "MPP1"},            # MNB0: two fingers; MPP1: latch PMOS
}
PAST, UNDER = 1.01, 0.99            # multiples of the stated tolerance
SIZES = [(p, s, k) for p in ("W", "L") for s in (+1, -1) for k in (PAST, UNDER)]
SWAPS = (("A", "Y"), ("VDD", "VSS"), ("VDD", "VDDH"))
PAIRING = frozenset({"circuit", "devices", "nets"})      # KLayout's netlist compare
NAMES = frozenset({"ports", "pins"})                     # the deck's port check and ours


def _factor(sign: int, k: float) -> float:
    """The scale of a kit case: relative only, as the absolute part is nil
    (test_mos_tolerance_is_klayouts_default holds both parts)."""
    return 1 + sign * k * L.MOS_REL_TOL


def _size_id(p, s, k) -> str:
    return f"{p}{'+' if s > 0 else '-'}{'past' if k == PAST else 'under'}"


def _swap_id(a, b) -> str:
    return f"swap_{a}_{b}"


def _copy(src, out) -> None:
    shutil.copyfile(src, out)


def _deck_says_match(run_dir) -> bool:
    """The deck's own verdict, from its summary in the run log."""
    m = re.findall(r"Comparison mode: (PASS|FAIL)", (run_dir / "lvs.log").read_text())
    assert len(m) == 1, f"no single verdict in {run_dir / 'lvs.log'}"
    return m[0] == "PASS"


@pytest.fixture(scope="module")
def runs(work):
    """Every case of every subject through the kit LVS, once, on nproc() workers:
    {(subject, case id): dict(result, run_dir, src, copy, values)}."""
    register(DRIVER)
    root = work / "lvs_damage"
    benches = {n: sandwich(n, root / n / "tb") for n in SUBJECTS}

    def case(subject, cid, make):
        gds, cdl, top = benches[subject]
        d = root / subject / cid
        copy = d / f"{top}.cdl"
        values = make(cdl, copy)
        return dict(result=L.run_lvs(gds, copy, top, d / "lvs"), run_dir=d / "lvs", src=cdl, copy=copy,
                    values=values)

    jobs = {}
    for n in SUBJECTS:
        jobs[(n, "ok")] = _copy
        for p, s, k in SIZES:
            jobs[(n, _size_id(p, s, k))] = (lambda src, out, n=n, p=p, f=_factor(s, k):
                                            N.scale_device(src, out, SUBJECTS[n][p], p, f))
        for a, b in SWAPS:
            jobs[(n, _swap_id(a, b))] = lambda src, out, n=n, a=a, b=b: N.swap_ports(src, out, n, a, b)
    for n, cid in jobs:
        (root / n / cid).mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=nproc()) as ex:
        futs = {key: ex.submit(case, *key, make) for key, make in jobs.items()}
        out = {key: f.result() for key, f in futs.items()}
    print(f"\n{len(jobs)} kit LVS runs on {nproc()} workers: {time.monotonic() - t0:.1f} s")
    return out


def _ids(cases):
    return [f"{n}-{c}" for n, c in cases]


UNDAMAGED = [(n, "ok") for n in SUBJECTS]
PAST_CASES = [(n, _size_id(p, s, k)) for n in SUBJECTS for p, s, k in SIZES if k == PAST]
UNDER_CASES = [(n, _size_id(p, s, k)) for n in SUBJECTS for p, s, k in SIZES if k == UNDER]
SWAP_CASES = [(n, _swap_id(a, b)) for n in SUBJECTS for a, b in SWAPS]
SWAP_OF = {_swap_id(a, b): (a, b) for a, b in SWAPS}
ALL = UNDAMAGED + PAST_CASES + UNDER_CASES + SWAP_CASES


# --- the tolerance: stated once, the deck's, KLayout's default --------------------------------
_COMPARER = re.compile(r"\b(equal_parameters|EqualDeviceParameters|GenericDeviceParameterCompare|"
                       r"AllDeviceParametersAreEqual|tolerance|ignore_parameter)\b")
_CLASS = re.compile(r"^class\s+(\w+)\s*<\s*(?:RBA::)?(\w+)")


def _comparer_sites(lvs_dir) -> list[tuple[str, str | None, str]]:
    """Every statement of the LVS deck sources under ``lvs_dir`` that sets a device-parameter
    comparer or tolerance: (file, the KLayout class its Ruby class derives from or None, line)."""
    sites, bases = [], {}
    for f in sorted(lvs_dir.rglob("*.lvs")):
        cls = None
        for line in f.read_text().splitlines():
            if (m := _CLASS.match(line)):
                cls, bases[m.group(1)] = m.group(1), m.group(2)
            elif line.startswith("end"):
                cls = None
            if not line.lstrip().startswith("#") and _COMPARER.search(line):
                sites.append((f.name, cls, line.strip()))
    return [(f, _base(c, bases) if c else None, s) for f, c, s in sites]


def _base(cls: str, bases: dict) -> str:
    """The KLayout class a deck class derives from, through the deck's own classes."""
    while cls in bases:
        cls = bases[cls]
    return cls


def _mos_comparers(lvs_dir) -> list[str]:
    """The comparer statements that do or may apply to MOS devices: in a class derived from a
    MOS class, or anywhere but inside a (non-MOS) device class."""
    return [f"{f}: {s} (in {base})" for f, base, s in _comparer_sites(lvs_dir)
            if base is None or not base.startswith("DeviceClass") or "MOS" in base]


def test_no_comparer_on_mos_in_the_kit_deck():
    lvs_dir = deck_dir() / "lvs"
    assert _comparer_sites(lvs_dir), "the scan found no comparer at all: it is not reading the deck"
    assert _mos_comparers(lvs_dir) == []


@pytest.mark.parametrize("where", D.PLANTS)
def test_a_planted_mos_comparer_is_found(work, where):
    bad = D.plant_mos_comparer(deck_dir() / "lvs", work / "lvs_damage" / "deck" / where, where)
    assert len(_mos_comparers(bad)) == 1


def _mos_netlist(w: float, l: float) -> kdb.Netlist:
    nl = kdb.Netlist()
    dc = kdb.DeviceClassMOS4Transistor()
    dc.name = "mos"
    nl.add(dc)
    c = kdb.Circuit()
    c.name = "top"
    nl.add(c)
    dev = c.create_device(dc, "M1")
    for t in ("S", "G", "D", "B"):
        net = c.create_net(t)
        c.connect_pin(c.create_pin(t), net)
        dev.connect_terminal(t, net)
    dev.set_parameter("W", w)
    dev.set_parameter("L", l)
    return nl


def _klayout_matches(param: str, size: float, moved: float) -> bool:
    """KLayout's compare of two MOS4 devices, no comparer set, one with ``param`` (um) at
    ``size``, the other at ``size + moved``."""
    a = {"W": size, "L": size}
    b = dict(a)
    b[param] += moved
    return kdb.NetlistComparer().compare(_mos_netlist(a["W"], a["L"]), _mos_netlist(b["W"], b["L"]))


def test_mos_tolerance_is_klayouts_default():
    """A MOS4 class with no comparer set (as the deck's) in the klayout the kit runs: W and L
    match within the stated tolerance and not beyond, each side, at a small and a large size
    (so its absolute and relative parts both hold)."""
    kit = subprocess.run([kit_python(), "-c", "import klayout.db as k; print(k.__version__)"],
                         capture_output=True, text=True, check=True, env=tool_env()).stdout.strip()
    assert kit == kdb.__version__, f"the kit runs klayout {kit}, this probe {kdb.__version__}"
    for p in ("W", "L"):
        for size in (0.3, 30.0):
            limit = L.MOS_ABS_TOL + L.MOS_REL_TOL * size
            for s in (+1, -1):
                assert _klayout_matches(p, size, s * UNDER * limit), (p, size, s)
                assert not _klayout_matches(p, size, s * PAST * limit), (p, size, s)


# --- the damage functions change one thing, with every digit -----------------------------------
@pytest.mark.parametrize("key", PAST_CASES + UNDER_CASES, ids=_ids(PAST_CASES + UNDER_CASES))
def test_size_damage_changes_one_device(runs, key):
    r = runs[key]
    src, copy = r["src"].read_text().splitlines(), r["copy"].read_text().splitlines()
    assert len(src) == len(copy) and sum(a != b for a, b in zip(src, copy)) == 1
    p, dev = key[1][0], SUBJECTS[key[0]][key[1][0]]
    old, new = r["values"]
    got = {m.name: getattr(m, p.lower()) for m in devices(r["copy"].read_text())}
    assert got[dev] == new and new != old
    assert abs(new / old - 1) / L.MOS_REL_TOL == pytest.approx(PAST if "past" in key[1] else UNDER, rel=1e-6)


@pytest.mark.parametrize("key", SWAP_CASES, ids=_ids(SWAP_CASES))
def test_swap_damage_changes_one_line(runs, key):
    r = runs[key]
    src, copy = r["src"].read_text().splitlines(), r["copy"].read_text().splitlines()
    changed = [(a, b) for a, b in zip(src, copy) if a != b]
    assert len(src) == len(copy) and len(changed) == 1
    old, new = (line.split() for line in changed[0])
    a, b = SWAP_OF[key[1]]
    ia, ib = old.index(a), old.index(b)
    assert old[:2] == [".SUBCKT", key[0]] and new[ia] == b and new[ib] == a
    assert [i for i, (x, y) in enumerate(zip(old, new)) if x != y] == sorted((ia, ib))


# --- the kit LVS on the copies ---------------------------------------------------------------
@pytest.mark.parametrize("key", UNDAMAGED + UNDER_CASES, ids=_ids(UNDAMAGED + UNDER_CASES))
def test_undamaged_copy_and_size_under_tolerance_match(runs, key):
    """The undamaged copy, and W or L moved 0.99 x the tolerance (the tolerance is no wider than
    stated): a match, no term failing."""
    r = runs[key]["result"]
    assert r.match and r.terms == frozenset(), r.problems


@pytest.mark.parametrize("key", PAST_CASES, ids=_ids(PAST_CASES))
def test_size_past_tolerance_fails_in_the_pairing(runs, key):
    """Caught by KLayout's compare: the circuit, its one damaged device and the nets around it;
    the name checks are not what catches it."""
    r = runs[key]["result"]
    assert not r.match
    assert r.terms == PAIRING, (r.terms, r.problems)
    dev = SUBJECTS[key[0]][key[1][0]]
    bad = [p for p in r.problems if p.lstrip().startswith("device ")]
    assert len(bad) == 1 and re.search(rf"[ .]{dev[1:]}:", bad[0]), bad


@pytest.mark.parametrize("key", SWAP_CASES, ids=_ids(SWAP_CASES))
def test_swapped_ports_fail_by_name_only(runs, key):
    """The pairing matches a port swap (the circuit is the same graph); the deck's port check
    and ours both fail it."""
    r = runs[key]["result"]
    assert not r.match
    assert r.terms == NAMES, (r.terms, r.problems)


@pytest.mark.parametrize("key", ALL, ids=_ids(ALL))
def test_our_reading_agrees_with_the_decks_verdict(runs, key):
    r = runs[key]
    assert r["result"].terms <= set(L.TERMS)
    assert _deck_says_match(r["run_dir"]) == (not (r["result"].terms & {"circuit", "ports"}))


def _lvsdb(run_dir):
    (db,) = run_dir.glob("*.lvsdb")
    return db


@pytest.mark.parametrize("key", SWAP_CASES, ids=_ids(SWAP_CASES))
def test_without_our_pin_check_the_decks_port_check_still_fails_a_swap(runs, key, monkeypatch):
    lvs_checks.silence_pin_check(monkeypatch)              # tests/damage/lvs_checks.py
    v = L.read_lvsdb(_lvsdb(runs[key]["run_dir"]))
    assert v.terms == {"ports"}, v.problems


@pytest.mark.parametrize("key", SWAP_CASES, ids=_ids(SWAP_CASES))
def test_without_both_name_checks_a_swap_gets_through(runs, key, monkeypatch):
    lvs_checks.silence_pin_check(monkeypatch)
    lvs_checks.silence_port_check(monkeypatch)
    v = L.read_lvsdb(_lvsdb(runs[key]["run_dir"]))
    assert v.ok, v.problems


# --- what this LVS cannot see: a rail the cell's devices do not use ---------------------------
UNUSED_RAIL = {"tl_lv_inv_1": "VDDH", "tl_hv_inv_1": "VDD"}


def _compared_nets(run_dir) -> set[str]:
    """Every net name the lvsdb compares, layout side and schematic side."""
    lvs = L.load_lvsdb(next(run_dir.glob("*.lvsdb")))          # held: its cross-reference lives in it
    xref = lvs.xref()
    return {n.name for cp in xref.each_circuit_pair() for p in xref.each_net_pair(cp)
            for n in (p.first(), p.second()) if n is not None}


def test_unmet_row_of_the_unused_rail(runs):
    """UNMET.md's row: LVS compares only nets that reach a device, so the template rail a cell
    does not use (VDDH through an lv cell, VDD through an hv cell) is checked by nothing; the
    shifter, which uses all three, shows the probe sees a rail where there is one."""
    assert {"VDD", "VDDH", "VSS"} <= _compared_nets(runs[("tl_ls_up_cc", "ok")]["run_dir"])
    unseen = [f"{rail} in {n}" for n, rail in UNUSED_RAIL.items()
              if rail not in _compared_nets(runs[(n, "ok")]["run_dir"])]
    check_row("lvs-unused-rail", not unseen, f"not compared: {', '.join(unseen) or 'none'}")


# --- a 3.3 V stage drawn without ThickGateOx: caught on device type ----------------------------
# subject -> the stage whose ThickGateOx is removed (a key of the cell's stage_x), or None: all
# of the cell's ThickGateOx (a library cell, every device of it hv)
THIN = {DRIVER.name: "B0", "tl_hv_inv_1": None}


def _thin_span(c, stage: str | None) -> tuple[float, float]:
    """The x span (um, bench coordinates: the cell sits right of a tl_tap) stripped of
    ThickGateOx: the stage's Activ, or the whole cell."""
    x0, x1 = (0.0, c.width) if stage is None else c.stage_x[stage]
    return x0 + TAP_W, x1 + TAP_W


def _thin_devices(c, stage: str | None) -> dict[str, str]:
    """The schematic's devices of the stripped part, name as the lvsdb gives it (MNB0 -> NB0)
    -> model: the stage's, or every device of the cell."""
    return {d["name"][1:]: d["model"] for d in c.devices if stage is None or d["name"][2:] == stage}


@pytest.fixture(scope="module")
def thin_oxide(work):
    """Each THIN subject's bench through the kit LVS twice, in one pool: untouched (the same
    files as the ``ok`` case above, so the kit cache serves it) and with ThickGateOx removed over
    the stripped span.  {(subject, "ok" | "thin"): dict(result, run_dir, span, src, copy)}."""
    register(DRIVER)
    root = work / "lvs_damage"
    # each subject's bench written once, before the pool (two threads writing the same bench at once
    # once let one hash a half-written file, and a clean run ran the untouched case's LVS again
    # instead of taking it from the kit cache; build.write_whole now writes every bench whole)
    benches = {n: sandwich(n, root / n / "tb") for n in THIN}

    def one(subject, case):
        gds, cdl, top = benches[subject]
        span = _thin_span(build(subject), THIN[subject])
        d = root / subject / f"tgo_{case}"
        copy = gds if case == "ok" else LY.strip_thick_oxide(gds, d / f"{top}.gds", span)
        return dict(result=L.run_lvs(copy, cdl, top, d / "lvs"), run_dir=d / "lvs", span=span, src=gds, copy=copy)

    keys = [(n, case) for n in THIN for case in ("ok", "thin")]
    with ThreadPoolExecutor(max_workers=min(len(keys), nproc())) as ex:
        futs = {k: ex.submit(one, *k) for k in keys}
        return {k: f.result() for k, f in futs.items()}


def _device_pairs(run_dir) -> list[tuple]:
    """Every device pair of the lvsdb's compare: (layout class, schematic class, schematic
    device name, layout device x in um); None for a side without a device."""
    lvs = L.load_lvsdb(_lvsdb(run_dir))                        # held: its cross-reference lives in it
    xref = lvs.xref()
    out = []
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            out.append((a.device_class().name if a else None, b.device_class().name if b else None,
                        b.name.split(".")[-1] if b else None, a.trans.disp.x if a else None))
    return out


def _tgo(gds) -> kdb.Region:
    ly = kdb.Layout()
    ly.read(str(gds))
    return kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*LAYERS["ThickGateOx"]))).merged()


@pytest.mark.parametrize("subject", list(THIN))
def test_the_thin_oxide_copy_differs_in_the_stripped_span_alone(thin_oxide, subject):
    """The damage is one region: ThickGateOx is gone over the span and only there."""
    r = thin_oxide[(subject, "thin")]
    (x0, x1), before, after = r["span"], _tgo(r["src"]), _tgo(r["copy"])
    span = kdb.Region(kdb.Box(um(x0), before.bbox().bottom, um(x1), before.bbox().top))
    assert not (before & span).is_empty() and (after & span).is_empty()
    assert ((before - span) ^ after).is_empty()


@pytest.mark.parametrize("subject", list(THIN))
def test_the_untouched_copy_matches(thin_oxide, subject):
    r = thin_oxide[(subject, "ok")]["result"]
    assert r.match and r.terms == frozenset(), r.problems
    assert all(a == b for a, b, _, _ in _device_pairs(thin_oxide[(subject, "ok")]["run_dir"]))


@pytest.mark.parametrize("subject", list(THIN))
def test_a_stage_without_thick_oxide_fails_on_device_type(thin_oxide, subject):
    """The stripped devices, and they alone, extract as sg13_lv_* where the schematic has
    sg13_hv_*: paired with a device of the other class (the driver's stage, which the rest of
    the circuit places) or left unpaired on both sides (the cell whole); every other device
    pairs with its own class."""
    r = thin_oxide[(subject, "thin")]
    assert not r["result"].match and "devices" in r["result"].terms, r["result"].problems
    want = _thin_devices(build(subject), THIN[subject])
    assert want and all(m.startswith("sg13_hv_") for m in want.values()), want
    wrong = [p for p in _device_pairs(r["run_dir"]) if p[0] != p[1]]
    schematic = {name: b for a, b, name, _ in wrong if b is not None}
    layout = sorted(a for a, *_ in wrong if a is not None)
    assert schematic == want, wrong
    assert layout == sorted(m.replace("_hv_", "_lv_") for m in want.values()), wrong
    x0, x1 = r["span"]
    assert all(x0 <= x <= x1 for a, _, _, x in wrong if a is not None), (r["span"], wrong)

