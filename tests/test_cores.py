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
