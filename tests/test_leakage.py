"""Leakage written to Liberty: read settled, and held to the bench's resolution.

Read settled: a DC operating point of the extracted cell at every input state (spice.bench.leak_deck,
run by characterise.cell_leakage), not a stretch of a transient, so no load current, no start-up and
no edge still decaying is read as leakage.  Held to the bench's resolution
(taperloop.views.liberty.leakage_nw, the specification's rule): a reading below zero beyond the
resolution is an error naming the cell, the state and supply, the corner and the temperature, and
the value against the resolution; a reading within the resolution is written as the resolution,
which the library's comment says once; a reading above it is written as read.  The resolution is
ngspice's absolute current tolerance abstol (what the leakage deck sets: nothing, so ngspice's
default) times the voltage of each supply a value sums.

The deck's text and its measures read from a made-up ngspice output; synthetic readings fed to the
writer (liberty.logic_cell) and to characterise.static_leak_nw with the leakage deck stood in; one
shifter's and the isolation cell's decks simulated; then the committed lib/ files."""
import re
from types import SimpleNamespace

import pytest

from taperloop import characterise
from taperloop.build import ROOT
from taperloop.cells import cell_def
from taperloop.spice import bench
from taperloop.spice.ngspice import MeasureError, declared_measures, parse_meas, spiceinit
from taperloop.views import liberty

ABSTOL = liberty.NGSPICE_ABSTOL
R_VDD, R_VDDH = ABSTOL * 1.2 * 1e9, ABSTOL * 3.3 * 1e9          # nW, one supply's power
R_BOTH = R_VDD + R_VDDH                                          # nW, both supplies' powers summed
SLEWS, LOADS = [0.01, 0.1], [0.001, 0.01]
BOTH = [False, True]          # the two states as given, then swapped
PORTS = ["A", "EN", "VDD", "VDDH", "VSS", "Y"]


# ---- the leakage deck ---------------------------------------------------------------------------

def leakage_decks() -> dict[str, str]:
    """The texts ngspice reads when it measures a leakage: the leakage deck of a cell with one
    input, with two, with none, and the .spiceinit run beside it."""
    return {"one input": bench.leak_deck("* cell", PORTS[1:], "c", {"A": "lv"}, "tt", 27),
            "two inputs": bench.leak_deck("* cell", PORTS, "c", {"A": "lv", "EN": "lv"}, "tt", 27),
            "no input": bench.leak_deck("* cell", ["VDD", "VDDH", "VSS", "Y"], "c", {}, "tt", 27),
            ".spiceinit": spiceinit()}


def cards(deck: str, kind: str) -> list[str]:
    """The deck's lines that begin with ``kind`` (".dc", ".meas", "V")."""
    return [line for line in deck.splitlines() if line.startswith(kind)]


def test_the_deck_reads_every_state_of_two_inputs_on_a_dc_sweep():
    """The isolation cell's inputs: A swept 0 -> 1.2 V in both copies, EN held low in copy 0 and
    high in copy 1; each state's supply currents read at its own point of the sweep, from its own
    copy's sources.  No transient, no load, no averaging window."""
    deck = leakage_decks()["two inputs"]
    assert cards(deck, ".dc") == [".dc Vin 0 1.2 1.2"]
    assert {"Vin in 0 0", "Vhen_0 en_0 0 0", "Vhen_1 en_1 0 1.2", "Vdd_1 vdd_1 0 1.2", "Vddh_0 vddh_0 0 3.3"} \
        <= set(cards(deck, "V"))
    assert cards(deck, "X") == ["X0 in en_0 vdd_0 vddh_0 0 y_0 c", "X1 in en_1 vdd_1 vddh_1 0 y_1 c"]
    assert cards(deck, ".meas") == [
        ".meas dc ivdd_00 FIND i(Vdd_0) AT=0", ".meas dc ivddh_00 FIND i(Vddh_0) AT=0",
        ".meas dc ivdd_10 FIND i(Vdd_0) AT=1.2", ".meas dc ivddh_10 FIND i(Vddh_0) AT=1.2",
        ".meas dc ivdd_01 FIND i(Vdd_1) AT=0", ".meas dc ivddh_01 FIND i(Vddh_1) AT=0",
        ".meas dc ivdd_11 FIND i(Vdd_1) AT=1.2", ".meas dc ivddh_11 FIND i(Vddh_1) AT=1.2"]
    assert not re.search(r"^\.tran|\bAVG\b|^C", deck, re.M | re.I)


