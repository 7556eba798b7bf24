"""Every measure a deck declares ends as a number or as failed, never as nothing
(taperloop.spice.ngspice): a failed measure read as a number is an error naming the deck and the
measure; a measure ngspice neither printed nor reported failed, or printed without a number, is an
error naming it; a name the deck does not declare is a KeyError even through ``.get``; and the
consumers of the measures fail on a failed one, or run the deck again where "did not happen" is
their signal (an output that did not settle), failing after their last run naming the deck.

Two decks run (uncached, each titled with this file): an RC step with one measure ngspice cannot
take, and its twin whose every measure it can."""
import json
import math
import re

import pytest
from damage import meas as damage

from taperloop.spice import bench, drvbench, func
from taperloop.spice.ngspice import (SIM, MeasureError, Measures, _cached, _key, decks_simulated,
                                     declared_measures, parse_meas, run_deck)

# a 1 V step into 1 kOhm and 1 pF: v(b)'s 10-90 % rise is RC ln 9, its 50-90 % rise RC ln 5
RC = 1e3 * 1e-12
RC_DECK = ("* tests/test_meas.py: an RC step, {what}\nV1 a 0 PWL(0 0 1n 0 1.01n 1)\nR1 a b 1k\nC1 b 0 1p\n"
           ".meas tran rise TRIG v(b) VAL=0.1 RISE=1 TARG v(b) VAL=0.9 RISE=1\n"
           ".meas tran upper TRIG v(b) VAL={trig} RISE=1 TARG v(b) VAL=0.9 RISE=1\n.tran 10p 10n\n.end\n")
FAILING = RC_DECK.format(what="'upper' starts at 2 V, which v(b) never reaches", trig=2)
GOOD = RC_DECK.format(what="every measure good", trig=0.5)


@pytest.fixture(scope="module")
def failing():
    """The RC deck with one failing measure, run once uncached: (its measures, its deck file)."""
    n0 = decks_simulated()
    m = run_deck(FAILING, cache=False)
    assert decks_simulated() == n0 + 1
    return m, SIM / _key(FAILING) / "deck.sp"


# --- (a) a real run: the good measure has its value, the failed one raises when read -------------
def test_a_failed_measure_raises_naming_the_deck_and_the_measure(failing):
    m, deck = failing
    assert m["rise"] == pytest.approx(RC * math.log(9), rel=1e-3)
    assert m.failed == ["upper"] and m.deck == deck
    with pytest.raises(MeasureError) as ei:
        m["upper"]
    assert str(deck) in str(ei.value) and ".meas upper failed" in str(ei.value)
    assert m.get("upper") is None                  # "did not happen", for a consumer that retries
    log = (deck.parent / "ngspice.log").read_text()  # as ngspice printed it: the text the reader tests use
    assert STDERR.strip().splitlines()[-1] in log.splitlines()
    assert re.search(r"^rise +=  2\.19\d+e-09 targ=", log, re.M)


def test_the_cached_result_keeps_the_failure_and_runs_nothing(failing):
    m, deck = failing
    n0 = decks_simulated()
    again = run_deck(FAILING)
    assert decks_simulated() == n0 and again == m and again.failed == ["upper"]
    with pytest.raises(MeasureError, match=r"\.meas upper failed"):
        again["upper"]


def test_a_cached_result_without_a_declared_measure_is_refused(failing, tmp_path):
    m, _ = failing
    res = tmp_path / "result.json"
    res.write_text(json.dumps(damage.left_out(m, "rise")))
    with pytest.raises(MeasureError, match=re.escape(f"{res}: holds upper, the deck declares rise, upper")):
        _cached(res, FAILING)
    res.write_text(json.dumps(m))                                       # twin: the cache as written
    assert _cached(res, FAILING) == m and _cached(res, FAILING).deck == tmp_path / "deck.sp"


# --- (e) the twin: the same deck with every measure good -----------------------------------------
def test_the_same_deck_with_every_measure_good_reads_whole():
    m = run_deck(GOOD, cache=False)
    assert m.failed == []
    assert m["rise"] == pytest.approx(RC * math.log(9), rel=1e-3)
    assert m["upper"] == pytest.approx(RC * math.log(5), rel=1e-3)


# --- (b) the reader on garbled output ------------------------------------------------------------
# what ngspice 45 prints for FAILING (its stdout cut to the lines around the measures)
STDOUT = """
No. of Data Rows : 1014

  Measurements for Transient Analysis

rise                =  2.197212e-09 targ=  3.307534e-09 trig=  1.110322e-09


Total analysis time (seconds) = 0.0155915
Stack = 0 bytes.
"""
STDERR = """
Error: measure  upper  trig(TRIG) : out of interval
 .meas tran upper trig v(b) val=2 rise=1 targ v(b) val=0.9 rise=1 failed!
"""
WHERE = SIM / "0123456789abcdef0123" / "deck.sp"


