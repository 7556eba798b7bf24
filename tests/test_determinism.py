"""CI deterministic on a clean clone: an extraction is byte-identical run to run, a run folder
has one worker at a time, and a last-resort guard that fires is an error naming its run folder.

What was measured (tl_ls_up_cm's bench, klayout-pex 0.6.12, KLayout 0.30.8): kpex numbers the
bench's three internal nets differently from run to run, and PYTHONHASHSEED does not fix it: 8 runs
at PYTHONHASHSEED=0 gave 3 numberings, 6 runs at seeds 0..4 gave 4; kpex on one fixed LVS database
gave the same netlist at 6 seeds, so the numbering comes from KLayout's LVS step (also with
threads(1), ASLR off and a bare environment).  On a generated driver's bench two loops from empty
caches also got the devices in another order, and the subcircuit's ports in another order.
Which form a run gets is not in our hands, so no seed makes a differing pair on demand: the
test writes one small netlist in kpex's form itself (``kpex_text``) in each of the ways kpex was
seen to vary, and shows the forms differ as written and agree in canonical form; the live check
runs kpex twice on a real bench.
"""
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from damage import guards as damaged_guards
from damage import kpex as damage
from taperloop import guards, slots
from taperloop.build import sandwich
from taperloop.extract import canonical_kpex, extract_run, extractions_run
from taperloop.signoff import kit
from taperloop.spice import ngspice
from taperloop.tech import kpex_pdk

pytestmark = pytest.mark.kit

CELL = "tl_ls_up_cm"


def _no_date(text: str) -> str:
    return "\n".join(l for l in text.splitlines() if "Date:" not in l)


# --- extraction ----------------------------------------------------------------------------------
def test_two_fresh_extractions_are_byte_identical(tmp_path):
    """The same bench extracted twice, uncached, each in a fresh folder of its own (and at two
    hash seeds): the same bytes; kpex's own files carry the Date line that was dropped."""
    gds, cdl, top = sandwich(CELL, tmp_path / "bench")
    n0 = extractions_run()
    with ThreadPoolExecutor(2) as ex:
        runs = list(ex.map(lambda s: extract_run(gds, cdl, top, f"{CELL}_x", tmp_path / f"seed{s}", seed=s),
                           (1, 2)))
    assert extractions_run() == n0 + 2
    (a, pa), (b, pb) = runs
    assert a == b and pa == pb
    assert "Date:" not in a
    raws = [next((tmp_path / f"seed{s}" / "run").glob("**/*_k25d_pex_netlist.spice")).read_text() for s in (1, 2)]
    assert all(re.search(r"^\*+\s*Date: \d{4}-\d\d-\d\d \d\d:\d\d:\d\d$", r, re.M) for r in raws)
    # the written form kpex_text imitates: its header and the card shapes
    for pattern in (r"^\*+\s+Technology: ", r"^\.SUBCKT ", r"^X\$1 ", r"^\+ ", r"^Cext_1 \S+ \S+ \S+f$", r"^\.ENDS "):
        assert re.search(pattern, raws[0], re.M), pattern