def test_the_deck_sweeps_a_thick_oxide_input_to_its_rail_and_reads_only_the_supplies_the_cell_has():
    deck = bench.leak_deck("* cell", ["A", "VDDH", "VSS", "Y"], "c", {"A": "hv"}, "ss", -40)
    assert cards(deck, ".dc") == [".dc Vin 0 3.3 3.3"]
    assert cards(deck, ".meas") == [".meas dc ivddh_0 FIND i(Vddh_0) AT=0", ".meas dc ivddh_1 FIND i(Vddh_0) AT=3.3"]
    assert ".temp -40" in deck and "mos_ss" in deck


def test_a_cell_without_inputs_is_read_at_its_supply():
    """No input to sweep: the copy's VDD swept from 0 to 1.2 V, both supplies read at 1.2 V."""
    deck = leakage_decks()["no input"]
    assert cards(deck, ".dc") == [".dc Vdd_0 0 1.2 1.2"]
    assert cards(deck, ".meas") == [".meas dc ivdd FIND i(Vdd_0) AT=1.2", ".meas dc ivddh FIND i(Vddh_0) AT=1.2"]


def test_a_cell_without_a_supply_port_is_an_error():
    with pytest.raises(ValueError, match="c: no VDD or VDDH port to read a leakage on"):
        bench.leak_deck("* cell", ["VSS", "Y"], "c", {}, "tt", 27)


def test_the_readings_are_each_states_own_and_drawn_current_is_positive():
    """leak_results on ngspice's printed measures: each state's currents from its own measure,
    sign turned (a source delivering reads negative); a measure ngspice reported failed is an error
    naming the deck and the measure, never a zero."""
    deck = leakage_decks()["two inputs"]
    names = declared_measures(deck)
    out = "\n".join(f"{n} = -{k + 1}e-12" for k, n in enumerate(names))
    got = bench.leak_results(parse_meas(deck, out, "", "deck.sp"), ["A", "EN"], PORTS)
    assert got == {(0, 0): dict(vdd=1e-12, vddh=2e-12), (1, 0): dict(vdd=3e-12, vddh=4e-12),
                   (0, 1): dict(vdd=5e-12, vddh=6e-12), (1, 1): dict(vdd=7e-12, vddh=8e-12)}
    failed = "\n".join(line for line in out.splitlines() if not line.startswith("ivddh_01"))
    meas = parse_meas(deck, failed, ".meas dc ivddh_01 find i(vddh_1) at=0 failed!", "deck.sp")
    with pytest.raises(MeasureError, match=r"deck.sp: \.meas ivddh_01 failed"):
        bench.leak_results(meas, ["A", "EN"], PORTS)


# ---- the resolution: what the leakage deck sets -------------------------------------------------

def abstol_set(text: str) -> float | None:
    """The abstol a deck (or a .spiceinit) sets on its option lines, None when it sets none."""
    vals = [float(m.group(1)) for line in text.splitlines() if re.match(r"\s*\.?options?\b", line, re.I)
            for m in re.finditer(r"\babstol\s*=\s*([-+0-9.eE]+)", line, re.I)]
    return vals[-1] if vals else None


def test_no_deck_sets_abstol_so_the_resolution_is_the_default():
    """The leakage deck sets no abstol: ngspice's default, 1 pA, is the one the writer states."""
    decks = leakage_decks()
    assert all(cards(t, ".dc") and cards(t, ".meas dc") for k, t in decks.items() if k != ".spiceinit")
    assert {k: abstol_set(t) for k, t in decks.items()} == {k: None for k in decks}
    assert ABSTOL == 1e-12                                        # ngspice's default
    assert liberty.leak_resolution_nw(["vdd"]) == pytest.approx(0.0012)
    assert liberty.leak_resolution_nw(["vddh"]) == pytest.approx(0.0033)
    assert liberty.leak_resolution_nw(["vdd", "vddh"]) == pytest.approx(0.0045)


def test_a_deck_that_sets_abstol_is_read():
    """The twin: the reading above finds an abstol a deck sets (so a deck that set one would fail
    the test above)."""
    deck = leakage_decks()["one input"].replace("\n.temp", "\n.option abstol=1e-13\n.temp", 1)
    assert abstol_set(deck) == 1e-13


