"""Running ngspice on a deck: the kit's .spiceinit beside it, PDK set, .meas parsed.

Results are cached under build/sim/ keyed by the deck's text (which holds the netlist),
so a rerun with the same inputs does not simulate again.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..tech import kit_root
from ..cores import nproc

ROOT = Path(__file__).resolve().parents[2]
SIM = ROOT / "build" / "sim"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
SIM_VERSION = "2"          # bump when the parsing changes
# at most one ngspice per core, however many threads ask (loops of several drivers run at once)
SLOTS = threading.BoundedSemaphore(nproc())


# Transient settings of the characterisation benches.  The step is left to ngspice's truncation
# error control, made strict (trtol 1 for 7, chgtol 1e-16 for 1e-14), with a maximum step of
# 1/100 of the run: against a reference with a 10 ps maximum step this is closer than a
# maximum step of 1/4000 of the run (tests/test_char.py), and the flat stretches between edges
# no longer cost thousands of steps (with one input slew per deck, the Liberty set takes a
# quarter of the CPU time it took).
TRAN_OPTIONS = ".option reltol=1e-4 trtol=1 chgtol=1e-16 method=gear"
TMAX_DIV = 100


def tran_card(tstop: float, tmax: float | None = None) -> str:
    """``.tran`` of a characterisation run: print step tstop/4000, maximum step ``tmax``
    (default tstop/TMAX_DIV)."""
    return f".tran {tstop / 4000:.4g} {tstop:.6g} 0 {(tmax or tstop / TMAX_DIV):.4g}"


def model_lines(corner: str) -> str:
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    return f".lib cornerMOSlv.lib mos_{corner}\n.lib cornerMOShv.lib mos_{corner}\n"


def temp_tag(t: float) -> str:
    return f"m{-int(t)}C" if t < 0 else f"{int(t)}C"


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I)
_FAIL = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*failed", re.I)


def parse_meas(text: str) -> dict:
    out = {}
    for line in text.splitlines():
        m = _MEAS.match(line)
        if m:
            try:
                out[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
            continue
        m = _FAIL.match(line)
        if m:
            out[m.group(1).lower()] = None
    return out


def _key(deck: str) -> str:
    return hashlib.sha256((SIM_VERSION + deck).encode()).hexdigest()[:20]


def run_deck(deck: str, cache: bool = True, timeout: int = 900) -> dict:
    """Run one deck (full text, ending in .end); returns {meas name: value or None}."""
    key = _key(deck)
    d = SIM / key
    res = d / "result.json"
    if cache and res.exists():
        return json.loads(res.read_text())
    d.mkdir(parents=True, exist_ok=True)
    # the kit's .spiceinit, plus one thread per ngspice: decks run in parallel processes, and
    # OpenMP threads of 8 decks at once on 8 cores made each deck 15-40x slower (measured)
    init = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (d / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (d / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with SLOTS:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True, text=True,
                           timeout=timeout)
    (d / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "error" in p.stderr.lower() and "meas" not in p.stderr.lower():
        if p.returncode != 0:
            raise RuntimeError(f"ngspice failed ({p.returncode}) on {d / 'deck.sp'}: {p.stderr[-800:]}")
    out = parse_meas(p.stdout)
    res.write_text(json.dumps(out))
    return out


def run_many(decks: list[str], jobs: int | None = None, cache: bool = True) -> list[dict]:
    jobs = jobs or nproc()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(lambda s: run_deck(s, cache), decks))
