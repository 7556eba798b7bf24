"""Parallelism follows the CPUs this process may use, a cgroup CPU quota included (a CI runner
with 2 CPUs' quota on a bigger host must not start one ngspice per host core)."""
import os

import pytest

from taperloop import cores


def test_quota_is_read(tmp_path):
    f = tmp_path / "cpu.max"
    f.write_text("200000 100000\n")
    assert cores._quota(f) == 2
    f.write_text("50000 100000\n")
    assert cores._quota(f) == 1
    f.write_text("max 100000\n")
    assert cores._quota(f) is None
    assert cores._quota(tmp_path / "absent") is None


def test_nproc_is_capped_by_the_quota(monkeypatch):
    monkeypatch.setattr(cores, "_quota", lambda: 2)
    assert cores.nproc() == min(2, len(os.sched_getaffinity(0)))
    monkeypatch.setattr(cores, "_quota", lambda: None)
    assert cores.nproc() == len(os.sched_getaffinity(0))


def test_a_heavy_run_holds_a_slot_and_enters_the_ledger_with_its_time(monkeypatch, tmp_path):
    from taperloop import slots
    monkeypatch.setattr(slots, "LEDGER", tmp_path / "ledger")
    monkeypatch.setattr(slots, "SLOTS", slots.Slots(2, tmp_path / "slots"))
    with slots.heavy_run("ngspice", "abc * a deck", "here"):
        assert len([f for f in (tmp_path / "slots").iterdir()]) >= 1
    with pytest.raises(RuntimeError):
        with slots.heavy_run("kit", "run_drc.py 123", "/x/drc"):
            raise RuntimeError("the tool failed")
    assert slots.ledger("ngspice") == ["abc * a deck"] and slots.ledger("kit") == ["run_drc.py 123"]
    (t1, k1), = slots.spent("ngspice")
    (t2, k2), = slots.spent("kit")                   # a run that fails is timed too
    assert k1 == "abc * a deck here" and k2 == "run_drc.py 123 /x/drc" and t1 >= 0 and t2 >= 0
    with pytest.raises(ValueError, match="unknown kind"):
        with slots.heavy_run("lunch", "x"):
            pass


def _held(folder, name) -> bool:
    """Whether someone holds the lock file ``name`` (a non-blocking exclusive try fails)."""
    import fcntl
    with open(folder / name, "a") as fh:
        try:
            fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        return False


def _wait_until(cond, what: str):
    import time
    for _ in range(2000):                      # a count of looks, each 5 ms apart
        if cond():
            return
        time.sleep(0.005)
    raise AssertionError(f"never happened: {what}")


@pytest.mark.parametrize("first", ["independent", "chain"])
def test_a_freed_slot_goes_to_a_waiting_chain_run_before_an_independent_one(tmp_path, first):
    """One slot, held; an independent run and a chain run wait for it, in either order of arrival.
    When it is freed the chain run takes it, the independent run after it; with no chain run
    waiting the independent run takes a free slot at once."""
    import threading
    from taperloop import slots
    folder = tmp_path / "slots"
    plain, linked = slots.Slots(1, folder), slots.Slots(1, folder, chained=True)
    order = []

    def run(s, who):
        with s:
            order.append(who)

    holder = slots.Slots(1, folder)
    holder.__enter__()
    threads = {"independent": threading.Thread(target=run, args=(plain, "independent")),
               "chain": threading.Thread(target=run, args=(linked, "chain"))}
    waiting = {"independent": lambda: _held(folder, "gate.lock"), "chain": plain.chain_waiting}
    for who in (first, "chain" if first == "independent" else "independent"):
        threads[who].start()
        _wait_until(waiting[who], f"the {who} run waits")
    assert order == []
    holder.__exit__(None, None, None)
    for t in threads.values():
        t.join()
    assert order == ["chain", "independent"]
    assert not plain.chain_waiting()
    run(plain, "alone")
    assert order[-1] == "alone"


def test_the_suite_hands_out_its_groups_in_its_own_order(request):
    """`make test` keeps conftest's order of the worker groups (the 16 loops first): pytest-xdist
    otherwise hands out the groups with the most tests first, and the loops started 150-275 s
    into the run (measured on 8 cores).  The Makefile passes the option, and a suite run under
    load-group scheduling has it off."""
    from pathlib import Path
    make = (Path(__file__).resolve().parent.parent / "Makefile").read_text()
    (line,) = [l for l in make.splitlines() if "--dist loadgroup" in l]
    assert "--no-loadscope-reorder" in line
    opt = request.config.option
    if getattr(opt, "dist", "no") == "loadgroup":
        assert opt.loadscopereorder is False