# ---- the writer on synthetic readings -----------------------------------------------------------

def points() -> list[dict]:
    """Made-up table points of one arc (timing, energy, pin capacitance: no leakage)."""
    p = dict(cin=1e-15, cell_rise=1e-11, cell_fall=1e-11, rise_transition=2e-11, fall_transition=2e-11,
             e_rise=1e-15, e_fall=1e-15)
    return [dict(p, slew=s, load=l) for s in SLEWS for l in LOADS]


def library(name: str, leakage: dict, corner: str = "ss", temp: float = -40) -> str:
    c = cell_def(name)
    arcs = {a: points() for a in c.inputs}
    text = liberty.header("t", corner, temp, {"tl_t": (SLEWS, LOADS)})
    return text + liberty.logic_cell(c, arcs, SLEWS, LOADS, "tl_t", corner=corner, temp=temp,
                                     leakage=leakage) + "}\n"


def written(name: str, leakage: dict) -> dict:
    """{(when, related_pg_pin): value, "cell": cell_leakage_power} as the library is read back."""
    (cell,) = liberty.parse(library(name, leakage)).find("cell")
    out = {(g.attrs["when"], g.attrs["related_pg_pin"]): float(g.attrs["value"]) for g in cell.find("leakage_power")}
    return out | {"cell": float(cell.attrs["cell_leakage_power"])}


def amps(r_nw: float, supplies: tuple) -> dict:
    """Supply currents (A), the same on each of ``supplies``, whose powers sum to ``r_nw`` nW."""
    v = sum(liberty.SUPPLY_VOLTS[s] for s in supplies)
    return {s: r_nw * 1e-9 / v for s in supplies}


BIG = amps(0.37, ("vdd", "vddh"))                     # a reading well above every resolution
# (cell, state, supply, its resolution, the readings {state: currents}): the inverter's value sums
# both supplies; a level shifter's is per supply, its VDD reading judged against VDD's resolution
# (-1.01 of it lies within VDDH's: a writer using that one would let it pass)
CASES = [("tl_lv_inv_1", "!A", "VDD", R_BOTH, lambda r: {(0,): amps(r, ("vdd", "vddh")), (1,): BIG}),
         ("tl_lv_inv_1", "A", "VDD", R_BOTH, lambda r: {(0,): BIG, (1,): amps(r, ("vdd", "vddh"))}),
         ("tl_ls_up_cc", "!A", "VDD", R_VDD, lambda r: {(0,): {"vdd": r * 1e-9 / 1.2, "vddh": 1e-10}, (1,): BIG}),
         ("tl_ls_up_cc", "A", "VDDH", R_VDDH, lambda r: {(0,): BIG, (1,): {"vdd": 1e-10, "vddh": r * 1e-9 / 3.3}})]
IDS = [f"{c[0]}-{c[1]}-{c[2]}" for c in CASES]


@pytest.mark.parametrize("cell, when, supply, res, leakage", CASES, ids=IDS)
def test_a_reading_just_below_minus_the_resolution_is_an_error(cell, when, supply, res, leakage):
    reading = -1.01 * res
    with pytest.raises(liberty.LeakageError) as e:
        library(cell, leakage(reading))
    assert str(e.value) == (
        f'{cell} leakage when "{when}" on {supply} at ss -40 C: leakage reading {reading:.4g} nW is below '
        f"zero beyond the bench's resolution {res:.4g} nW (ngspice abstol 1e-12 A times the supply voltage)")


@pytest.mark.parametrize("cell, when, supply, res, leakage", CASES, ids=IDS)
def test_a_reading_just_inside_the_resolution_is_written_as_the_resolution(cell, when, supply, res, leakage):
    """-0.99 of the resolution: written as the resolution, the value the library's comment says
    stands for a reading below what the bench resolves."""
    got = written(cell, leakage(-0.99 * res))
    assert got[(when, supply)] == pytest.approx(res, rel=1e-3)
    comment = liberty.parse(library(cell, leakage(-0.99 * res))).attrs["comment"]
    said = {"VDD": r"([0-9.]+) nW on VDD,", "VDDH": r"([0-9.]+) nW on VDDH,"}
    stated = float(re.search(r"([0-9.]+) nW where a value sums both supplies" if res == R_BOTH else said[supply],
                             comment).group(1))
    assert stated == got[(when, supply)]
    assert "a value equal to the bench resolution stands for a reading below what the bench resolves" in comment