# One small extracted circuit as kpex writes it (after tl_ls_up_cm's bench): ports, devices
# (nodes d g s b, model, parameters; n1..n3 the unnamed internal nets) and coupling capacitors
# (fF), one pair twice as kpex writes it.
PORTS = ("A", "VDD", "Y", "VDDH", "VSS")
LV = "as=1.87e-13 ad=1.87e-13 ps=1.78e-06 pd=1.78e-06"
HV = "as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06"
DEVICES = [
    (("n1", "A", "VSS", "VSS"), "sg13_lv_nmos", f"w=5.5e-07 l=1.3e-07 {LV}"),
    (("Y", "n2", "VSS", "VSS"), "sg13_hv_nmos", f"w=6e-07 l=4.5e-07 {HV}"),
    (("n2", "A", "VSS", "VSS"), "sg13_hv_nmos", "w=6e-07 l=4.5e-07 as=2.04e-13 ad=1.14e-13 ps=1.88e-06 pd=9.8e-07"),
    (("n3", "n1", "VSS", "VSS"), "sg13_hv_nmos", "w=6e-07 l=4.5e-07 as=2.04e-13 ad=1.14e-13 ps=1.88e-06 pd=9.8e-07"),
    (("n1", "A", "VDD", "VDD"), "sg13_lv_pmos", "w=8e-07 l=1.3e-07 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06"),
    (("Y", "n2", "VDDH", "VDDH"), "sg13_hv_pmos", "w=1.23e-06 l=4.5e-07 as=4.182e-13 ad=4.182e-13 ps=3.14e-06 pd=3.14e-06"),
    (("VDDH", "n3", "n2", "VDDH"), "sg13_hv_pmos", f"w=6e-07 l=4.5e-07 {HV}"),
    (("VDDH", "n3", "n3", "VDDH"), "sg13_hv_pmos", f"w=6e-07 l=4.5e-07 {HV}"),
]
CAPS = [("n1", "n2", "0.000767511"), ("n1", "n3", "0.100457"), ("n1", "A", "0.147103"), ("n1", "VDD", "0.21738"),
        ("n1", "VSS", "0.327932"), ("n1", "VSS", "0.226031"), ("n2", "n3", "0.160904"), ("n2", "VDDH", "0.237146"),
        ("n2", "Y", "0.0812045"), ("n3", "VDDH", "0.516784"), ("n3", "VSS", "0.123406"), ("A", "VSS", "0.234233"),
        ("VDD", "VDDH", "1.21419"), ("VDDH", "Y", "0.107374")]
NUMBERS = {"n1": 3, "n2": 5, "n3": 8}
DATE = "2026-12-17 01:08:25"


def kpex_text(numbers: dict = NUMBERS, order: list | None = None, ports: tuple = PORTS, date: str = DATE) -> str:
    """The circuit above as klayout-pex writes it, in one of its forms: the unnamed nets numbered
    ``numbers``, the devices in ``order`` (named X$1, X$2 ... in that order, parameters past w, l,
    as, ad on a continuation card), the subcircuit's ports in ``ports`` order, the header's Date
    line ``date``; the capacitors by their nodes' names (kpex's order: each pair sorted, the
    pairs sorted, numbered Cext_1 ...)."""
    name = lambda n: f"\\${numbers[n]}" if n in numbers else n          # noqa: E731
    key = lambda n: name(n).lstrip("\\")                                # kpex sorts \$3 as $3  # noqa: E731
    lines = ["*" * 57, "*** NGSPICE file created by KLayout-PEX 0.6.12", "*** " + "-" * 53,
             "***     Extraction Engine: KPEX/2.5D", f"***     Technology: {kpex_pdk()}", f"***     Date: {date}",
             "*" * 57, "", f".SUBCKT tl_demo_tb {' '.join(ports)}"]
    for i, k in enumerate(order if order is not None else range(len(DEVICES)), 1):
        nodes, model, params = DEVICES[k]
        p = params.split()
        lines += [f"X${i} {' '.join(map(name, nodes))} {model} {' '.join(p[:4])}", f"+ {' '.join(p[4:])}"]
    caps = sorted(((tuple(sorted((a, b), key=key)), v) for a, b, v in CAPS), key=lambda c: tuple(map(key, c[0])))
    lines += [f"Cext_{i} {name(a)} {name(b)} {v}f" for i, ((a, b), v) in enumerate(caps, 1)]
    return "\n".join(lines + [".ENDS tl_demo_tb", ""])


# each way kpex was seen to vary, and all at once
VARIANTS = {
    "internal nets renumbered": dict(numbers={"n1": 4, "n2": 9, "n3": 2}),
    "devices reordered": dict(order=[4, 0, 6, 2, 7, 1, 5, 3]),
    "subcircuit ports reordered": dict(ports=("A", "VDD", "VDDH", "Y", "VSS")),
    "Date line": dict(date="2026-12-17 01:09:02"),
    "all at once": dict(numbers={"n1": 12, "n2": 3, "n3": 7}, order=[7, 6, 5, 4, 3, 2, 1, 0],
                        ports=("VSS", "Y", "VDDH", "VDD", "A"), date="2026-12-18 23:59:59"),
}


@pytest.mark.parametrize("variant", sorted(VARIANTS))
def test_a_form_kpex_writes_differs_as_written_and_agrees_in_canonical_form(variant):
    """The circuit written in one of the ways kpex varies: as written the byte comparison fails
    (the fault, caught; with the Date line dropped too, unless only the date differs); in
    canonical form it is the base form's text."""
    base, other = kpex_text(), kpex_text(**VARIANTS[variant])
    assert other != base
    if variant != "Date line":
        assert _no_date(other) != _no_date(base)
    assert canonical_kpex(other) == canonical_kpex(base)
    assert "Date:" not in canonical_kpex(base)


