import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "test"


def kit_available() -> bool:
    return bool(os.environ.get("PDK_ROOT")) and bool(os.environ.get("PYTHON_EXE"))


# --- how the suite runs in parallel (pytest-xdist, `make test`: one worker per core) -------------
# Every test module goes whole to one worker (its module fixtures run once); modules that share a
# session fixture go to the same worker, so the fixture runs once: the 16 closed loops (and the
# single-3.3 V loops beside them) feed test_drivers, test_loop and test_driver_views.  Heavy tool
# runs hold a machine-wide slot (taperloop.slots), so the workers together never run more than
# nproc() of them at once.
SHARED = {"test_drivers": "loops", "test_loop": "loops", "test_driver_views": "loops"}
# the groups that take longest, first: the workers take groups in the order of the items (make test
# passes --no-loadscope-reorder: pytest-xdist would otherwise hand out the groups with the most tests
# first, and the 16 loops, a group of few tests, started 150-275 s late), so the long ones start at
# once and the short ones fill the other workers around them
FIRST = ("loops", "test_char", "test_block", "test_lvs_damage", "test_signoff", "test_damage", "test_abut",
         "test_shifters", "test_ls_fit", "test_size", "test_driver_layout", "test_polarity", "test_models")


def group(item) -> str:
    mod = item.module.__name__.rsplit(".", 1)[-1]
    return SHARED.get(mod, mod)


def pytest_collection_modifyitems(config, items):
    for item in items:
        item.add_marker(pytest.mark.xdist_group(group(item)))
    rank = {g: i for i, g in enumerate(FIRST)}
    items.sort(key=lambda it: rank.get(group(it), len(FIRST)))      # stable: each group keeps its order


@pytest.fixture(scope="session")
def work() -> Path:
    WORK.mkdir(parents=True, exist_ok=True)
    return WORK


@pytest.fixture(scope="session")
def signoff_run(work):
    """Kit DRC (one sheet of every cell's bench) + LVS of every cell in its bench, all at once:
    ({cell: results}, the kit runs it started as (script, run folder), counted by
    signoff.kit.runs_started)."""
    from taperloop.signoff import kit
    from taperloop.signoff.cellcheck import check_all
    n0 = len(kit.runs_started())
    results = {r["cell"]: r for r in check_all(progress=lambda s: None)}
    return results, kit.runs_started()[n0:]


@pytest.fixture(scope="session")
def signoff(signoff_run):
    """Kit DRC (its part of the library's sheet) + LVS of every cell in its bench: {cell: results}."""
    return signoff_run[0]


@pytest.fixture
def no_handover(monkeypatch):
    """The loop's hand-over stood in (nothing written, checked or characterised): ``prepare``
    gives back the loop's folder alone, ``finish`` writes nothing."""
    monkeypatch.setattr("taperloop.handover.prepare", lambda out, *a, **k: dict(out=out, part=None))
    monkeypatch.setattr("taperloop.handover.finish", lambda *a, **k: {})


@pytest.fixture(scope="session")
def pool():
    from taperloop.cores import nproc
    with ThreadPoolExecutor(max_workers=nproc()) as ex:
        yield ex


# the single-3.3 V loops CI runs beside the cross-domain ones (the rest are in `taperloop drivers`,
# reports/drivers.md): one case where the paper's argument has the single-3.3 V driver the cheaper
# (1 kOhm source: no shifter to pay for) and one where the cross-domain driver is (10 MOhm source)
SINGLE_CASES = ("tl_drv_r1k_c200f_t1n_w30", "tl_drv_r10meg_c500f_t2n_w30")


@pytest.fixture(scope="session")
def all_loops(work):
    """Every cross-domain case of tests/cases/drivers.csv (the driver spec's cases), and the
    single-3.3 V driver of SINGLE_CASES, through the closed loop, all at once; {cell name: loop
    record}, each run's files under build/test/loops/<cell>/."""
    from taperloop.drivers_report import read_cases, run_loops
    cases = read_cases()
    singles = [(s, "hv") for s in cases if s.cell_name() in SINGLE_CASES]
    assert len(singles) == len(SINGLE_CASES), "a single-3.3 V case is not in tests/cases/drivers.csv"
    return run_loops(cases, kinds=("cv",), out_root=work / "loops", also=tuple(singles))


@pytest.fixture(scope="session")
def driver_loops(all_loops):
    """The cross-domain loops of all_loops: {cell name: loop record}."""
    return {n: r for n, r in all_loops.items() if r["kind"] == "cv"}


@pytest.fixture(scope="session")
def single_loops(all_loops):
    """The single-3.3 V loops of all_loops: {cell name: loop record}."""
    return {n: r for n, r in all_loops.items() if r["kind"] == "hv"}


# --- CPU seconds per test module, for `make bench-ci`'s CPU shares (no test reads them) -----------
_CPU: dict[str, float] = {}


def _cpu_now() -> float:
    import resource
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    """The CPU this worker and the tools it waited for spent on the item (its module's fixtures
    count in the first item that asks for them), summed per module."""
    t0 = _cpu_now()
    yield
    mod = item.nodeid.split("::")[0]
    _CPU[mod] = _CPU.get(mod, 0.0) + _cpu_now() - t0


def pytest_sessionfinish(session):
    import json
    from taperloop.slots import LEDGER
    if _CPU and LEDGER.is_dir():
        who = os.environ.get("PYTEST_XDIST_WORKER", "main")
        (LEDGER / f"cpu-{who}.json").write_text(json.dumps(_CPU, indent=1, sort_keys=True) + "\n")
