"""How many heavy tool runs (an ngspice deck, an extraction, a kit DRC or LVS) go at once on this
machine: at most ``nproc()``, across every thread *and every process* of ours that shares the build
folder (several test workers, the closed loops' processes, a report run beside the tests).

A run holds a slot: one of ``nproc()`` lock files under ``<build>/slots/``, taken with ``flock``.
flock locks belong to an open file, so two threads of one process exclude each other on a slot as
two processes do, and a slot whose holder dies is free again at once.

Waiting costs no CPU: a waiter first takes a place in its process's own semaphore, then the gate
of its class (a lock file taken with a blocking ``flock``: the waiters queue in the kernel); only
the one holding a gate looks for a free slot, every POLL seconds (a polling interval, not a limit:
nothing is decided by time).  There are two classes.  A run of a *chain* -- a closed loop, where
each run waits for the one before it and the loop's next step for all of them -- goes first: while
one waits (it holds ``chain.wait`` shared), a free slot goes to it and not to an independent run
(a characterisation deck, a sign-off run), which takes slots only while no chain run waits.  A
process says its runs are links of a chain with ``chain()``.  The order changes when runs start,
never what they compute.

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

    WAIT = "chain.wait"          # held shared by every chain run that waits for a slot
    GATES = {False: "gate.lock", True: "chain.gate"}     # one poller per class at a time

    def __init__(self, n: int | None = None, folder: Path | None = None, chained: bool = False):
        self.n = n or nproc()
        self.folder = Path(folder) if folder else BUILD / "slots"
        self.chained = chained   # this process's runs are links of a chain (``chain()``)
        self._local = threading.local()
        self._sem = threading.BoundedSemaphore(self.n)

    def _open(self, name: str):
        self.folder.mkdir(parents=True, exist_ok=True)
        return open(self.folder / name, "a")

    def _try(self, name: str, how: int):
        """The file ``name`` opened and locked ``how`` without waiting, or None if it is held."""
        fh = self._open(name)
        try:
            fcntl.flock(fh, how | fcntl.LOCK_NB)
            return fh
        except BlockingIOError:
            fh.close()
            return None

    def chain_waiting(self) -> bool:
        """Whether a run of a chain waits for a slot (someone holds ``chain.wait`` shared)."""
        fh = self._try(self.WAIT, fcntl.LOCK_EX)
        if fh is None:
            return True
        fh.close()                  # closing the file drops the lock
        return False

    def _free_slot(self):
        for i in range(self.n):
            fh = self._try(f"{i}.lock", fcntl.LOCK_EX)
            if fh is not None:
                return fh
        return None

    def _take(self):
        """Wait in this class's queue, then for a free slot (the first class first); the slot's
        locked file."""
        held = []
        try:
            if self.chained:
                held.append(self._open(self.WAIT))
                fcntl.flock(held[-1], fcntl.LOCK_SH)          # announced before queueing
            held.append(self._open(self.GATES[self.chained]))
            fcntl.flock(held[-1], fcntl.LOCK_EX)              # blocks without CPU until it is our turn
            while True:
                if self.chained or not self.chain_waiting():
                    fh = self._free_slot()
                    if fh is not None:
                        return fh
                time.sleep(POLL)
        finally:
            for fh in reversed(held):
                fh.close()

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


def chain() -> None:
    """This process's heavy runs are links of a chain (a closed loop's process): a free slot goes
    to them before any independent run (see the module's text)."""
    SLOTS.chained = True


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