def test_the_reader_takes_the_value_and_the_failure():
    m = parse_meas(FAILING, STDOUT, STDERR, WHERE)
    assert isinstance(m, Measures) and m == {"rise": 2.197212e-09, "upper": None} and m.deck == WHERE


@pytest.mark.parametrize("out, err, name, why", [
    (damage.dropped(STDOUT, "rise"), STDERR, "rise", "neither printed with a value nor reported failed"),
    (STDOUT, damage.dropped(STDERR, "upper"), "upper", "neither printed with a value nor reported failed"),
    ("", STDERR, "rise", "neither printed with a value nor reported failed"),              # empty stdout
    (damage.garbled_value(STDOUT, "rise", "1.2.3e"), STDERR, "rise", "no number"),
    (damage.truncated(STDOUT, "rise"), STDERR, "rise", "no number"),
    (damage.garbled_value(STDOUT, "rise", "nan"), STDERR, "rise", "not a finite number"),
    (damage.doubled(STDOUT, "rise"), STDERR, "rise", "printed twice"),
    (STDOUT, damage.failure_added(STDERR, "rise"), "rise", "both printed with a value and reported failed"),
], ids=["missing", "failure-missing", "empty-stdout", "unparsable", "truncated", "nan", "twice", "both"])
def test_garbled_output_raises_naming_the_measure(out, err, name, why):
    with pytest.raises(MeasureError) as ei:
        parse_meas(FAILING, out, err, WHERE)
    msg = str(ei.value)
    assert msg.startswith(f"{WHERE}: .meas {name}") and why in msg, msg


def test_a_failure_reported_for_an_undeclared_measure_raises():
    with pytest.raises(MeasureError, match=r"reports \.meas other failed, which the deck does not declare"):
        parse_meas(FAILING, STDOUT, damage.failure_added(STDERR, "other"), WHERE)


def test_a_title_line_is_no_card_and_both_spellings_are_declarations():
    deck = ".meas tran title_only FIND v(b) AT=1n\n.MEASURE TRAN Big FIND v(b) AT=1n\n .meas tran small FIND v(b) AT=2n\n"
    assert declared_measures(deck) == ["big", "small"]
    with pytest.raises(ValueError, match="declares .meas big more than once"):
        declared_measures(deck + ".meas tran BIG FIND v(b) AT=3n\n")


# --- (c) a typo'd name ---------------------------------------------------------------------------
def test_an_undeclared_name_raises_through_index_and_get():
    m = parse_meas(FAILING, STDOUT, STDERR, WHERE)
    for read in (lambda: m["rsie"], lambda: m.get("rsie"), lambda: m.get("rsie", 0.0)):
        with pytest.raises(KeyError, match=re.escape(f"{WHERE}: no .meas 'rsie' in the deck")):
            read()
    assert m.get("rise") == m["rise"] == 2.197212e-09          # twin: the name as declared


def test_a_failed_measure_has_no_default_value():
    """``.get(name, 0.0)`` would read a failed measure as 0: refused, for a failed and a good one."""
    m = parse_meas(FAILING, STDOUT, STDERR, WHERE)
    assert m.failed
    for name in (m.failed[0], "rise"):
        with pytest.raises(TypeError, match="no default value"):
            m.get(name, 0.0)
    assert m.get(m.failed[0]) is None                          # twin: no default, the failure as None


# --- (d) consumers of a result with one measure failed ------------------------------------------
def measured(deck: str, **values) -> Measures:
    """Measures for every measure ``deck`` declares: ``values`` where given, else 1e-12."""
    names = declared_measures(deck)
    assert set(values) <= set(names), sorted(set(values) - set(names))
    return Measures({n: values.get(n, 1e-12) for n in names}, SIM / _key(deck) / "deck.sp")


def test_the_functional_verdict_fails_on_a_level_ngspice_could_not_find():
    deck = "* levels\n.meas tran v_y_0_s FIND v(y) AT=1n\n.meas tran v_y_1_d FIND v(y) AT=2n\n"
    checks = [("v_y_0_s", "Y", 1, 0, "s", 1.2), ("v_y_1_d", "Y", 0, 1, "d", 1.2)]
    m = measured(deck, v_y_0_s=1.2, v_y_1_d=0.0)
    assert func.judge(m, checks) == []                                 # twin: both levels right
    with pytest.raises(MeasureError) as ei:
        func.judge(damage.failed(m, "v_y_1_d"), checks)
    assert str(m.deck) in str(ei.value) and ".meas v_y_1_d failed" in str(ei.value)