@pytest.mark.parametrize("cell, when, supply, res, leakage", CASES, ids=IDS)
def test_a_reading_just_above_the_resolution_is_written_as_read(cell, when, supply, res, leakage):
    assert written(cell, leakage(1.01 * res))[(when, supply)] == pytest.approx(1.01 * res, rel=1e-3)


@pytest.mark.parametrize("rev", BOTH)
def test_each_state_is_written_its_own_reading(rev):
    """Unequal readings in both orders, one above the resolution (0.37 nW, written as read), one
    within it (written as the resolution): each state's group keeps its own; cell_leakage_power is
    their mean, held to the resolution in turn.  A min and a max swapped (or the states) fail."""
    small = amps(0.5 * R_BOTH, ("vdd", "vddh"))
    low, high = (small, BIG) if rev else (BIG, small)
    got = written("tl_lv_inv_1", {(0,): low, (1,): high})
    want = {"!A": R_BOTH if rev else 0.37, "A": 0.37 if rev else R_BOTH}
    assert got == pytest.approx({("!A", "VDD"): want["!A"], ("A", "VDD"): want["A"],
                                 "cell": (0.37 + 0.5 * R_BOTH) / 2}, rel=1e-3)
    within = amps(0.2 * R_BOTH, ("vdd", "vddh"))
    low, high = (within, amps(-0.6 * R_BOTH, ("vdd", "vddh")))[::-1 if rev else 1]
    assert written("tl_lv_inv_1", {(0,): low, (1,): high})["cell"] == pytest.approx(R_BOTH, rel=1e-3)


@pytest.mark.parametrize("rev", BOTH)
def test_a_shifter_writes_each_supply_its_own_reading(rev):
    """A level shifter's groups per supply, unequal readings in both orders: 2.4 pA on VDD
    (0.00288 nW, above its resolution) and 0.5 pA on VDDH (0.00165 nW, within its own 0.0033 nW)."""
    i = {"vdd": 2.4e-12, "vddh": 0.5e-12} if not rev else {"vdd": 0.5e-12, "vddh": 2.4e-12}
    got = written("tl_ls_up_cc", {(0,): i, (1,): BIG})
    if rev:
        assert got[("!A", "VDD")] == pytest.approx(R_VDD, rel=1e-3)                 # 0.0006 nW: within
        assert got[("!A", "VDDH")] == pytest.approx(2.4e-12 * 3.3e9, rel=1e-3)
    else:
        assert got[("!A", "VDD")] == pytest.approx(2.4e-12 * 1.2e9, rel=1e-3)
        assert got[("!A", "VDDH")] == pytest.approx(R_VDDH, rel=1e-3)


def iso_readings() -> dict:
    """Unequal readings of the isolation cell at its four input states (A, EN): on VDD 10, 20, 30,
    40 pA; on VDDH 1, 2, 3 uA and 4 pA."""
    return {(0, 0): dict(vdd=10e-12, vddh=1e-6), (0, 1): dict(vdd=20e-12, vddh=2e-6),
            (1, 0): dict(vdd=30e-12, vddh=3e-6), (1, 1): dict(vdd=40e-12, vddh=4e-12)}


def test_the_isolation_cell_writes_every_input_state():
    """tl_ls_up_iso, two inputs: a group per state of A and EN (!A & !EN too) and supply, each its
    own reading; cell_leakage_power the mean over the four states of both supplies' power."""
    got = written("tl_ls_up_iso", iso_readings())
    want = {("!A & !EN", "VDD"): 0.012, ("!A & !EN", "VDDH"): 3300, ("!A & EN", "VDD"): 0.024,
            ("!A & EN", "VDDH"): 6600, ("A & !EN", "VDD"): 0.036, ("A & !EN", "VDDH"): 9900,
            ("A & EN", "VDD"): 0.048, ("A & EN", "VDDH"): 0.0132}
    assert got == pytest.approx(want | {"cell": sum(want.values()) / 4}, rel=1e-3)


