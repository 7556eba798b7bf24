"""How many heavy tool runs (an ngspice deck, an extraction, a kit DRC or LVS) go at once on this
machine: at most ``nproc()``, across every thread *and every process* of ours that shares the build
folder (several test workers, a report run beside the tests).

A run holds a slot: one of ``nproc()`` lock files under ``<build>/slots/``, taken with ``flock``.
flock locks belong to an open file, so two threads of one process exclude each other on a slot as
two processes do, and a slot whose holder dies is free again at once.  A thread first takes a
place in its process's own semaphore (so a process never polls for more slots than the machine
has), then the first free lock file; while none is free it looks again every POLL seconds (a
polling interval, not a limit: nothing is decided by time).

Every run that holds a slot is written to the session's ledger (``ledger``; ``make test`` starts a
new one with ``python -m taperloop.slots``): one line
``<kind> <key>`` in ``<build>/ledger/<kind>.log``, appended in one write.  The tests count the
suite's runs from it (tests/after/test_suite_structure.py): a heavy job run twice shows as a
higher count, whichever process ran it.
"""
from __future__ import annotations

import fcntl
import json
import os
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from .build import BUILD
from .cores import nproc

POLL = 0.02               # s between looks for a free slot (a polling interval, not a limit)
LEDGER = BUILD / "ledger"
KINDS = ("ngspice", "extraction", "kit")


class Slots:
    """``with SLOTS:`` holds one of the machine's ``n`` slots for the run inside it."""

    def __init__(self, n: int | None = None, folder: Path | None = None):
        self.n = n or nproc()
        self.folder = Path(folder) if folder else BUILD / "slots"
        self._local = threading.local()
        self._sem = threading.BoundedSemaphore(self.n)

    def _take(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        while True:
            for i in range(self.n):
                fh = open(self.folder / f"{i}.lock", "a")
                try:
                    fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    return fh
                except BlockingIOError:
                    fh.close()
            time.sleep(POLL)

    def __enter__(self):
        self._sem.acquire()
        try:
            fh = self._take()
        except BaseException:
            self._sem.release()
            raise
        self._local.__dict__.setdefault("held", []).append(fh)
        return self

    def __exit__(self, *exc):
        fh = self._local.held.pop()
        try:
            fcntl.flock(fh, fcntl.LOCK_UN)
        finally:
            fh.close()
            self._sem.release()
        return False


SLOTS = Slots()


def record(kind: str, key: str) -> None:
    """Write one run of ``kind`` (KINDS) to the ledger: one line, appended in a single write."""
    if kind not in KINDS:
        raise ValueError(f"unknown kind of run {kind!r}; known: {', '.join(KINDS)}")
    LEDGER.mkdir(parents=True, exist_ok=True)
    fd = os.open(LEDGER / f"{kind}.log", os.O_WRONLY | os.O_CREAT | os.O_APPEND, 0o644)
    try:
        os.write(fd, f"{kind} {key}\n".encode())
    finally:
        os.close(fd)


def _spent(kind: str, key: str, seconds: float) -> None:
    fd = os.open(LEDGER / f"{kind}.times", os.O_WRONLY | os.O_CREAT | os.O_APPEND, 0o644)
    try:
        os.write(fd, f"{seconds:.3f} {key}\n".encode())
    finally:
        os.close(fd)


@contextmanager
def heavy_run(kind: str, key: str, where: str = ""):
    """``with heavy_run(kind, key):`` holds a slot for one heavy run, writes it to the ledger
    (``record``) and, when it ends, the seconds it held the slot to ``<kind>.times`` with the key
    and ``where`` it ran (for ``make bench-ci``'s breakdown only: no test reads a time)."""
    with SLOTS:
        record(kind, key)
        t0 = time.perf_counter()
        try:
            yield
        finally:
            _spent(kind, f"{key} {where}".rstrip(), time.perf_counter() - t0)


def spent(kind: str) -> list[tuple[float, str]]:
    """(seconds in the slot, key and where) of every ``kind`` run that ended (``<kind>.times``)."""
    f = LEDGER / f"{kind}.times"
    rows = [l.split(" ", 1) for l in f.read_text().splitlines()] if f.exists() else []
    return [(float(t), k) for t, k in rows]


def ledger(kind: str) -> list[str]:
    """The keys of every ``kind`` run in the ledger, in the order they were written."""
    f = LEDGER / f"{kind}.log"
    return [l.split(" ", 1)[1] for l in f.read_text().splitlines()] if f.exists() else []


SESSION = LEDGER / "session.json"
CACHES = ("sim", "pex", "pex_bench")      # under the build folder: what a clean run starts without


def new_ledger() -> dict:
    """Start a new ledger (``make test`` does, once, before the suite): no run recorded yet, and
    whether the caches are empty (a clean run, whose counts the suite's structure test holds to
    the stated ones; a run on warm caches makes fewer)."""
    clean = not any((BUILD / c).is_dir() and any((BUILD / c).iterdir()) for c in CACHES)
    LEDGER.mkdir(parents=True, exist_ok=True)
    for k in KINDS:
        (LEDGER / f"{k}.log").unlink(missing_ok=True)
        (LEDGER / f"{k}.times").unlink(missing_ok=True)
    for f in LEDGER.glob("cpu-*.json"):          # CPU seconds per test module (tests/conftest.py)
        f.unlink()
    rec = dict(clean=clean, slots=SLOTS.n)
    SESSION.write_text(json.dumps(rec) + "\n")
    return rec


if __name__ == "__main__":           # `python -m taperloop.slots`: a new ledger (make test)
    print(f"ledger of heavy runs: {new_ledger()}")
