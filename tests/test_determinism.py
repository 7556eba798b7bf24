"""Issue 12, CI deterministic on a clean clone: an extraction is byte-identical run to run, a run
folder has one worker at a time, and a last-resort guard that fires is an error naming its run
folder.

What was measured (tl_ls_up_cm's bench, klayout-pex 0.6.12, KLayout 0.30.8): kpex numbers the
bench's three internal nets differently from run to run, and PYTHONHASHSEED does not fix it: 8 runs
at PYTHONHASHSEED=0 gave 3 numberings, 6 runs at seeds 0..4 gave 4; kpex on one fixed LVS database
gave the same netlist at 6 seeds, so the numbering comes from KLayout's LVS step (also with
threads(1), ASLR off and a bare environment).  Which numbering a run gets is not in our hands, so
no seed makes a "differing" pair on demand: the fault is shown on three recorded runs
(tests/cases/determinism/, two of them at the same seed 0) and on copies damaged in the test.
"""
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import pytest

from taperloop import guards
from taperloop.build import sandwich
from taperloop.extract import canonical_kpex, extract_run, extractions_run
from taperloop.signoff import kit
from taperloop.spice import ngspice

pytestmark = pytest.mark.kit

CASES = Path(__file__).resolve().parent / "cases" / "determinism"
RECORDED = sorted(CASES.glob("tl_ls_up_cm_kpex_*.spice"))
CELL = "tl_ls_up_cm"
NET = re.compile(r"(?<!\S)\\\$\d+\b")


def _no_date(text: str) -> str:
    return "\n".join(l for l in text.splitlines() if "Date:" not in l)


def _swap_nets(text: str, a: str, b: str) -> str:
    return NET.sub(lambda m: {a: b, b: a}.get(m.group(0), m.group(0)), text)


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


def test_recorded_runs_differ_as_written_and_agree_in_canonical_form():
    """Three recorded kpex runs of the same bench (two at PYTHONHASHSEED=0): as kpex wrote them,
    and with only the Date line dropped, the byte comparison fails (the fault, caught); in
    canonical form they are one text."""
    texts = [p.read_text() for p in RECORDED]
    assert len(texts) == 3
    seed0 = [p.read_text() for p in RECORDED if "seed0" in p.name]
    assert len(seed0) == 2 and _no_date(seed0[0]) != _no_date(seed0[1])       # same seed, other netlist
    assert len({_no_date(t) for t in texts}) == 3
    assert len({canonical_kpex(t) for t in texts}) == 1


@pytest.mark.parametrize("what", ["devices", "ports"])
def test_recorded_driver_runs_differ_in_device_and_port_order_and_agree_in_canonical_form(what):
    """Two recorded kpex runs of one generated driver's bench (tl_drv_r100meg_c1p_t2n_w30, two
    loops from empty caches): kpex wrote the devices in another order ('devices') or the
    subcircuit's ports in another order ('ports').  A canonical form that only renumbered nets
    (the first fix) left them apart and the two loops' extracted energies differed in the 12th
    digit; in canonical form each pair is one text."""
    a, b = (_no_date((CASES / f"tl_drv_kpex_{what}_{x}.spice").read_text()) for x in "ab")
    assert a != b
    devs = lambda t: sorted(l.split(" ", 1)[1] for l in t.splitlines() if l.startswith("X$"))   # noqa: E731
    if what == "ports":
        sub = [next(l for l in t.splitlines() if l.startswith(".SUBCKT")) for t in (a, b)]
        assert sub[0] != sub[1] and sorted(sub[0].split()) == sorted(sub[1].split())
    else:
        assert [l for l in a.splitlines() if l.startswith("X$")] != [l for l in b.splitlines() if l.startswith("X$")]
        assert len(devs(a)) == len(devs(b))
    assert canonical_kpex(a) == canonical_kpex(b)