def test_the_forms_are_the_ways_kpex_varies():
    """Each variant changes only what it names: the same cards, in another order or with other
    net numbers; the capacitors are renumbered with the nets (kpex lists them by node name)."""
    base = kpex_text()
    cards = lambda t, p: [l for l in t.splitlines() if l.startswith(p)]             # noqa: E731
    nets = kpex_text(**VARIANTS["internal nets renumbered"])
    assert set(damage.internal_nets(nets)) != set(damage.internal_nets(base))
    assert cards(nets, "Cext_") != cards(base, "Cext_") and len(cards(nets, "Cext_")) == len(CAPS)
    devs = kpex_text(**VARIANTS["devices reordered"])
    assert cards(devs, "X$") != cards(base, "X$")
    assert sorted(l.split(" ", 1)[1] for l in cards(devs, "X$")) == sorted(l.split(" ", 1)[1] for l in cards(base, "X$"))
    assert cards(devs, "Cext_") == cards(base, "Cext_")
    ports = kpex_text(**VARIANTS["subcircuit ports reordered"])
    sub = [cards(t, ".SUBCKT")[0] for t in (base, ports)]
    assert sub[0] != sub[1] and sorted(sub[0].split()) == sorted(sub[1].split())
    assert cards(ports, "X$") == cards(base, "X$")


def test_a_renumbered_copy_is_caught_as_written_and_absorbed_in_canonical_form():
    """Damage (tests/damage/kpex.py): the base form with two internal nets' numbers swapped and
    the capacitors listed in another order, as KLayout's renumbering does."""
    text = kpex_text()
    nets = damage.internal_nets(text)
    assert len(nets) >= 2
    bad = damage.caps_reversed(damage.nets_swapped(text, nets[0], nets[-1]))
    assert bad != text                                     # the identity check catches it
    assert canonical_kpex(bad) == canonical_kpex(text)     # the canonical form absorbs it


REAL = {"cap value": damage.cap_value, "gate moved": damage.gate_moved, "width": damage.width,
        "extra cap": damage.cap_added, "nets merged": damage.nets_merged}


@pytest.mark.parametrize("what", sorted(REAL))
def test_canonical_form_keeps_every_real_difference(what):
    """Canonical form renames, it does not hide: a changed circuit (tests/damage/kpex.py) still
    changes the text, in any of kpex's forms."""
    for text in [kpex_text()] + [kpex_text(**v) for v in VARIANTS.values()]:
        bad = REAL[what](text)
        assert bad != text
        assert canonical_kpex(bad) != canonical_kpex(text)
        assert canonical_kpex(bad) != canonical_kpex(kpex_text())


# --- one worker per run folder ------------------------------------------------------------------
def _deck(tag: str, tstop: str = "20n", tmax: str = "") -> str:
    return (f"* tests/test_determinism.py: {tag}\nV1 in 0 PULSE(0 1 1n 1n 1n 5n 10n)\nR1 in out 1k\n"
            f"C1 out 0 1p\n.tran 10p {tstop} 0 {tmax}\n.meas tran vmax MAX v(out)\n.end\n")


def _fresh(deck: str) -> Path:
    d = ngspice.SIM / ngspice._key(deck)
    if d.exists():
        guards.clear_folder(d, keep=())
    return d


def _four_at_once(deck: str) -> tuple[int, list]:
    n0 = ngspice.decks_simulated()
    with ThreadPoolExecutor(4) as ex:
        futs = [ex.submit(ngspice.run_deck, deck) for _ in range(4)]
    out = []
    for f in futs:
        try:
            out.append(f.result())
        except Exception as e:           # noqa: BLE001  (the damaged case may trip over itself)
            out.append(e)
    return ngspice.decks_simulated() - n0, out


def test_one_deck_asked_by_four_threads_at_once_runs_once():
    deck = _deck("one deck, four threads")
    _fresh(deck)
    runs, out = _four_at_once(deck)
    assert runs == 1                                   # the others waited and took the cache
    assert all(isinstance(r, dict) and r == out[0] for r in out) and out[0]["vmax"] > 0.5


