"""Kit LVS (run_lvs.py --run_mode=deep); the verdict is read from the lvsdb, never the exit code.

The verdict has terms, each a way a run fails (``TERMS``); ``LvsResult.terms`` names the ones
that failed, so a test can say which term caught a fault:

* ``circuit``: a circuit pair of the cross-reference is neither Match nor Skipped (or no
  circuit was compared).  Within such a pair, ``devices``: a device pair is not Match;
  ``nets``: a net pair is not Match.  These three are KLayout's netlist compare.
* ``ports``: the kit deck's strict port mode.  The deck runs ``compare && flag_missing_ports``:
  once the netlists match, every schematic pin's net must pair with a layout net of its name.
  The deck writes that verdict only into its log and the lvsdb's cross-reference log, which the
  klayout Python API does not read back; it is computed again here on the read lvsdb with the
  same call, and, as in the deck, only when the compare passed.
* ``pins``: our own, stricter than the deck's: a schematic pin's net must pair with a layout
  net of the same name, and must pair at all (the deck's check passes an unpaired one).
* ``lvsdb``: the run wrote no lvsdb, or one that cannot be read whole (empty, cut short, a line
  that does not parse, a netlist or the cross-reference missing): ``read_lvsdb`` raises
  ``LvsdbError`` naming what is missing, and ``run_lvs`` fails the run on this term.

MOS W and L are compared with ``MOS_REL_TOL`` / ``MOS_ABS_TOL`` (see there)."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .kit import deck_dir, kit_python, own_run_dir, run

# The tolerance of the kit deck's MOS W and L compare.  The deck sets no parameter comparer on
# its MOS device classes (it sets one on inductors and diodes only), and this wrapper adds none,
# so KLayout's default applies: two values match when they differ by at most this fraction of
# their mean, with no absolute allowance.
MOS_REL_TOL = 1e-6
MOS_ABS_TOL = 0.0

TERMS = ("circuit", "devices", "nets", "ports", "pins", "lvsdb")
NO_LVSDB = "lvsdb"                   # the term of a run whose lvsdb is missing or unreadable
_PASSING = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.Skipped)


class LvsdbError(RuntimeError):
    """An lvsdb that is missing or cannot be read whole: the message names the file and what."""


@dataclass
class LvsResult:
    top: str
    match: bool
    seconds: float = 0.0
    problems: list = field(default_factory=list)
    terms: frozenset = frozenset()       # the TERMS that failed; empty exactly when match


@dataclass(frozen=True)
class Verdict:
    terms: frozenset                     # the TERMS that failed
    problems: list

    @property
    def ok(self) -> bool:
        return not self.terms


def _name(x) -> str:
    return x.expanded_name() if x else "-"


def _device_problems(xref, cp) -> list[str]:
    return [f"  device {_name(dp.first())} / {_name(dp.second())}: {dp.status()}"
            for dp in xref.each_device_pair(cp) if dp.status() != kdb.NetlistCrossReference.Match]


def _net_problems(xref, cp) -> list[str]:
    return [f"  net {_name(np_.first())} / {_name(np_.second())}: {np_.status()}"
            for np_ in xref.each_net_pair(cp) if np_.status() != kdb.NetlistCrossReference.Match]


def _pin_problems(xref, cp) -> list[str]:
    """Stricter than the deck: a schematic pin must pair with the layout net of its name
    (a top circuit's pins are otherwise not enforced, so a cut input would pass)."""
    out = []
    for np_ in xref.each_net_pair(cp):
        na, nb = np_.first(), np_.second()
        if nb is not None and nb.pin_count() > 0 and (na is None or na.name != nb.name):
            out.append(f"  pin {nb.name}: paired with layout net {na.expanded_name() if na else 'none'}")
    return out


def _port_problems(lvs: kdb.LayoutVsSchematic) -> list[str]:
    """The deck's ``flag_missing_ports`` on the layout's top circuit, as the deck calls it."""
    top = lvs.netlist().top_circuit()
    if top is None or lvs.flag_missing_ports(top):
        return []
    return [f"ports: the kit deck's flag_missing_ports fails on {top.name} "
            "(a schematic pin's net pairs with a layout net of another name)"]


def load_lvsdb(path: Path) -> kdb.LayoutVsSchematic:
    """The lvsdb at ``path`` with both netlists and the cross-reference; LvsdbError naming the file
    and what is missing (the file, a readable text, the layout or schematic netlist, the
    cross-reference)."""
    path = Path(path)
    if not path.is_file():
        raise LvsdbError(f"{path}: no lvsdb")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as e:
        raise LvsdbError(f"{path}: the lvsdb cannot be read ({e})") from None
    lacking = [what for what, part in (("layout netlist", lvs.netlist()), ("schematic netlist", lvs.reference),
                                       ("cross-reference", lvs.xref())) if part is None]
    if lacking:
        raise LvsdbError(f"{path}: the lvsdb has no {' and no '.join(lacking)}")
    return lvs


def read_lvsdb(path: Path) -> Verdict:
    """The verdict of the lvsdb at ``path``; LvsdbError when it is missing or cannot be read whole."""
    lvs = load_lvsdb(path)
    xref = lvs.xref()
    terms: set[str] = set()
    problems: list[str] = []

    def add(term: str, lines: list[str]) -> None:
        if lines:
            terms.add(term)
            problems.extend(lines)

    for cp in xref.each_circuit_pair():
        if cp.status() not in _PASSING:
            a, b = cp.first(), cp.second()
            add("circuit", [f"circuit {a.name if a else '-'} / {b.name if b else '-'}: {cp.status()}"])
            add("devices", _device_problems(xref, cp))
            add("nets", _net_problems(xref, cp))
        add("pins", _pin_problems(xref, cp))
    if xref.circuit_count() == 0:
        add("circuit", ["no circuits compared"])
    if "circuit" not in terms:               # the deck: compare && flag_missing_ports
        add("ports", _port_problems(lvs))
    return Verdict(frozenset(terms), problems)


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> LvsResult:
    with own_run_dir(run_dir) as run_dir:
        args = [kit_python(), str(deck_dir() / "lvs/run_lvs.py"), f"--layout={gds}", f"--netlist={cdl}",
                f"--topcell={top}", "--run_mode=deep", "--top_lvl_pins", f"--run_dir={run_dir}"]
        code, secs = run(args, run_dir / "lvs.log")
        dbs = sorted(run_dir.glob("*.lvsdb"))
        if not dbs:
            return LvsResult(top, False, secs, [f"no lvsdb written (exit {code}); see {run_dir / 'lvs.log'}"],
                             frozenset({NO_LVSDB}))
        try:
            v = read_lvsdb(dbs[0])
        except LvsdbError as e:
            return LvsResult(top, False, secs, [f"{e} (exit {code}); see {run_dir / 'lvs.log'}"],
                             frozenset({NO_LVSDB}))
        return LvsResult(top, v.ok, secs, v.problems, v.terms)
