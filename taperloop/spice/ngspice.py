"""Running ngspice on a deck: the kit's .spiceinit beside it, the kit named in PDK / PDK_ROOT
(guards.tool_env, as for every tool), .meas parsed.

Results are cached under build/sim/ keyed by the deck's text (which holds the netlist),
so a rerun with the same inputs does not simulate again; ``decks_simulated()`` counts the decks
actually run.  Each run folder is held by one worker at a time (guards.own_folder).
"""
from __future__ import annotations

import hashlib
import json
import math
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
SIM_VERSION = "3"          # bump when the parsing changes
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


# Every measure the deck declares: ".meas <analysis> <name> ..." (".measure" too, any case); the
# first line of a deck is its title, never a card.  ngspice prints a measure it could take on
# stdout ("name = 2.36e-09 targ=..."), and one it could not only on stderr (the card, lower-cased,
# ending in "failed!").
_DECLARED = re.compile(r"^[ \t]*\.meas(?:ure)?[ \t]+\S+[ \t]+(\S+)", re.I | re.M)
_VALUE = re.compile(r"^\s*(\S+?)\s*=(.*)$")
_FAILED = re.compile(r"^\s*\.meas(?:ure)?\s+\S+\s+(\S+)\s.*\bfailed!\s*$", re.I)


class MeasureError(RuntimeError):
    """A measure of a deck that cannot be read: declared but neither printed with a value nor
    reported failed, printed without a number or twice; or one ngspice reported failed, read as a
    number (``m[name]``)."""


class Measures(dict):
    """{measure name: float, or None where ngspice reported the measure failed}, holding exactly
    the measures the deck declares (lower case, as ngspice prints them).

    ``m[name]`` of a failed measure raises MeasureError naming the deck and the measure, so a
    check that reads it fails; ``m.get(name)`` gives None for it, for a consumer that takes "did
    not happen" as its signal (an output that did not settle: the window is grown and the deck run
    again).  A name the deck does not declare raises KeyError through both (a typo is never None).
    A dict, so ``==`` compares the values and json writes them."""

    def __init__(self, values: dict, deck: Path | str):
        super().__init__(values)
        self.deck = Path(deck)

    @property
    def failed(self) -> list[str]:
        """The measures ngspice reported failed, in the deck's order."""
        return [k for k, v in self.items() if v is None]

    def _declared(self, name: str) -> None:
        if not dict.__contains__(self, name):
            raise KeyError(f"{self.deck}: no .meas {name!r} in the deck (it declares {', '.join(self)})")

    def __getitem__(self, name: str) -> float:
        self._declared(name)
        v = dict.__getitem__(self, name)
        if v is None:
            raise MeasureError(f"{self.deck}: .meas {name} failed (ngspice.log beside it says why)")
        return v

    def get(self, name: str, default=None):
        self._declared(name)
        if default is not None:           # a failed measure read as a number is what this class prevents
            raise TypeError(f"{self.deck}: .meas {name}: a failed measure has no default value")
        return dict.__getitem__(self, name)


def declared_measures(deck: str) -> list[str]:
    """The measure names ``deck`` declares, in order; a name declared twice is an error."""
    body = deck.split("\n", 1)[1] if "\n" in deck else ""
    names = [m.group(1).lower() for m in _DECLARED.finditer(body)]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise ValueError(f"the deck declares .meas {', '.join(twice)} more than once")
    return names


def parse_meas(deck: str, stdout: str, stderr: str, where: Path | str) -> Measures:
    """Every measure ``deck`` declares, from ngspice's output: its value (stdout) or failed
    (stderr).  MeasureError naming ``where`` (the deck file) and the measure if one is neither,
    is printed without a number (or not finite), or is printed twice or both ways."""
    names = declared_measures(deck)
    known = set(names)
    vals, failed = {}, set()
    for line in stdout.splitlines():
        m = _VALUE.match(line)
        name = m and m.group(1).lower()
        if name not in known:
            continue                       # not a measure ("Stack = 0 bytes.", ...)
        if name in vals:
            raise MeasureError(f"{where}: .meas {name} printed twice")
        token = (m.group(2).split() or [""])[0]
        try:
            vals[name] = float(token)
        except ValueError:
            raise MeasureError(f"{where}: .meas {name} printed as {line.strip()!r}: no number") from None
        if not math.isfinite(vals[name]):
            raise MeasureError(f"{where}: .meas {name} printed as {line.strip()!r}: not a finite number")
    for line in (stdout + "\n" + stderr).splitlines():
        m = _FAILED.match(line)
        if m:
            name = m.group(1).lower()
            if name not in known:
                raise MeasureError(f"{where}: ngspice reports .meas {name} failed, which the deck does not declare")
            failed.add(name)
    both = [n for n in names if n in vals and n in failed]
    neither = [n for n in names if n not in vals and n not in failed]
    if both:
        raise MeasureError(f"{where}: .meas {', '.join(both)} both printed with a value and reported failed")
    if neither:
        raise MeasureError(f"{where}: .meas {', '.join(neither)} neither printed with a value nor reported "
                           f"failed by ngspice; its stderr ends: {stderr[-800:].strip() or '(nothing)'}")
    return Measures({n: vals.get(n) for n in names}, where)


def _key(deck: str) -> str:
    return hashlib.sha256((SIM_VERSION + deck).encode()).hexdigest()[:20]


_SIMULATED = 0                 # decks ngspice actually ran in this process (cache hits not counted)
_SIMULATED_LOCK = threading.Lock()


def decks_simulated() -> int:
    """How many decks ngspice has actually run in this process (served from the cache: not
    counted).  Tests count runs with it instead of timing them."""
    with _SIMULATED_LOCK:
        return _SIMULATED


def _cached(res: Path, deck: str) -> Measures | None:
    """The cached result of ``deck`` (None if there is none); an error naming the file if it does not
    hold exactly the measures the deck declares."""
    try:
        out = json.loads(res.read_text())
    except FileNotFoundError:
        return None
    if list(out) != declared_measures(deck):
        raise MeasureError(f"{res}: holds {', '.join(out) or 'no measure'}, the deck declares "
                           f"{', '.join(declared_measures(deck)) or 'none'}")
    return Measures(out, res.parent / "deck.sp")


def spiceinit() -> str:
    """Our copy of the kit's .spiceinit: the kit's, plus one thread per ngspice."""
    return (kit_root() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"


def run_deck(deck: str, cache: bool = True, guard: float = guards.NGSPICE) -> Measures:
    """Run one deck (full text, ending in .end); returns every measure it declares (Measures:
    value, or None where ngspice reported it failed; MeasureError if one cannot be read).

    The run folder is ``build/sim/<key of the deck text>``, held by one worker at a time
    (guards.own_folder): a second thread or process asking for the same deck waits, then takes
    the first one's result from the cache.  ``guard`` is a last-resort guard (guards.py), not a
    limit: if it fires, the error names the run folder."""
    global _SIMULATED
    key = _key(deck)
    d = SIM / key
    res = d / "result.json"
    if cache and (out := _cached(res, deck)) is not None:
        return out
    with guards.own_folder(d):
        if cache and (out := _cached(res, deck)) is not None:       # run by another worker meanwhile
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
        out = parse_meas(deck, p.stdout, p.stderr, d / "deck.sp")
        tmp = d / "result.json.tmp"
        tmp.write_text(json.dumps(out))
        os.replace(tmp, res)              # a reader without the lock never sees half a file
        return out


def run_many(decks: list[str], jobs: int | None = None, cache: bool = True) -> list[Measures]:
    jobs = jobs or nproc()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(lambda s: run_deck(s, cache), decks))
