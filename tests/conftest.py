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