def test_without_the_folder_lock_four_threads_share_one_folder(monkeypatch):
    """Damage (tests/damage/guards.py): the folder lock removed.  A barrier in front of ngspice
    holds every thread that gets that far until all four are there, so the sharing is certain,
    not a matter of timing."""
    deck = _deck("one deck, four threads, no lock")
    _fresh(deck)
    barrier = threading.Barrier(4, timeout=120)
    folders = []
    real_run, real_clear, one_clear = guards.run, guards.clear_folder, threading.Lock()

    def clear_one_at_a_time(d, keep=(".lock",)):       # so that no worker trips before ngspice
        with one_clear:
            return real_clear(d, keep)

    def run_at_once(args, **kw):
        folders.append(kw["run_dir"])
        barrier.wait()
        return real_run(args, **kw)

    damaged_guards.folder_lock_removed(monkeypatch)
    monkeypatch.setattr(guards, "clear_folder", clear_one_at_a_time)
    monkeypatch.setattr(guards, "run", run_at_once)
    monkeypatch.setattr(slots, "SLOTS", threading.BoundedSemaphore(4))     # four at once on any machine
    runs, _ = _four_at_once(deck)
    assert runs == 4 and len(folders) == 4 and len(set(folders)) == 1      # four ngspice in one folder
    # all four reached the barrier together: a barrier broken by its time-out (one thread held the
    # lock while the others waited for it) is the lock working, not the fault shown
    assert not barrier.broken


# --- last-resort guards -------------------------------------------------------------------------
def _names_its_run(e: BaseException, d: Path) -> bool:
    """The check: a guard's firing is a RuntimeError saying so and naming the run folder and log."""
    msg = str(e)
    return isinstance(e, RuntimeError) and "guard" in msg and str(d) in msg and str(d / "ngspice.log") in msg


def _ngspice_running_in(d: Path) -> list[int]:
    pids = []
    for p in Path("/proc").iterdir():
        if p.name.isdigit():
            try:
                if Path(os.readlink(p / "cwd")) == d:
                    pids.append(int(p.name))
            except OSError:
                pass
    return pids


def test_a_guard_that_fires_is_an_error_naming_the_run_folder():
    deck = _deck("far longer than its guard", tstop="1m", tmax="1e-13")     # 1e10 steps: never ends
    d = _fresh(deck)
    with pytest.raises(guards.GuardFired) as ei:
        ngspice.run_deck(deck, cache=False, guard=2)
    assert _names_its_run(ei.value, d), str(ei.value)
    assert not (d / "result.json").exists()
    assert _ngspice_running_in(d) == []               # the tool was ended, not left running


def test_the_guard_check_catches_a_bare_timeout():
    """Damage: what the code raised before, subprocess's own TimeoutExpired: no run folder, not
    a RuntimeError; the check above rejects it."""
    d = ngspice.SIM / ngspice._key(_deck("far longer than its guard", tstop="1m", tmax="1e-13"))
    bare = subprocess.TimeoutExpired(["ngspice", "-b", "deck.sp"], 900)
    assert not _names_its_run(bare, d)
    assert not _names_its_run(RuntimeError(f"ngspice failed in {d}"), d)      # no word of a guard


# --- a fixed hash seed for every Python tool ---------------------------------------------------
HASH = [sys.executable, "-c", "import os; print(os.environ.get('PYTHONHASHSEED'), hash('taperloop'))"]


def test_tools_run_with_a_fixed_hash_seed(tmp_path, monkeypatch):
    """Whatever our own environment says, a tool we start (guards.run; the kit's scripts through
    signoff.kit.run) sees PYTHONHASHSEED=0, so its string hashes, set and dict order are the
    same every run."""
    monkeypatch.delenv("PYTHONHASHSEED", raising=False)          # ours: random per process
    runs = [guards.run(HASH, guard=120, run_dir=tmp_path, capture_output=True, text=True).stdout
            for _ in range(2)]
    assert runs[0] == runs[1] and runs[0].split()[0] == "0"
    monkeypatch.setenv("PYTHONHASHSEED", "123")
    assert guards.run(HASH, guard=120, run_dir=tmp_path, capture_output=True, text=True).stdout == runs[0]
    code, _ = kit.run(HASH, tmp_path / "kit" / "run.log")
    assert code == 0 and (tmp_path / "kit" / "run.log").read_text() == runs[0]


