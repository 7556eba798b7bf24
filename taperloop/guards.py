"""How our code runs a tool (ngspice, klayout-pex, Magic, the kit's DRC/LVS, OpenROAD-flow-scripts,
OpenROAD, OpenSTA): in a run folder of its own, with a fixed hash seed, under a last-resort guard.

The numbers below are LAST-RESORT GUARDS, NOT LIMITS.  None of them decides a result: each sits
far above what its run takes (seconds to a few minutes on this machine) and exists only so that
a hung tool cannot hang the caller for ever.  A guard that fires is an error (``GuardFired``, a
RuntimeError) that says so and names the run folder and its log; it is never read as a failed
check, and no test compares a run time with them.  They are all here so that none is hidden in
a call site.
"""
from __future__ import annotations

import fcntl
import os
import shutil
import signal
import subprocess
from contextlib import contextmanager
from pathlib import Path

# --- last-resort guards (seconds): not limits, see the module doc ---------------------------------
NGSPICE = 900          # one deck
EXTRACT = 600          # one klayout-pex or Magic extraction of a bench row
KIT = 1200             # one kit DRC or LVS run (a cell bench, the abutment array)
KIT_BLOCK = 3600       # the kit DRC of the routed block
FLOW = 3600            # OpenROAD-flow-scripts, netlist to 6_final.gds
OPENROAD = 600         # one OpenROAD or OpenSTA script (write_cdl, timing)

# Python's per-process string hash seed, fixed for every tool we start: klayout-pex, the kit's
# run_drc.py / run_lvs.py and the flow's scripts are Python, and set or dict order of strings
# must not change what they write from one run to the next.
HASH_SEED = "0"


class GuardFired(RuntimeError):
    """A last-resort guard ended a tool run (the run hung or the machine is overloaded)."""


def tool_env(base: dict | None = None, seed: int | str = HASH_SEED) -> dict:
    """The environment of a tool run: ``base`` (default: ours) with PYTHONHASHSEED fixed and the
    kit named explicitly: PDK = taperloop.tech.KIT and PDK_ROOT the folder that holds it, whatever
    ``base`` says (a machine may export PDK for another kit; the kit's ngspice start-up file
    reads $PDK_ROOT/$PDK).  KitError if the kit is not found under $PDK_ROOT."""
    from .tech import KIT, kit_root
    env = dict(os.environ if base is None else base)
    env["PYTHONHASHSEED"] = str(seed)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(kit_root(KIT).parent)
    return env


def _kill_group(p: subprocess.Popen):
    try:
        os.killpg(p.pid, signal.SIGKILL)      # the tool and everything it started (its own session)
    except ProcessLookupError:
        pass
    return p.communicate()


def run(args: list[str], *, guard: float, run_dir: Path, log: Path | None = None, what: str | None = None,
        env: dict | None = None, seed: int | str = HASH_SEED, input: str | None = None,
        **kw) -> subprocess.CompletedProcess:
    """``subprocess.run(args, ...)`` in a session of its own, in ``tool_env(env, seed)`` (our
    environment, or ``env``, with PYTHONHASHSEED fixed).  If the run outlives ``guard`` seconds,
    the whole process group is killed and GuardFired is raised naming ``run_dir`` and ``log``."""
    if kw.pop("capture_output", False):
        kw.update(stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    p = subprocess.Popen(args, env=tool_env(env, seed), start_new_session=True,
                         stdin=subprocess.PIPE if input is not None else subprocess.DEVNULL, **kw)
    try:
        out, err = p.communicate(input, timeout=guard)
    except subprocess.TimeoutExpired:
        out, err = _kill_group(p)
        if log is not None and (out or err):          # what the tool printed before it was ended
            text = [x if isinstance(x, str) else x.decode(errors="replace") for x in (out, err) if x]
            Path(log).parent.mkdir(parents=True, exist_ok=True)
            Path(log).write_text("".join(text))
        name = what or Path(str(args[0])).name
        raise GuardFired(f"last-resort guard fired: {name} still running after {guard:g} s (a guard against "
                         f"a hung tool, not a limit); run folder {run_dir}, log {log or '(none)'}") from None
    except BaseException:
        _kill_group(p)
        raise
    return subprocess.CompletedProcess(args, p.returncode, out, err)


@contextmanager
def own_folder(d: Path):
    """Hold ``d`` for one run: an exclusive lock (``flock`` on ``<d>/.lock``) between threads and
    processes, so two workers asking for the same folder take turns instead of sharing it."""
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    with open(d / ".lock", "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield d
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def clear_folder(d: Path, keep: tuple[str, ...] = (".lock",)) -> Path:
    """Empty ``d`` (held with own_folder) but for ``keep``."""
    for p in Path(d).iterdir():
        if p.name in keep:
            continue
        if p.is_dir() and not p.is_symlink():
            shutil.rmtree(p)
        else:
            p.unlink()
    return d