def test_a_state_left_out_is_an_error():
    """The isolation cell's leakage without its A low, EN low state: an error naming the cell and
    the states, not a library without that group (the twin above writes all four)."""
    leakage = iso_readings()
    del leakage[(0, 0)]
    with pytest.raises(ValueError, match=r"tl_ls_up_iso: leakage read at states \[\(0, 1\), \(1, 0\), \(1, 1\)\], "
                                         r"its inputs A, EN have \[\(0, 0\), \(0, 1\), \(1, 0\), \(1, 1\)\]"):
        library("tl_ls_up_iso", leakage)


@pytest.mark.parametrize("rev", BOTH)
def test_leakage_nw_is_the_greater_of_reading_and_resolution(rev):
    """leakage_nw on unequal inputs both ways round: a reading below the resolution gives the
    resolution, one above gives itself."""
    reading, res = (0.002, 0.0045) if rev else (0.0045, 0.002)
    assert liberty.leakage_nw(reading, res, "c") == 0.0045


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_a_reading_that_is_not_a_number_is_an_error(bad):
    with pytest.raises(liberty.LeakageError, match="tl_lv_inv_1 x at tt 27 C: leakage reading .* is not a number"):
        liberty.leakage_nw(bad, R_BOTH, liberty.leak_site("tl_lv_inv_1", "x", "tt", 27))


def test_a_missing_supply_reading_is_not_taken_as_zero():
    """A shifter's state without its VDDH current: an error, not a 0 written."""
    with pytest.raises(KeyError, match="vddh"):
        library("tl_ls_up_cc", {(0,): {"vdd": 1e-9}, (1,): BIG})


# ---- the cells without arcs (characterise.static_leak_nw), the leakage deck stood in -------------

@pytest.mark.parametrize("factor, want", [(-1.01, None), (-0.99, R_BOTH), (0.5, R_BOTH), (1.01, 1.01 * R_BOTH)],
                         ids=["just-below", "just-inside", "within", "above"])
def test_a_static_cells_leakage_against_the_resolution(monkeypatch, factor, want):
    i = factor * R_BOTH * 1e-9 / 4.5                                  # A on each supply
    monkeypatch.setattr(characterise, "cell_def", lambda n: SimpleNamespace(devices=[object()], family="tie"))
    monkeypatch.setattr(characterise, "cell_leakage", lambda *a: {(): dict(vdd=i, vddh=i)})
    if want is None:
        with pytest.raises(liberty.LeakageError, match=re.escape(
                f"tl_hv_tielo cell_leakage_power at ss 125 C: leakage reading {factor * R_BOTH:.4g} nW is below "
                f"zero beyond the bench's resolution {R_BOTH:.4g} nW")):
            characterise.static_leak_nw("tl_hv_tielo", "ss", 125)
    else:
        leak, _ = characterise.static_leak_nw("tl_hv_tielo", "ss", 125)
        assert leak == pytest.approx(want, rel=1e-9)


# ---- the decks simulated --------------------------------------------------------------------------

@pytest.mark.kit
def test_settled_readings_of_the_shifters():
    """tl_ls_up_cm at tt 27 C: with A low its mirror conducts (tens of uA from VDDH); with A high,
    settled, only leakage: below 3 pA (0.01 nW) on VDDH, where the transient's window after the
    edge read 159 nA (0.5245 nW), still decaying.  tl_ls_up_iso: the static current flows only with EN high (its
    states' copies told apart)."""
    cm = characterise.cell_leakage("tl_ls_up_cm", "tt", 27)
    assert cm[(0,)]["vddh"] > 1e-5 and cm[(1,)]["vddh"] < 0.01e-9 / 3.3, cm
    iso = characterise.cell_leakage("tl_ls_up_iso", "tt", 27)
    assert sorted(iso) == bench.leak_states(["A", "EN"])
    assert all(iso[(a, 1)]["vddh"] > 1e-6 > 1e3 * iso[(a, 0)]["vddh"] for a in (0, 1)), iso


# ---- the committed library ----------------------------------------------------------------------

def committed() -> dict[str, liberty.Group]:
    libs = {f.name: liberty.read(f) for f in sorted((ROOT / "lib").glob("tl_*.lib"))}
    assert len(libs) == 6, sorted(libs)
    return libs