DRV_PORTS = ["A", "Y", "VDD", "VDDH", "VSS", "PR_s0n", "PR_s0p"]
DRV_STAGES = [dict(kind="inv", domain="hv", inp_port="A", out_port="Y")]
HALF = 5e-9


def drv_measures() -> Measures:
    """The driver bench's measures for one hv inverter stage, Y high then low, settled."""
    deck = drvbench.deck(".SUBCKT d A Y VDD VDDH VSS PR_s0n PR_s0p\n.ENDS\n", DRV_PORTS, DRV_STAGES, "d", "tt",
                         27, 1e3, 1e-13, HALF, 1.2)
    return measured(deck, y1=3.3, y2=0.0, s0out0=3.3)


def test_the_driver_bench_fails_on_a_stage_level_ngspice_could_not_find():
    """What the bench did before: a failed level at the start of the run read as 0 V (the stage's
    output taken as low), which picks the wrong window for each edge's charges."""
    m = drv_measures()
    r = drvbench.results(m, DRV_STAGES, HALF, 1.2)
    assert r["tau_rise"] == pytest.approx(1e-3) and r["stages"][0]["e_tot_pj"] is not None      # twin
    with pytest.raises(MeasureError, match=r"\.meas s0out0 failed"):
        drvbench.results(damage.failed(m, "s0out0"), DRV_STAGES, HALF, 1.2)
    with pytest.raises(MeasureError, match=r"\.meas qs0p2 failed"):           # a stage's charge
        drvbench.results(damage.failed(m, "qs0p2"), DRV_STAGES, HALF, 1.2)


def test_an_edge_that_did_not_happen_runs_again_then_fails_naming_the_deck():
    m = damage.failed(drv_measures(), "tr")
    assert drvbench.results(m, DRV_STAGES, HALF, 1.2) is None        # not settled: run again
    runs = []

    def attempt(half):
        runs.append(half)
        return m, drvbench.results(m, DRV_STAGES, half, 1.2)
    with pytest.raises(RuntimeError) as ei:
        bench.settle(attempt, HALF, "d tt 27 C")
    assert runs == pytest.approx([HALF * 3 ** k for k in range(4)])      # tripled, four runs
    assert str(m.deck) in str(ei.value) and "failed measures tr" in str(ei.value)
    good = drv_measures()                                             # twin: settles on the second run
    seq = iter([(m, None), (good, drvbench.results(good, DRV_STAGES, HALF * 3, 1.2))])
    r, half = bench.settle(lambda h: next(seq), HALF, "d tt 27 C")
    assert half == pytest.approx(HALF * 3) and r["tau_fall"] == pytest.approx(1e-3)


def test_the_characterisation_bench_retries_an_edge_and_fails_on_a_charge():
    arc, pts = bench.Arc("A", "Y", positive=False), [(10e-12, 1e-15)]
    deck = bench.char_deck(".SUBCKT c A Y VDD VSS\n.ENDS\n", ["A", "Y", "VDD", "VSS"], "c", "lv", arc, pts, "tt", 27,
                           HALF)
    m = measured(deck, ya_0=0.0, yb_0=1.2)
    (r,) = bench.char_results(m, pts, "lv", arc, HALF)                  # twin: every measure there
    assert r["cell_rise"] == 1e-12
    assert bench.char_results(damage.failed(m, "db_0"), pts, "lv", arc, HALF) is None
    with pytest.raises(MeasureError, match=r"\.meas qavdd_0 failed"):
        bench.char_results(damage.failed(m, "qavdd_0"), pts, "lv", arc, HALF)


def test_each_fault_maker_raises_when_there_is_nothing_to_damage():
    for make in (lambda: damage.dropped(STDOUT, "upper"), lambda: damage.garbled_value(STDERR, "rise", "x"),
                 lambda: damage.truncated(STDERR, "upper"), lambda: damage.doubled("", "rise"),
                 lambda: damage.failure_added(STDOUT, "rise")):
        with pytest.raises(ValueError):
            make()
    m = parse_meas(FAILING, STDOUT, STDERR, WHERE)
    with pytest.raises(KeyError):
        damage.left_out(dict(m), "rsie")
    with pytest.raises(KeyError):
        damage.failed(m, "rsie")
    with pytest.raises(ValueError):
        damage.failed(m, "upper")
