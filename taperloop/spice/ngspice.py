"""Running ngspice on a deck: the kit's .spiceinit beside it, the kit named in PDK / PDK_ROOT
(guards.tool_env, as for every tool), .meas parsed.

Results are cached under build/sim/ keyed by the deck's text (which holds the netlist),
so a rerun with the same inputs does not simulate again; ``decks_simulated()`` counts the decks
actually run.  Each run folder is held by one worker at a time (guards.own_folder).
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import guards
from ..build import BUILD
from ..cores import nproc
from ..slots import heavy_run
from ..tech import kit_root

SIM = BUILD / "sim"             # follows TAPERLOOP_BUILD, as every cache does
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
SIM_VERSION = "2"          # bump when the parsing changes
# at most one ngspice per core, however many threads ask (loops of several drivers run at once)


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


_SIMULATED = 0                 # decks ngspice actually ran in this process (cache hits not counted)
_SIMULATED_LOCK = threading.Lock()


def decks_simulated() -> int:
    """How many decks ngspice has actually run in this process (served from the cache: not
    counted).  Tests count runs with it instead of timing them."""
    with _SIMULATED_LOCK:
        return _SIMULATED


def _cached(res: Path) -> dict | None:
    try:
        return json.loads(res.read_text())
    except FileNotFoundError:
        return None


def spiceinit() -> str:
    """Our copy of the kit's .spiceinit: the kit's, plus one thread per ngspice."""
    return (kit_root() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"


def run_deck(deck: str, cache: bool = True, guard: float = guards.NGSPICE) -> dict:
    """Run one deck (full text, ending in .end); returns {meas name: value or None}.

    The run folder is ``build/sim/<key of the deck text>``, held by one worker at a time
    (guards.own_folder): a second thread or process asking for the same deck waits, then takes
    the first one's result from the cache.  ``guard`` is a last-resort guard (guards.py), not a
    limit: if it fires, the error names the run folder."""
    global _SIMULATED
    key = _key(deck)
    d = SIM / key
    res = d / "result.json"
    if cache and (out := _cached(res)) is not None:
        return out
    with guards.own_folder(d):
        if cache and (out := _cached(res)) is not None:       # run by another worker meanwhile
            return out
        guards.clear_folder(d)
        # the kit's .spiceinit, plus one thread per ngspice: decks run in parallel processes, and
        # OpenMP threads of 8 decks at once on 8 cores made each deck 15-40x slower (measured)
        (d / ".spiceinit").write_text(spiceinit())
        (d / "deck.sp").write_text(deck)
        log = d / "ngspice.log"
        with heavy_run("ngspice", f"{key} {deck.splitlines()[0][:100]}"):      # the deck's key and title line
            with _SIMULATED_LOCK:
                _SIMULATED += 1
            p = guards.run(["ngspice", "-b", "deck.sp"], guard=guard, run_dir=d, log=log, what="ngspice",
                           cwd=d, capture_output=True, text=True)
        log.write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            raise RuntimeError(f"ngspice failed ({p.returncode}) on {d / 'deck.sp'}: {p.stderr[-800:]}")
        out = parse_meas(p.stdout)
        tmp = d / "result.json.tmp"
        tmp.write_text(json.dumps(out))
        os.replace(tmp, res)              # a reader without the lock never sees half a file
        return out


def run_many(decks: list[str], jobs: int | None = None, cache: bool = True) -> list[dict]:
    jobs = jobs or nproc()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(lambda s: run_deck(s, cache), decks))