def leakage_values(lib) -> list[float]:
    """Every leakage a parsed library writes: each cell's cell_leakage_power and leakage groups."""
    return [float(v) for c in lib.find("cell") for v in
            [c.attrs["cell_leakage_power"]] + [g.attrs["value"] for g in c.find("leakage_power")]]


def test_committed_leakage_is_never_negative_and_the_comment_says_the_floor():
    for name, lib in committed().items():
        vals = leakage_values(lib)
        assert len(vals) > len(lib.find("cell")), name
        assert min(vals) >= 0, (name, sorted(vals)[:3])
        assert lib.attrs["comment"].endswith(liberty.leakage_comment()), \
            f"{name}: the comment does not say how a leakage below the bench's resolution is written"


def below_resolution(lib) -> list[str]:
    """The leakage values of a parsed library below the resolution of the supplies each sums (a
    level shifter's group: its related_pg_pin's; every other value: VDD's and VDDH's), as
    written to four digits; a 0 only for a cell without devices of its own (nothing read)."""
    bad = []
    for c in lib.find("cell"):
        name = c.args[0]
        shifter = c.attrs.get("is_level_shifter") == "true"
        entries = [("cell_leakage_power", c.attrs["cell_leakage_power"], ("vdd", "vddh"))]
        entries += [(f'"{g.attrs["when"]}" on {g.attrs["related_pg_pin"]}', g.attrs["value"],
                     (g.attrs["related_pg_pin"].lower(),) if shifter else ("vdd", "vddh"))
                    for g in c.find("leakage_power")]
        for what, value, supplies in entries:
            res = float(f"{liberty.leak_resolution_nw(supplies):.4g}")
            if float(value) == 0 and not cell_def(name).devices:
                continue
            if float(value) < res:
                bad.append(f"{name} {what}: {value} nW, resolution {res:g} nW")
    return bad


def test_committed_leakage_is_never_below_its_resolution():
    """Every value written is the reading or, within the resolution, the resolution of the
    supplies it sums (1 pA x 1.2 V on VDD, x 3.3 V on VDDH, both summed for all but a shifter's
    groups): none below it, none printed as noise."""
    bad = {name: below_resolution(lib) for name, lib in committed().items()}
    assert not any(bad.values()), {k: v[:5] for k, v in bad.items() if v}


@pytest.mark.parametrize("value, caught", [(0.0044, True), (0.0045, False), (0.0, True)],
                         ids=["just-below", "at-the-resolution", "zero-with-devices"])
def test_a_value_below_its_resolution_is_found(value, caught):
    """The judge of the test above on a one-cell library whose tie cell (it has devices) is
    written ``value``: just below the two supplies' 0.0045 nW is found, at it is not, and a 0 is
    found for a cell that has devices."""
    text = liberty.header("t", "tt", 27, {}) + liberty.static_cell(cell_def("tl_lv_tiehi"), value, "1") + "}\n"
    got = below_resolution(liberty.parse(text))
    assert got == ([f"tl_lv_tiehi cell_leakage_power: {value:.4g} nW, resolution 0.0045 nW"]
                   if caught else [])


def test_committed_isolation_cell_has_every_input_state():
    """tl_ls_up_iso, in every committed library: a group per state of A and EN, per supply."""
    states = {"!A & !EN", "!A & EN", "A & !EN", "A & EN"}
    for name, lib in committed().items():
        (cell,) = lib.find("cell", "tl_ls_up_iso")
        got = sorted((g.attrs["when"], g.attrs["related_pg_pin"]) for g in cell.find("leakage_power"))
        assert got == sorted((s, p) for s in states for p in ("VDD", "VDDH")), (name, got)


def test_committed_current_mirror_shifter_is_settled_with_a_high():
    """tl_ls_up_cm, A high, on VDDH at tt 27 C: its settled leakage (about 0.002 nW, written as
    VDDH's resolution, 0.0033 nW), not a current still decaying after the edge (a transient read
    0.5245 nW): below 0.01 nW."""
    (cell,) = committed()["tl_tt_27C.lib"].find("cell", "tl_ls_up_cm")
    vals = [float(g.attrs["value"]) for g in cell.find("leakage_power")
            if g.attrs["when"] == "A" and g.attrs["related_pg_pin"] == "VDDH"]
    assert len(vals) == 1 and vals[0] < 0.01, vals
