"""Parallelism follows the CPUs this process may use, a cgroup CPU quota included (a CI runner
with 2 CPUs' quota on a bigger host must not start one ngspice per host core)."""
import os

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
