"""Helpers shared by the CLI tests: run the CLI as a user would, and snapshot folders to show
that a refused call wrote nothing."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_cli(*args, env=None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "taperloop.cli", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env=env)


def snapshot(*dirs) -> dict:
    """Every path under ``dirs`` with its mtime and size (what a call may not change)."""
    out = {}
    for d in dirs:
        d = Path(d)
        out[str(d)] = d.exists()
        if d.is_dir():
            for p in d.rglob("*"):
                st = p.lstat()
                out[str(p)] = (st.st_mtime_ns, st.st_size)
    return out