# two fixed hash seeds under which the same string hashes differently (seen: seed 1 and seed 2 give
# -441290013340427402 and 5797342067438244092 for 'taperloop' on this machine's CPython 3.11); a
# fixed list, not a random draw, so the check below decides the same way on every run
SEEDS_SEEN_TO_DIFFER = ("1", "2")


def test_the_seed_check_catches_a_tool_started_without_it(tmp_path, monkeypatch):
    """Damage: the tool started as before, with our environment as it is: its hash follows our own
    PYTHONHASHSEED (two fixed seeds give two hashes), where guards.run gives seed 0 under both."""
    started_bare, started_by_us = set(), set()
    for seed in SEEDS_SEEN_TO_DIFFER:
        monkeypatch.setenv("PYTHONHASHSEED", seed)
        bare = subprocess.run(HASH, capture_output=True, text=True, check=True).stdout
        assert bare.split()[0] == seed
        started_bare.add(bare)
        started_by_us.add(guards.run(HASH, guard=120, run_dir=tmp_path, capture_output=True, text=True).stdout)
    assert len(started_bare) == len(SEEDS_SEEN_TO_DIFFER)
    assert len(started_by_us) == 1


HIER = """* a kit cell as kpex writes it: a sub-block instantiated by position, an unnamed port
.SUBCKT top pad vss core vdd sub! \\$10
X$1 vss \\$10 pad sub! prot
X$1 vss \\$7 core sub! sg13_lv_nmos w=2.75e-06 l=1.3e-07
X$2 \\$7 \\$10 vss sub! sg13_hv_nmos w=2.65e-06 l=4.5e-07
X$3 vdd \\$7 core vdd sg13_lv_pmos w=4.75e-06 l=1.3e-07
Cext_1 \\$7 \\$10 0.4f
Cext_2 core \\$7 0.1f
.ENDS top

.SUBCKT prot vss core pad sub!
X$1 sub! core dantenna w=3.1e-06 l=6.4e-07 m=1
X$2 pad core sub! rppd w=1e-06 l=2e-06
.ENDS prot
"""


def _renumbered_hier() -> str:
    """HIER as another kpex run could write it: nets renumbered, devices and ports reordered."""
    t = HIER.replace("\\$10", "\\$X").replace("\\$7", "\\$10").replace("\\$X", "\\$3")
    t = t.replace(".SUBCKT top pad vss core vdd sub! \\$3", ".SUBCKT top \\$3 core pad vdd sub! vss")
    lines = t.splitlines()
    i = lines.index("X$1 vss \\$10 core sub! sg13_lv_nmos w=2.75e-06 l=1.3e-07")
    lines[i], lines[i + 2] = lines[i + 2], lines[i]
    return "\n".join(lines) + "\n"


def test_canonical_form_keeps_each_subcircuit_whole():
    """Each .SUBCKT is put in canonical form on its own: the sub-block stays a sub-block with its
    ports in their order (it is connected by position), the instance keeps its connections, an
    unnamed port is renumbered in the header as in the body; a renumbered, reordered copy gives
    the same text.  (The first version merged both bodies into one and broke the kit's
    LevelDown: its extracted delay went negative.)"""
    a, b = canonical_kpex(HIER), canonical_kpex(_renumbered_hier())
    assert a == b
    assert ".SUBCKT prot vss core pad sub!" in a                     # instantiated: order kept
    top = a[a.index(".SUBCKT top"):a.index(".ENDS top")]
    sub = a[a.index(".SUBCKT prot"):a.index(".ENDS prot")]
    assert "sg13_lv_nmos" in top and "rppd" not in top and "rppd" in sub and "sg13_hv_nmos" not in sub
    header = top.splitlines()[0].split()
    port = [p for p in header[2:] if p.startswith("\\$")]
    assert len(port) == 1                                            # the unnamed port, renumbered ...
    inst = next(l for l in top.splitlines() if l.endswith(" prot"))
    assert inst.split()[2] == port[0]                                # ... alike in the body
    hv = next(l for l in top.splitlines() if "sg13_hv_nmos" in l)
    assert hv.split()[2] == port[0]                                  # the hv gate on the same net
