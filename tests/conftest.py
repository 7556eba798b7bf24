import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "test"


def kit_available() -> bool:
    return bool(os.environ.get("PDK_ROOT")) and bool(os.environ.get("PYTHON_EXE"))


@pytest.fixture(scope="session")
def work() -> Path:
    WORK.mkdir(parents=True, exist_ok=True)
    return WORK


@pytest.fixture(scope="session")
def signoff(work):
    """Kit DRC + LVS of every cell in its bench, all cells in parallel."""
    from taperloop.signoff.cellcheck import check_all
    return {r["cell"]: r for r in check_all(progress=lambda s: None)}


@pytest.fixture(scope="session")
def pool():
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as ex:
        yield ex


@pytest.fixture(scope="session")
def driver_loops(work):
    """Every cross-domain case of tests/cases/drivers.csv through the closed loop (issue 6), all
    at once; {cell name: loop record}, each run's files under build/test/loops/<cell>/."""
    from taperloop.drivers_report import read_cases, run_loops
    return run_loops(read_cases(), kinds=("cv",), out_root=work / "loops")