def test_a_renumbered_copy_is_caught_as_written_and_absorbed_in_canonical_form():
    """Damage made here: a recorded run with two internal nets' numbers swapped and the
    capacitors listed in another order, as KLayout's renumbering does."""
    text = RECORDED[0].read_text()
    nets = sorted(set(NET.findall(text)))
    assert len(nets) >= 2
    bad = _swap_nets(text, nets[0], nets[-1])
    lines = bad.splitlines()
    caps = [i for i, l in enumerate(lines) if l.startswith("Cext_")]
    for i, l in zip(caps, reversed([lines[i] for i in caps])):
        lines[i] = l
    bad = "\n".join(lines) + "\n"
    assert bad != text                                     # the identity check catches it
    assert canonical_kpex(bad) == canonical_kpex(text)     # the canonical form absorbs it


@pytest.mark.parametrize("damage", ["cap value", "gate moved", "width", "extra cap", "nets merged"])
def test_canonical_form_keeps_every_real_difference(damage):
    """Canonical form renames, it does not hide: a changed circuit still changes the text."""
    text = RECORDED[0].read_text()
    nets = sorted(set(NET.findall(text)))
    gate_line = next(l for l in text.splitlines() if l.startswith("X$2 "))
    t = gate_line.split()
    other = next(n for n in nets if n != t[2])
    bad = {
        "cap value": lambda: re.sub(r"^(Cext_1 \S+ \S+ )(\S+)f$", lambda m: m.group(1) + "0.5f", text,
                                    count=1, flags=re.M),
        "gate moved": lambda: text.replace(gate_line, " ".join(t[:2] + [other] + t[3:])),
        "width": lambda: text.replace(gate_line, gate_line.replace("w=6e-07", "w=7e-07")),
        "extra cap": lambda: text.replace(".ENDS", f"Cext_99 {nets[0]} VSS 0.01f\n.ENDS"),
        "nets merged": lambda: NET.sub(lambda m: nets[0] if m.group(0) == nets[1] else m.group(0), text),
    }[damage]()
    assert bad != text
    assert canonical_kpex(bad) != canonical_kpex(text)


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
    """Damage: the folder lock removed.  A barrier in front of ngspice holds every thread that
    gets that far until all four are there, so the sharing is certain, not a matter of timing."""
    deck = _deck("one deck, four threads, no lock")
    _fresh(deck)
    barrier = threading.Barrier(4, timeout=120)
    folders = []
    real_run, real_clear, one_clear = guards.run, guards.clear_folder, threading.Lock()

    @contextmanager
    def no_lock(d):
        Path(d).mkdir(parents=True, exist_ok=True)
        yield Path(d)

    def clear_one_at_a_time(d, keep=(".lock",)):       # so that no worker trips before ngspice
        with one_clear:
            return real_clear(d, keep)

    def run_at_once(args, **kw):
        folders.append(kw["run_dir"])
        barrier.wait()
        return real_run(args, **kw)

    monkeypatch.setattr(guards, "own_folder", no_lock)
    monkeypatch.setattr(guards, "clear_folder", clear_one_at_a_time)
    monkeypatch.setattr(guards, "run", run_at_once)
    monkeypatch.setattr(ngspice, "SLOTS", threading.BoundedSemaphore(4))     # four at once on any machine
    runs, _ = _four_at_once(deck)
    assert runs == 4 and len(folders) == 4 and len(set(folders)) == 1      # four ngspice in one folder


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


def test_the_seed_check_catches_a_tool_started_without_it(monkeypatch):
    """Damage: the tool started as before, with our environment as it is: the hash moves from
    run to run (and follows our own PYTHONHASHSEED)."""
    monkeypatch.delenv("PYTHONHASHSEED", raising=False)
    runs = {subprocess.run(HASH, capture_output=True, text=True).stdout for _ in range(3)}
    assert len(runs) > 1                     # 3 random 64-bit hashes: equal with odds ~2^-63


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
