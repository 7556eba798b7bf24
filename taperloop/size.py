"""Energy-optimised sizing of a cross-domain gate driver ("Computer-aided Design of
Cross-voltage-domain Energy-optimized Tapered Buffers", the paper below; secs. 4 and 5).

A driver is: source (R_s, 1.2 V step) -> front end of sg13_lv inverters -> cross-coupled level
shifter core -> back end of sg13_hv inverters -> C_L.  The traversal follows the paper's Fig. 10:
for every pair (tau_in,ls, k) the shifter is sized (beta from its fit), which fixes the front
end's load (the shifter's input capacitance) and the back end's source (its pull-up); the two
single-supply chains are then sized for least energy, and the pair with the least summed energy
wins.  Each chain is traversed stage by stage (dynamic programming over the stage's size and its
input transition, binned at 24 bins a decade), so that every stage count, W and L on the grid
is reached without enumerating every chain.

Every transition is evaluated with the fits of all six corner/temperature points (tt and ss at
-40, 27, 125 C), rise and fall apart; the output must land in the window at all six.  Energy is
the tt 27 C figure per output transition: dynamic (C V^2/2 of every node, incl. C_L) plus
short-circuit.  Units inside: ns, fF, pJ, um, MOhm (MOhm x fF = ns).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .models import fitfile
from .models.fitfile import FITS, OutOfScope
from .models.inverter import TAU_FEATURES, InvModel, tau_terms
from .models.ls_fit import K_GRID as K_LS, OUT_INV, beta_of, geometry as ls_geometry, table
from .spice.ngspice import temp_tag

POINTS = (("tt", -40), ("tt", 27), ("tt", 125), ("ss", -40), ("ss", 27), ("ss", 125))
NOMINAL = POINTS.index(("tt", 27))
VDD, VDDH = 1.2, 3.3
BINS_PER_DECADE = 12
MAX_STAGES = {"lv": 4, "hv": 5}
TAU_LS = (0.05, 0.1, 0.2, 0.4, 0.8, 1.5)      # ns: the shifter's input transitions tried

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SpecError(ValueError):
    """Bad input: the message says what and why."""


# What a spec value may be, read in SI units.  A driver's output transition above 1 us or a load
# above 1 nF is no gate driver's (the driver spec's cases: 1-10 ns, 200 fF-5 pF; the inverter fits
# cover input transitions up to 10 us and loads up to 6 pF): such a value is a unit slip, most
# often a number without its prefix (a bare 2 is 2 s), and is refused at input, naming how it was
# read.  The source resistance has no such limit (a bare 100 is a plausible 100 ohm).
TAU_MAX = 1e-6         # s
CL_MAX = 1e-9          # F


@dataclass(frozen=True)
class Quantity:
    """A spec quantity as the user writes it: its name, SI unit, the prefix a bare number is usually
    meant with, and the greatest value it may be (SI)."""
    what: str
    symbol: str
    meant: str = ""
    greatest: float = math.inf


QUANTITIES = (Quantity("source resistance", "ohm"), Quantity("load capacitance", "F", "p", CL_MAX),
              Quantity("output transition", "s", "n", TAU_MAX))


def quantity(unit: str) -> Quantity:
    """The spec quantity ``unit`` names (its SI unit or its name), else a plain quantity so named."""
    for q in QUANTITIES:
        if unit in (q.symbol, q.what):
            return q
    return Quantity(unit, "")


_SI = {12: "T", 9: "G", 6: "M", 3: "k", -3: "m", -6: "u", -9: "n", -12: "p", -15: "f", -18: "a"}


def si_text(v: float, symbol: str) -> str:
    """``v`` for a message, as a person reads it: 0.1 ohm, 2 s, 1 us, 100 Mohm (SI prefixes, not
    SPICE's: the text is read, not parsed)."""
    e = 3 * math.floor(math.log10(v) / 3)
    if -3 <= e < 3 or not symbol or e not in _SI:
        return f"{v:g} {symbol}".strip()
    return f"{v / 10 ** e:g} {_SI[e]}{symbol}"


def parse_value(text: str, unit: str, label: str | None = None) -> float:
    """SPICE-style number: 100meg, 1p, 2n, 4.7k, 1e-12; an optional trailing unit letter
    (ohm, F, s) is accepted.  ``unit``: the quantity (its SI unit, "ohm" / "F" / "s", or its name);
    ``label``: how the message names the value (default: the quantity's name).  Raises SpecError on
    anything else, on a value <= 0, and on two readings SPICE and the user part on:
      - a capital ``M`` prefix: SPICE is case-insensitive and reads it as milli, as ``m``, while
        users mean mega (``meg``): refused for every quantity, naming both readings (``m`` stays
        milli, ``MEG`` / ``Meg`` mega);
      - a value above the quantity's greatest (TAU_MAX, CL_MAX): refused naming how it was read;
        without a prefix (a bare number is seconds / farads) the message says which prefix to add."""
    q = quantity(unit)
    label = label or q.what
    raw = str(text).strip()
    s = raw.lower()
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*(meg|[tgkmunpfa]?)\s*(ohms?|[fs]|Ω)?", s)
    if not m:
        raise SpecError(f"cannot read {text!r} as a {label} value (use e.g. 100meg, 1p, 2n)")
    num, prefix = m.group(1), m.group(2)
    v = float(num) * _SUFFIX[prefix]
    if not v > 0 or not math.isfinite(v):
        raise SpecError(f"{label} must be positive, got {text!r}")
    if prefix == "m" and raw[m.start(2)] == "M":
        raise SpecError(f"{label} {raw} reads as {si_text(v, q.symbol)} in SPICE (M is milli, like m), not "
                        f"mega ({si_text(float(num) * 1e6, q.symbol)}): write {num}meg for mega, {num}m for milli")
    if v > q.greatest:
        bare = f" (a number without a prefix is in {q.symbol}): write {num}{q.meant} for {num} {q.meant}{q.symbol}" \
            if not prefix else ""
        raise SpecError(f"{label} {raw} reads as {si_text(v, q.symbol)}, above the {si_text(q.greatest, q.symbol)} a "
                        f"driver's {q.what} may be{bare}")
    return v


def parse_window(text: str, label: str = "window") -> float:
    """The window: a percentage (30%) or a fraction (0.3).  A number without % must be a fraction
    (below 1): a bare 30 would be 3000 % and is refused, naming that reading."""
    s = str(text).strip()
    m = re.fullmatch(r"(?:\+-|±)?\s*(\d+\.?\d*|\.\d+)\s*(%?)", s)
    if not m:
        raise SpecError(f"cannot read {label} {text!r} (use e.g. 30% or 0.3)")
    v = float(m.group(1)) / (100 if m.group(2) else 1)
    if not m.group(2) and v >= 1:
        raise SpecError(f"{label} {s} reads as {v * 100:g} % (a number without % is a fraction): "
                        f"write {m.group(1)}% or {v / 100:g}")
    if not 0 < v < 1:
        raise SpecError(f"{label} must be between 0 and 100 %, got {text!r}")
    return v


# A driver's polarity: Y = !A (an odd number of inverting stages, the shifter counted) or Y = A;
# "either" leaves it to the sizer (least energy of the two).  The number is the stage count's parity.
POLARITIES = {"inverting": 1, "non-inverting": 0, "either": None}
NAME_POLARITY = {"inverting": "_inv", "non-inverting": "_buf", "either": ""}


@dataclass(frozen=True)
class Spec:
    rs: float          # ohm
    cl: float          # F
    tau: float         # s, 10-90 % output transition
    window: float      # fraction: the output must lie in tau (1 -+ window)
    polarity: str = "either"    # "inverting", "non-inverting" or "either" (POLARITIES)

    def __post_init__(self):
        if self.polarity not in POLARITIES:
            raise SpecError(f"polarity {self.polarity!r} is none of {', '.join(POLARITIES)}")

    @property
    def rs_meg(self) -> float:
        return self.rs / 1e6

    @property
    def cl_ff(self) -> float:
        return self.cl * 1e15

    @property
    def tau_ns(self) -> float:
        return self.tau * 1e9

    @property
    def band(self) -> tuple[float, float]:
        return self.tau_ns * (1 - self.window), self.tau_ns * (1 + self.window)

    def guarded(self, guard: float) -> tuple[float, float]:
        """The band the sizer aims for: ``guard`` (relative) inside both edges, so that the model's
        error does not carry an edge design out of the window."""
        lo, hi = self.band
        return lo * (1 + guard), hi * (1 - guard)

    def cell_name(self, single: bool = False) -> str:
        """The generated driver's cell name: R_s, C_L, tau and the window, each exact, e.g.
        ``tl_drv_r100meg_c750f_t2n_w30`` (``tl_drv_hv_...`` for the single-3.3 V driver), with ``_inv`` /
        ``_buf`` after it for a spec that fixes the polarity (none for "either").  Distinct specs give
        distinct names; a value the name cannot hold exactly raises SpecError."""
        fields = (("r", self.rs, "source resistance", True), ("c", self.cl, "load capacitance", True),
                  ("t", self.tau, "output transition", True), ("w", self.window * 100, "window (%)", False))
        parts = [k + name_value(v, what, prefix) for k, v, what, prefix in fields]
        name = f"tl_drv{'_hv' if single else ''}_{'_'.join(parts)}{NAME_POLARITY[self.polarity]}"
        if not _CELL_NAME.fullmatch(name):          # a legal Verilog / Liberty / LEF / GDS / SPICE name
            raise SpecError(f"cell name {name!r} is not a legal cell name")
        return name

    def describe(self) -> str:
        return (f"R_s {self.rs:.12g} ohm, C_L {self.cl:.12g} F, tau {self.tau:.12g} s, "
                f"window {self.window * 100:.12g} %" + ("" if self.polarity == "either" else f", {self.polarity}"))


# ---------------------------------------------------------------------------------------------
# exact, injective cell names

NAME_DIGITS = 6            # significant digits a name field holds
NAME_MANTISSA = 8          # characters of a field's number (before its prefix)
NAME_NOISE = 1e-12         # relative: closer values are the same value (float noise of the parse)
_PREFIX = {12: "t", 9: "g", 6: "meg", 3: "k", 0: "", -3: "m", -6: "u", -9: "n", -12: "p", -15: "f", -18: "a"}
_CELL_NAME = re.compile(r"[a-z][a-z0-9_]*")


def name_value(v: float, what: str = "value", prefix: bool = True) -> str:
    """``v`` exactly, for a cell name: the largest SI prefix (SPICE letters, ``meg`` for 1e6) that
    leaves an integer mantissa (1.5e-12 -> ``1500f``, 1e8 -> ``100meg``); ``p`` stands for a decimal
    point only where no prefix makes the mantissa an integer (12.5 -> ``12p5`` without prefixes).
    The text reads back as one decimal number, and ``v`` must lie within NAME_NOISE (relative: the
    float noise of a parsed ``1p`` against ``1e-12`` or ``1000f``) of it: so two values get the same
    text only if they differ by float noise; a value that needs more than NAME_DIGITS significant
    digits (or a mantissa longer than NAME_MANTISSA) raises SpecError instead of being rounded."""
    from decimal import Decimal
    if not (math.isfinite(v) and v > 0):
        raise SpecError(f"{what} {v!r} cannot be named: it must be a positive number")
    d = Decimal(f"{v:.{NAME_DIGITS - 1}e}")
    if abs(float(d) - v) > NAME_NOISE * v:
        raise SpecError(f"{what} {v:.12g} cannot be named exactly: a driver's cell name holds at most "
                        f"{NAME_DIGITS} significant digits (round the spec)")
    _, digits, exp = d.normalize().as_tuple()
    n = int("".join(map(str, digits)))
    if prefix:
        p = max([e for e in _PREFIX if e <= exp], default=min(_PREFIX))
    else:
        p = 0
    if exp >= p:
        text = str(n * 10 ** (exp - p))
    else:
        q = f"{Decimal(n).scaleb(exp - p):f}"
        text = q.replace(".", "p")
    if len(text) > NAME_MANTISSA:
        raise SpecError(f"{what} {v:.12g} cannot be named exactly within a cell name "
                        f"({text}{_PREFIX[p] if prefix else ''}: more than {NAME_MANTISSA} characters)")
    return text + (_PREFIX[p] if prefix else "")


def check_unique(specs, labels=None) -> dict[str, Spec]:
    """{cell name: spec} of a set of specs (cross-domain and single-3.3 V names); two specs that
    would share a cell name raise SpecError naming both."""
    labels = list(labels) if labels is not None else [s.describe() for s in specs]
    seen: dict[str, tuple] = {}
    for s, lab in zip(specs, labels):
        for single in (False, True):
            n = s.cell_name(single)
            if n in seen:
                raise SpecError(f"two specs share the cell name {n}: {seen[n][1]} and {lab}")
            seen[n] = (s, lab)
    return {n: s for n, (s, _) in seen.items()}


# ---------------------------------------------------------------------------------------------
# the models at the six points


class Models:
    """Inverter fits (lv, hv) and the shifter fit at every point, from one fits folder."""

    def __init__(self, fits: Path = FITS):
        self.fits = Path(fits)
        self.inv = {d: [InvModel.load(d, c, t, self.fits) for c, t in POINTS] for d in ("lv", "hv")}
        self.ls = [fitfile.read(self.fits / f"ls_cc_{c}_{temp_tag(t)}.json") for c, t in POINTS]
        for (c, t), m in zip(POINTS, self.ls):
            fitfile.check_temp(m, t, "level-shifter fit")
        for d in ("lv", "hv"):
            for (c, t), m in zip(POINTS, self.inv[d]):
                fitfile.check_temp(m.rec, t, f"{d} inverter fit")
                if m.rec["corner"] != c:
                    raise OutOfScope(f"{d} inverter fit for {c} {t} C is a {m.rec['corner']} fit")


# ---------------------------------------------------------------------------------------------
# stage options


S_RATIO = {"lv": 2.1, "hv": 2.8}


@dataclass(frozen=True)
class Opt:
    domain: str
    wn: float        # per finger
    nf: int
    l: float

    @property
    def wp(self) -> float:
        cap = 1.22 if self.domain == "lv" else 1.23
        return round(min(self.wn * S_RATIO[self.domain], cap) / 0.005) * 0.005

    @property
    def w(self) -> float:
        return round(self.wn * self.nf, 4)

    @property
    def x(self) -> float:
        return self.w / self.l

    def as_dict(self) -> dict:
        return dict(domain=self.domain, wn=self.wn, wp=self.wp, nf=self.nf, l=self.l)


LV_WN = (0.30, 0.40, 0.50, 0.58)
HV_NF = (1, 2, 3, 4, 6, 8, 11, 16, 22, 32, 45, 64, 80, 100, 128)
# the last stage sets the output transition: it is chosen from a finer grid
LV_WN_FINE = tuple(round(0.30 + 0.02 * i, 2) for i in range(15))
HV_WN_FINE = (0.30, 0.34, 0.38, 0.44)
# ... and polished on the 5 nm grid (each width of the widths above, +-15 %)
LV_WN_ULTRA = tuple(round(0.30 + 0.005 * i, 3) for i in range(57))
HV_WN_ULTRA = tuple(round(0.30 + 0.005 * i, 3) for i in range(29))
HV_NF_FINE = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 12, 14, 16, 18, 20, 23, 26, 30, 34, 39, 45, 52, 60, 68, 76, 80, 88,
              96, 104, 112, 120, 128)


def options(domain: str, lengths, fine: bool = False, ultra: bool = False) -> list[Opt]:
    """Stage sizes on the grid: every characterised L; lv single-finger (W 0.30-0.58 um), hv
    one 0.30 um finger or 1-128 fingers of 0.44 um (fine: more widths and finger counts).  The
    fit's W/L range per L prunes the rest."""
    if domain == "lv":
        return [Opt("lv", wn, 1, l) for wn in (LV_WN_ULTRA if ultra else LV_WN_FINE if fine else LV_WN)
                for l in lengths]
    if ultra:
        return [Opt("hv", wn, nf, l) for wn in HV_WN_ULTRA for nf in HV_NF_FINE for l in lengths]
    if fine:
        return [Opt("hv", wn, nf, l) for wn in HV_WN_FINE for nf in HV_NF_FINE for l in lengths]
    return [Opt("hv", 0.30, 1, l) for l in lengths] + [Opt("hv", 0.44, nf, l) for nf in HV_NF for l in lengths]


# ---------------------------------------------------------------------------------------------
# model evaluations: counted per sizing call and bounded (a limit by count, never by seconds)

# The limits of one sizing call, set from measurement.  The 16 cases of tests/cases/drivers.csv
# on the committed fits (default guard) take at most 5,856,323 (cross-domain: 1 kOhm, 5 pF,
# 10 ns; proving 200 fF at 10 ns infeasible takes 4,753,752) and 581,389 (single-3.3 V, the same
# case); guards of 0-15 % move these by under 0.2 %.  The closed loop sizes on refitted models,
# which took more: on the refitted models of every iteration of the 16 cross-domain loops (CI run
# of 2026-12-17) up to 1.73x a case's own count, 7,633,126 at most (5 pF, 10 ns), and the
# single-3.3 V sizing of any case on them 656,196 at most.  Each limit is 2x the largest count on
# the committed fits, rounded up to 0.1 M (1.55x and 1.83x over the loops' largest).
# tests/test_size.py asserts every case within them, and sizes a case with the limit at its own
# count (passes) and at one below (raises).  A fixed polarity (Spec.polarity) sizes front ends of
# both parities and back ends of the one completing it: on the committed fits the 16 cases took
# 1.88-8.54 M (inverting) and 1.73-8.55 M (non-inverting) cross-domain, 0.01-0.57 M and
# 0.11-0.45 M single-3.3 V -- within the limits, which stay (measured 2026-12-17; "either" unchanged:
# 1.15-5.86 M and 0.01-0.58 M).  tests/test_polarity.py asserts every case within them.
MAX_EVALUATIONS_CV = 11_800_000
MAX_EVALUATIONS_HV = 1_200_000


class EvaluationLimit(SpecError):
    """A sizing call needed more model evaluations than its limit: the message names both."""


class Evaluations:
    """The model evaluations of one sizing call, checked against ``limit`` (None: counted only).

    One evaluation is one candidate through a model:
      - ``inverter``: one inverter stage option, with its input rise and fall and its load, through
        the inverter fits at all six corner/temperature points (output rise and fall at each,
        energy at tt 27 C) -- one row of ``stage_eval``;
      - ``screen``: one such candidate through the tt 27 C energy alone (the branch-and-bound
        screen that lets only candidates under the energy bound on to ``stage_eval``);
      - ``shifter``: the level shifter's fit at the six points for one shifter (sized for one
        (k, tau_in,ls)) or for one load on its Q2 (one back-end first stage: Q2's rise and fall
        at six points and the shifter's energy).
    A vectorised call counts the candidates it covers (an array of N options counts N).  The
    count is taken before the models run: a call that would go over the limit raises
    EvaluationLimit instead of running."""

    def __init__(self, limit: int | None = None, what: str = "sizing"):
        self.limit, self.what = limit, what
        self.count = 0
        self.parts = {"inverter": 0, "screen": 0, "shifter": 0}

    def spend(self, n: int, kind: str) -> None:
        n = int(n)
        if self.limit is not None and self.count + n > self.limit:
            raise EvaluationLimit(
                f"{self.what}: {self.count + n:,} model evaluations would exceed the limit of {self.limit:,} "
                f"({self.count:,} done, {n:,} {kind} evaluations next)")
        self.count += n
        self.parts[kind] += n


class OptTable:
    """Per-option arrays at every point: x, C_in, C_dyn, model parameters by the option's L;
    ``evals`` counts the model evaluations made with it (see Evaluations)."""

    def __init__(self, models: Models, domain: str, evals: Evaluations | None = None):
        self.evals = evals if evals is not None else Evaluations()
        self.domain = domain
        ms = models.inv[domain]
        self.models = ms
        coarse = options(domain, ms[NOMINAL].lengths)
        fine = [o for o in options(domain, ms[NOMINAL].lengths, fine=True) if o not in coarse]
        have = set(coarse) | set(fine)
        ultra = [o for o in options(domain, ms[NOMINAL].lengths, ultra=True) if o not in have]
        self.opts = coarse + fine + ultra
        self.coarse = np.arange(len(self.opts)) < len(coarse)
        self.fine = np.arange(len(self.opts)) < len(coarse) + len(fine)
        self.v = VDD if domain == "lv" else VDDH
        self.x = np.array([o.x for o in self.opts])
        self.w = np.array([o.w for o in self.opts])
        self.l = ls = np.array([o.l for o in self.opts])
        self.index = {o: i for i, o in enumerate(self.opts)}
        self.arr = [m.arrays(ls) for m in ms]
        # wiring: a refit from an extracted driver scales every node (1.0 for a cell's own fit)
        sc = np.array([[m.rec.get("c_load_scale", 1.0)] for m in ms])
        self.cin = sc * np.array([[m.c_in(o.w, o.l) for o in self.opts] for m in ms])       # [P, O]
        self.cdyn = np.array([[m.c_dyn(o.w, o.l) for o in self.opts] for m in ms])
        # the source's R_s C: a refit from an extracted driver scales it to the measured input edge
        self.src_scale = np.array([m.rec.get("src_scale", 1.0) for m in ms])[None, :]
        xr = np.array([a["x"] for a in self.arr])                                            # [P, O, 2]
        self.ok = ((self.x >= xr[:, :, 0] * 0.999) & (self.x <= xr[:, :, 1] * 1.001)).all(0)
        # every point's transition parameters in one table: row ((p * O) + o) * D + decade
        self.stacked = {e: np.stack([a[e] for a in self.arr]).reshape(-1, len(TAU_FEATURES))
                        for e in ("rise", "fall")}
        self.decades = self.arr[0]["rise"].shape[1]

    def taus(self, edge: str, o: np.ndarray, tau_in: np.ndarray, c_l: np.ndarray, x: np.ndarray) -> np.ndarray:
        """The output transitions [N, P] of stages ``o`` [N] with input transitions ``tau_in``
        and loads ``c_l`` [N, P] at every point, each point by its own model (``tau_terms``), all
        points at once."""
        P, O, D = len(self.models), len(self.opts), self.decades
        dec = InvModel.decade(tau_in)
        p = np.take(self.stacked[edge], (np.arange(P)[None, :] * O + o[:, None]) * D + dec, axis=0)
        return tau_terms(p, tau_in, c_l / x[:, None])


def stage_eval(tab: OptTable, o: np.ndarray, tr_in: np.ndarray, tf_in: np.ndarray, c_l: np.ndarray):
    """Outputs of stages with options ``o`` [N], input transitions [N, P] (rise, fall) and
    external load [N, P].  Returns (tau_rise_out, tau_fall_out, e_nominal, valid).  Counts N
    inverter evaluations."""
    tab.evals.spend(len(o), "inverter")
    x = tab.x[o]
    valid = np.ones(len(o), bool)
    tr_out = tab.taus("rise", o, tf_in, c_l, x)          # input falls -> output rises
    tf_out = tab.taus("fall", o, tr_in, c_l, x)
    # the fitted range: tau_in (every point, both edges), W/L and C_L/(W/L) (by the nominal fit)
    lo, hi = tab.models[NOMINAL].rec["range"]["tau_in"]
    least, greatest = edge_range(tr_in, tf_in)
    valid &= (least >= lo) & (greatest <= hi)
    valid &= tab.models[NOMINAL].in_range(tab.arr[NOMINAL], o, tr_in[:, NOMINAL], c_l[:, NOMINAL], x)
    valid &= np.isfinite(tr_out).all(1) & np.isfinite(tf_out).all(1) & (tr_out > 0).all(1) & (tf_out > 0).all(1)
    e = stage_energy(tab, o, tr_in[:, NOMINAL], tf_in[:, NOMINAL], c_l[:, NOMINAL])
    return tr_out, tf_out, np.where(valid, e, np.inf), valid


def stage_eval_outer(tab: OptTable, o: np.ndarray, tr_in: np.ndarray, tf_in: np.ndarray, nxt: np.ndarray):
    """stage_eval of every stage ``o`` [S] (input transitions [S, P]) driving every option of
    ``nxt`` [K] (its input capacitance): the rows in the order stage_eval takes them with
    ``o[repeat(arange(S), K)]`` and ``tab.cin[:, tile(nxt, S)].T`` ([S*K, P] ...), the same
    values to the last bit; each stage's own terms are taken once instead of K times.  Counts
    S*K inverter evaluations, as stage_eval of the pairs does."""
    S, K, P = len(o), len(nxt), len(tab.models)
    tab.evals.spend(S * K, "inverter")
    x = tab.x[o]
    c_l = tab.cin[:, nxt]                                           # [P, K]
    tr_out = np.empty((S, K, P))
    tf_out = np.empty((S, K, P))
    for p, m in enumerate(tab.models):
        arr = tab.arr[p]
        tr_out[:, :, p] = m.tau_outer(arr, o, "rise", tf_in[:, p], c_l[p], x)
        tf_out[:, :, p] = m.tau_outer(arr, o, "fall", tr_in[:, p], c_l[p], x)
    lo, hi = tab.models[NOMINAL].rec["range"]["tau_in"]
    least, greatest = edge_range(tr_in, tf_in)
    valid = ((least >= lo) & (greatest <= hi))[:, None] & \
        tab.models[NOMINAL].in_range_outer(tab.arr[NOMINAL], o, tr_in[:, NOMINAL], c_l[NOMINAL], x)
    valid &= np.isfinite(tr_out).all(2) & np.isfinite(tf_out).all(2) & (tr_out > 0).all(2) & (tf_out > 0).all(2)
    mn = tab.models[NOMINAL]
    tau = (tr_in[:, NOMINAL] + tf_in[:, NOMINAL]) / 2
    cn = c_l[NOMINAL][None, :]
    e = 0.5 * (cn + tab.cdyn[NOMINAL, o][:, None]) * tab.v ** 2 * 1e-3 + \
        mn.esc_outer(tab.arr[NOMINAL], o, tau, c_l[NOMINAL], x)
    return (tr_out.reshape(S * K, P), tf_out.reshape(S * K, P), np.where(valid, e, np.inf).reshape(S * K),
            valid.reshape(S * K))


def edge_range(tr: np.ndarray, tf: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Per row of transitions [N, P] (rise ``tr``, fall ``tf``): the least and the greatest over
    the points and both edges."""
    return np.minimum(tr.min(1), tf.min(1)), np.maximum(tr.max(1), tf.max(1))


def stage_energy(tab: OptTable, o: np.ndarray, tr_in: np.ndarray, tf_in: np.ndarray, c_l: np.ndarray):
    """Energy per transition (pJ, tt 27 C) of stages ``o`` with nominal input edges and load [N]."""
    mn = tab.models[NOMINAL]
    return 0.5 * (c_l + tab.cdyn[NOMINAL, o]) * tab.v ** 2 * 1e-3 + \
        mn.esc_v(tab.arr[NOMINAL], o, (tr_in + tf_in) / 2, c_l, tab.x[o])


def least_per_key(key: np.ndarray, e: np.ndarray) -> np.ndarray:
    """For each distinct ``key`` (ascending), the index of its least ``e`` (the first such
    index on a tie): what ``np.lexsort((e, key))`` picks as each key's first entry, by a stable
    sort on the key alone and a minimum per key (the traversal's states are kept this way)."""
    if len(key) == 0:
        return np.arange(0)
    if np.isnan(e).any():                       # lexsort's order of NaN: the general way
        order = np.lexsort((e, key))
        return order[np.r_[True, key[order][1:] != key[order][:-1]]]
    order = np.argsort(key, kind="stable")
    ks, es = key[order], e[order]
    starts = np.flatnonzero(np.r_[True, ks[1:] != ks[:-1]])
    least = np.minimum.reduceat(es, starts)
    at = np.flatnonzero(es == np.repeat(least, np.diff(np.r_[starts, len(ks)])))
    group = np.searchsorted(starts, at, side="right") - 1
    return order[at[np.r_[True, group[1:] != group[:-1]]]]


def _bin(t: np.ndarray) -> np.ndarray:
    return np.floor(np.log10(np.maximum(t, 1e-6)) * BINS_PER_DECADE).astype(int)


@dataclass
class ChainResult:
    stages: list            # [Opt]
    energy: float           # pJ (tt 27 C), stages only, incl. the last stage's load
    tau_r: np.ndarray       # [stages+1, P]: input of stage 1, outputs of each stage
    tau_f: np.ndarray
    e_stage: list           # pJ per stage (tt 27 C)
    e_src: float = 0.0      # pJ of what drives stage 1 (the shifter, for a back end); in energy


def size_chain(tab: OptTable, source, c_out: np.ndarray, band: tuple[float, float], max_stages: int,
               keep: int = 1, guard: float = 0.0, e_bound: float = np.inf, parity: int | None = None) -> list[ChainResult]:
    """Least-energy chains of ``tab``'s options.  ``source(o)`` -> (tau_rise_in, tau_fall_in [O, P],
    e_src [O]): the first stage's input transitions and the energy of whatever drives it (which
    may depend on its input capacitance).  ``c_out`` [P]: the external load of the last stage.
    The last stage's output rise and fall must lie in ``band`` at every point.  ``parity`` (0 or
    1; None: any): only chains whose stage count has that parity end -- the others are neither
    evaluated as finished chains nor bound the energy of those that are."""
    max_stages = deepest(max_stages, parity)
    O = len(tab.opts)
    allo = np.arange(O)
    tr0, tf0, e0 = source(allo)
    lo, hi = band[0] / (1 + SLACK), band[1] * (1 + SLACK)     # the traversal's band; polish() ends in the true one
    finals: list = []
    bound = [e_bound]              # least energy of a chain inside the true band (or a better design elsewhere)

    def finish(st, tr_in, tf_in, e_in, paths, depth):
        """Chains whose last stage is ``st`` (driving c_out) that land in the (widened) band."""
        if parity is not None and depth % 2 != parity:
            return
        cl = np.broadcast_to(c_out[None, :], (len(st), len(c_out)))
        tr, tf, e, ok = stage_eval(tab, st, tr_in, tf_in, cl)
        near = ok & (tr >= lo).all(1) & (tr <= hi).all(1) & (tf >= lo).all(1) & (tf <= hi).all(1)
        true = ok & (tr >= band[0]).all(1) & (tr <= band[1]).all(1) & (tf >= band[0]).all(1) & (tf <= band[1]).all(1)
        if true.any():
            bound[0] = min(bound[0], float(np.min((e_in + e)[true])))
        for i in np.nonzero(near)[0]:
            finals.append((0 if true[i] else 1, e_in[i] + e[i], paths[i], depth))

    # one stage: any option of the fine grid
    one = allo[tab.ok & tab.fine & np.isfinite(e0)]
    finish(one, tr0[one], tf0[one], e0[one], one[:, None], 1)
    # DP state: one entry per (option of the current stage, bin of its nominal input transition),
    # over the coarse grid; every state may also end in one more stage from the fine grid
    alive = tab.ok & tab.coarse & np.isfinite(e0)
    st_o = allo[alive]
    st_tr, st_tf, st_e = tr0[alive], tf0[alive], e0[alive]
    hist = st_o[:, None]
    coarse = allo[tab.ok & tab.coarse]
    e_load = 0.5 * c_out[NOMINAL] * tab.v ** 2 * 1e-3
    # last-stage candidates: those whose output can reach the band for some input transition
    # (the output transition grows with the input's, so the two extremes bound it)
    fine = allo[tab.ok & tab.fine]
    cl = np.broadcast_to(c_out[None, :], (len(fine), len(c_out)))
    t_fast = np.full(cl.shape, 0.01)
    t_slow = np.full(cl.shape, 3 * hi)
    r1, f1, _, _ = stage_eval(tab, fine, t_fast, t_fast, cl)
    r2, f2, _, _ = stage_eval(tab, fine, t_slow, t_slow, cl)
    fine = fine[(edge_range(r1, f1)[0] <= hi) & (edge_range(r2, f2)[1] >= lo)]
    for depth in range(2, max_stages + 1):
        if len(st_o) == 0:
            break
        S = len(st_o)
        nxt = fine if depth == max_stages else np.union1d(fine, coarse)
        so = np.repeat(np.arange(S), len(nxt))
        no = np.tile(nxt, S)
        if np.isfinite(bound[0]):
            # the bound first, on the nominal energy alone (cheap): the six points only for the rest
            tab.evals.spend(len(so), "screen")
            e = stage_energy(tab, st_o[so], st_tr[so, NOMINAL], st_tf[so, NOMINAL], tab.cin[NOMINAL, no])
            pre = st_e[so] + e + e_load < bound[0] * (1 + SLACK)
            so, no = so[pre], no[pre]
        tr, tf, e, ok = stage_eval(tab, st_o[so], st_tr[so], st_tf[so], tab.cin[:, no].T)
        etot = st_e[so] + e
        # branch and bound: energies only grow along a chain, and whatever drives the load
        # spends at least C_L V^2 / 2 on it
        keepm = ok & (etot + e_load < bound[0] * (1 + SLACK))
        so, no, tr, tf, etot = so[keepm], no[keepm], tr[keepm], tf[keepm], etot[keepm]
        # the new stage as the last one (fine grid)
        finish(no, tr, tf, etot, np.concatenate([hist[so], no[:, None]], axis=1), depth)
        # the new stage as an inner one (coarse grid): keep the least energy per (option, bin)
        inner = np.isin(no, coarse)
        so, no, tr, tf, etot = so[inner], no[inner], tr[inner], tf[inner], etot[inner]
        key = no * 100000 + (_bin((tr[:, NOMINAL] + tf[:, NOMINAL]) / 2) + 50000)
        pick = least_per_key(key, etot)
        hist = np.concatenate([hist[so[pick]], no[pick][:, None]], axis=1)
        st_o, st_tr, st_tf, st_e = no[pick], tr[pick], tf[pick], etot[pick]
    finals.sort(key=lambda f: (f[0], f[1]))          # inside the band first, then by energy
    out, seen, tried = [], set(), {0: 0, 1: 0}
    for f in finals:
        key = tuple(f[2])
        if tried[f[0]] >= POLISH or key in seen:
            continue
        seen.add(key)
        tried[f[0]] += 1
        chain = [tab.opts[i] for i in f[2]]
        r = polish(tab, chain, source, c_out, guarded(band, guard)) if guard else None
        r = r or polish(tab, chain, source, c_out, band)
        if r is not None:
            out.append(r)
    out.sort(key=lambda r: r.energy)
    return out[:keep]


SLACK = 0.05          # the traversal looks 5 % beyond the band; the polish brings the output inside


def deepest(max_stages: int, parity: int | None) -> int:
    """The most stages a chain of stage-count ``parity`` (None: any) may have within ``max_stages``."""
    return max_stages if parity is None or max_stages % 2 == parity else max_stages - 1


def guarded(band: tuple[float, float], guard: float) -> tuple[float, float]:
    return band[0] * (1 + guard), band[1] * (1 - guard)
POLISH = 6            # candidate chains polished


def polish(tab: OptTable, chain: list[Opt], source, c_out: np.ndarray, band: tuple[float, float],
           spread: float = 0.15) -> ChainResult | None:
    """The chain with its last stage's width set on the 5 nm grid (within +-15 %, same L): the
    least-energy one whose output lies in ``band`` at every point; None if none does."""
    lo, hi = band
    last = chain[-1]
    w, ls = tab.w, tab.l
    cand = np.nonzero(tab.ok & (np.abs(ls - last.l) < 1e-9) & (np.abs(w / last.w - 1) <= spread))[0]
    if len(cand) == 0:
        return None
    P = len(c_out)
    if len(chain) == 1:
        tr_in, tf_in, e_pre = source(cand)
        tr, tf, e, ok = stage_eval(tab, cand, tr_in, tf_in, np.broadcast_to(c_out[None, :], (len(cand), P)))
    else:
        pre = replay(tab, chain[:-1], source, c_out)             # stages before the one that drives the load
        pen = tab.index.get(chain[-2])
        n = len(cand)
        t_r = np.broadcast_to(pre.tau_r[-2][None, :], (n, P))
        t_f = np.broadcast_to(pre.tau_f[-2][None, :], (n, P))
        r1, f1, e1, ok1 = stage_eval(tab, np.full(n, pen), t_r, t_f, tab.cin[:, cand].T)
        tr, tf, e, ok = stage_eval(tab, cand, r1, f1, np.broadcast_to(c_out[None, :], (n, P)))
        ok &= ok1
        e_pre = pre.energy - pre.e_stage[-1] + e1
    good = ok & (tr >= lo).all(1) & (tr <= hi).all(1) & (tf >= lo).all(1) & (tf <= hi).all(1)
    if not good.any():
        return None
    etot = np.where(good, e_pre + e, np.inf)
    best = cand[int(np.argmin(etot))]
    return replay(tab, chain[:-1] + [tab.opts[best]], source, c_out)


def size_chain_local(tab: OptTable, source, c_out: np.ndarray, band: tuple[float, float],
                     chain: list[Opt], spread: tuple[float, float] = (0.7, 1.45)) -> list[ChainResult]:
    """The least-energy chain with the stage count of ``chain``, each stage's width within
    ``spread`` of its present one (the closed loop's resize: small moves near a design whose
    models have just been refitted where it stands)."""
    w = tab.w
    # each stage: its width within the spread, at any characterised length (a stage at the
    # narrowest width can only get weaker by a longer gate)
    masks = [tab.ok & (w >= o.w * spread[0]) & (w <= o.w * spread[1]) for o in chain]
    allo = np.arange(len(tab.opts))
    lo, hi = band
    tr0, tf0, e0 = source(allo)
    first = allo[masks[0] & np.isfinite(e0)]
    st_o, st_tr, st_tf, st_e, hist = first, tr0[first], tf0[first], e0[first], first[:, None]
    for depth in range(1, len(chain)):
        nxt = allo[masks[depth]]
        S = len(st_o)
        so, no = np.repeat(np.arange(S), len(nxt)), np.tile(nxt, S)
        tr, tf, e, ok = stage_eval_outer(tab, st_o, st_tr, st_tf, nxt)
        if not ok.all():
            so, no, tr, tf, e = so[ok], no[ok], tr[ok], tf[ok], e[ok]
        etot = st_e[so] + e
        key = no * 100000 + (_bin((tr[:, NOMINAL] + tf[:, NOMINAL]) / 2) + 50000)
        pick = least_per_key(key, etot)
        hist = np.concatenate([hist[so[pick]], no[pick][:, None]], axis=1)
        st_o, st_tr, st_tf, st_e = no[pick], tr[pick], tf[pick], etot[pick]
    cl = np.broadcast_to(c_out[None, :], (len(st_o), len(c_out)))
    tr, tf, e, ok = stage_eval(tab, st_o, st_tr, st_tf, cl)
    good = ok & (tr >= lo).all(1) & (tr <= hi).all(1) & (tf >= lo).all(1) & (tf <= hi).all(1)
    if not good.any():
        return []
    i = np.nonzero(good)[0][np.argmin((st_e + e)[good])]
    return [replay(tab, [tab.opts[j] for j in hist[i]], source, c_out)]


def replay(tab: OptTable, chain: list[Opt], source, c_out: np.ndarray) -> ChainResult:
    """Exact evaluation of one chain (no binning): transitions at every point, energy per stage."""
    idx = np.array([tab.index.get(o) for o in chain])
    tr0, tf0, e0 = source(idx[:1])
    trs, tfs, es = [tr0[0]], [tf0[0]], []
    for i, o in enumerate(idx):
        c_next = tab.cin[:, idx[i + 1]] if i + 1 < len(idx) else c_out
        cl = np.asarray(c_next, float)[None, :]
        tr, tf, e, ok = stage_eval(tab, np.array([o]), trs[-1][None, :], tfs[-1][None, :], cl)
        trs.append(tr[0])
        tfs.append(tf[0])
        es.append(float(e[0]))
    e_src = float(e0[0])
    return ChainResult(list(chain), float(sum(es)) + e_src, np.array(trs), np.array(tfs), es, e_src)


# ---------------------------------------------------------------------------------------------
# the level shifter


@dataclass
class Shifter:
    k: float
    tau_in: float           # ns, the input transition it is sized for (tt 27 C)
    beta: float
    geom: dict              # l, wp, wn, nfn, wn_total
    c_in: np.ndarray        # fF at each point (pin A)
    req: np.ndarray         # kOhm: the pull-up's R_eq at this k (fitted per k), at each point
    c_q2: np.ndarray        # fF: Q2's own capacitance without the fit's output inverter
    fall_ratio: np.ndarray  # Q2's fall over its rise: 1 where balanced open-loaded (the fit); a
                            # refit from an extracted driver measures it with the real back end

    def tau_out(self, c_be: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """Q2's 10-90 % rise (2.2 R C, R in kOhm) and fall with the back end's first stage on it (ns)."""
        tr = 2.2 * self.req * (self.c_q2 + c_be) * 1e-3
        return tr, tr * self.fall_ratio


def make_shifter(models: Models, k: float, tau_in: float, evals: Evaluations | None = None) -> Shifter:
    """The shifter sized for input transition tau_in (tt 27 C fit) at sizing factor k."""
    nom = models.ls[NOMINAL]
    tb = table(nom, k)
    beta = beta_of(tb, tau_in) if tb["tau_in"][0] <= tau_in <= tb["tau_in"][1] else float("nan")
    for name, v in (("tau_in", tau_in), ("beta", beta)):
        lo, hi = tb[name]
        if not lo * 0.999 <= v <= hi * 1.001:
            raise OutOfScope(f"level-shifter fit, k = {k}: {name} {v:.3g} outside {lo:.3g} .. {hi:.3g}")
    return shifter_with(models, k, tau_in, ls_geometry(k, beta), evals)


def shifter_with(models: Models, k: float, tau_in: float, g: dict, evals: Evaluations | None = None) -> Shifter:
    """A shifter of given latch geometry, evaluated with ``models`` at every point (one shifter
    evaluation, counted in ``evals`` if given)."""
    if evals is not None:
        evals.spend(1, "shifter")
    hv = models.inv["hv"]
    c_in, req, cq, fr = [], [], [], []
    for p, fit in enumerate(models.ls):
        c0, c1, c2 = fit["cin_ff"]
        c_in.append(c0 + c1 * g["wn_total"] * g["l"] + c2 * g["wn_total"])
        t = table(fit, k)
        req.append(t["req_kohm"])
        out_gate = hv[p].c_in(OUT_INV[0], 0.45)
        cq.append(t["cq2_ff"][0] + t["cq2_ff"][1] * g["wn_total"] - out_gate)
        fr.append(t.get("fall_over_rise", 1.0))
    return Shifter(k, tau_in, g["beta"], g, np.array(c_in), np.array(req), np.array(cq), np.array(fr))


def shifter_energy(models: Models, sh: Shifter, c_be_nom: float) -> float:
    """pJ per transition at tt 27 C: short-circuit (fit), the latch's switched capacitance with
    the back end's first stage in place of the fit's output inverter, and the inner lv inverter."""
    fit = models.ls[NOMINAL]
    g = sh.geom
    tb = table(fit, sh.k)
    esc = tb["r1_pj_per_ns"] * sh.k * sh.tau_in + tb["r2_pj"]
    d = fit["csw_ff"]
    wn, wl, wpl = g["wn_total"], g["wn_total"] * g["l"], g["wp"] * g["l"]
    out_gate = models.inv["hv"][NOMINAL].c_in(OUT_INV[0], 0.45)
    csw = d[0] + d[1] * wn + d[2] * wl + d[3] * wpl - out_gate + c_be_nom
    e = fit["elv_pj"]
    return max(esc, 0.0) + 0.5 * csw * VDDH ** 2 * 1e-3 + e[0] + e[1] * wl + e[2] * wn + e[3] * sh.tau_in


# ---------------------------------------------------------------------------------------------
# the drivers


@dataclass
class Design:
    spec: Spec
    kind: str                      # "cv" (1.2 V front end + shifter + 3.3 V back end) or "hv"
    front: list = field(default_factory=list)     # [Opt]
    shifter: Shifter | None = None
    back: list = field(default_factory=list)
    energy: float = 0.0            # pJ per output transition, tt 27 C
    e_parts: dict = field(default_factory=dict)
    tau_front: tuple | None = None   # (rise [n+1, P], fall [n+1, P])
    tau_back: tuple | None = None
    e_stages: dict = field(default_factory=dict)   # pJ per stage: {"front": [...], "back": [...]}
    evaluations: int = 0           # model evaluations the sizing call made (see Evaluations)
    evaluation_parts: dict = field(default_factory=dict)     # the same by kind

    @property
    def stages(self) -> int:
        return len(self.front) + len(self.back) + (1 if self.shifter else 0)

    @property
    def inverting(self) -> bool:
        return self.stages % 2 == 1

    @property
    def polarity(self) -> str:
        return "inverting" if self.inverting else "non-inverting"

    @property
    def out_tau(self) -> tuple[np.ndarray, np.ndarray]:
        return self.tau_back[0][-1], self.tau_back[1][-1]


def check_spec(spec: Spec, models: Models) -> None:
    """Refuse what no design can meet: a load outside the characterised range, or a window
    narrower than the spread of the output transition over the six points."""
    hv = models.inv["hv"][NOMINAL]
    cmax = max_load_ff(hv.rec)
    if spec.cl_ff > cmax * 1.001:
        raise SpecError(f"load {spec.cl_ff:.0f} fF above the characterised range (hv inverters up to "
                        f"{cmax:.0f} fF)")
    lo_t = 0.01
    if spec.tau_ns < lo_t:
        raise SpecError(f"transition {spec.tau_ns:.3g} ns below what the models cover ({lo_t} ns)")
    # the least spread (rise and fall, six points) of an hv stage that drives this load near the
    # asked transition, with an input edge as slow as the output
    stage_taus = []
    for o in options("hv", hv.lengths):
        t = []
        for m in models.inv["hv"]:
            try:
                m.check(m.rec["temp_c"], o.l, spec.tau_ns, o.x, spec.cl_ff)
            except OutOfScope:
                break
            t += [m.tau("rise", o.l, spec.tau_ns, spec.cl_ff, o.x), m.tau("fall", o.l, spec.tau_ns, spec.cl_ff, o.x)]
        else:
            nominal = t[2 * NOMINAL]
            if min(t) > 0 and 0.5 <= nominal / spec.tau_ns <= 2.0:     # a stage that could set this output
                stage_taus.append(t)
    if stage_taus:
        spread = least_spread(stage_taus)
        allowed = (1 + spec.window) / (1 - spec.window)
        if allowed < spread:
            need = (spread - 1) / (spread + 1)
            raise SpecError(
                f"window +-{spec.window * 100:.0f} % allows a {allowed:.2f}x spread of the output transition, but "
                f"over tt/ss x -40/27/125 C the transition of a fixed design spreads at least {spread:.2f}x "
                f"(models, at {spec.cl_ff:.0f} fF): ask for at least +-{need * 100:.0f} %")


def max_load_ff(rec: dict) -> float:
    """The greatest load (fF) an inverter fit's tables cover."""
    return max(t["c_l"][1] for t in rec["tables"])


def pvt_spread(t: list[float]) -> float:
    """How far one stage's transitions (rise and fall, six points) spread: greatest over least."""
    return max(t) / min(t)


def least_spread(stage_taus: list[list[float]]) -> float:
    """The least spread among the stages that could set the output: what a window must allow."""
    return min(pvt_spread(t) for t in stage_taus)


def hv_source(spec: Spec, tab: OptTable):
    def source(o):
        t = 2.2 * spec.rs_meg * tab.cin[:, o].T * tab.src_scale
        return t, t.copy(), np.zeros(len(o))
    return source


def counted(d: Design, evals: Evaluations) -> Design:
    d.evaluations, d.evaluation_parts = evals.count, dict(evals.parts)
    return d


def no_driver(msg: str, evals: Evaluations) -> SpecError:
    """The error of a spec no driver meets, carrying the evaluations that proved it."""
    e = SpecError(msg)
    e.evaluations, e.evaluation_parts = evals.count, dict(evals.parts)
    return e


def size_hv(spec: Spec, models: Models, guard: float = 0.03,
            max_evaluations: int | None = MAX_EVALUATIONS_HV, polarity: str | None = None) -> Design:
    """The single-3.3 V driver: hv inverters only, the input a 3.3 V step through R_s; of
    ``polarity`` (default: the spec's; its stage count's parity).  At most ``max_evaluations``
    model evaluations (None: no limit), else EvaluationLimit; the design records how many it took
    (``evaluations``)."""
    polarity = polarity or spec.polarity
    evals = Evaluations(max_evaluations, f"single-3.3 V sizing of {spec.tau_ns:g} ns at {spec.cl_ff:g} fF "
                                         f"from {spec.rs:g} ohm")
    tab = OptTable(models, "hv", evals)
    source = hv_source(spec, tab)
    c_out = np.full(len(POINTS), spec.cl_ff)
    res = size_chain(tab, source, c_out, spec.band, MAX_STAGES["hv"], guard=guard, parity=POLARITIES[polarity])
    if not res:
        raise no_driver(f"no {polarity_words(polarity)}single-3.3 V driver meets {spec.tau_ns:g} ns "
                        f"+-{spec.window * 100:.0f} % at {spec.cl_ff:g} fF from {spec.rs:g} ohm within the "
                        f"characterised range", evals)
    r = res[0]
    d = Design(spec, "hv", back=r.stages, energy=r.energy, e_parts=dict(back=r.energy), tau_back=(r.tau_r, r.tau_f))
    lock_polarity(polarity, d, "single-3.3 V sizing")
    return counted(d, evals)


def polarity_words(polarity: str) -> str:
    """'inverting ' / 'non-inverting ' before a driver's kind in a message; nothing for either."""
    return "" if polarity == "either" else polarity + " "


class PolarityChange(RuntimeError):
    """A design of another polarity than the one fixed (by the spec, or by the loop's first design)."""


def lock_polarity(locked: str, d: Design, where: str) -> str:
    """The polarity every later design must have: ``locked`` if fixed, else (``"either"``) that of
    ``d``.  A design of the other polarity raises PolarityChange naming both (it must not happen:
    the sizer sizes only that polarity, resize_local and evaluate keep a design's stage counts)."""
    if locked != "either" and d.polarity != locked:
        raise PolarityChange(f"{where}: a {d.polarity} design ({d.stages} stages) where the polarity is "
                             f"fixed to {locked}")
    return d.polarity


class CvParts:
    """The two chains of a cross-domain driver around a given shifter."""

    def __init__(self, spec: Spec, models: Models, evals: Evaluations | None = None):
        self.spec, self.models = spec, models
        self.evals = evals if evals is not None else Evaluations()
        self.lv, self.hv = OptTable(models, "lv", self.evals), OptTable(models, "hv", self.evals)
        self.c_out = np.full(len(POINTS), spec.cl_ff)

    def be_source(self, sh: Shifter):
        def src(o):
            self.evals.spend(len(o), "shifter")
            tr, tf = sh.tau_out(self.hv.cin[:, o].T)
            e = np.array([shifter_energy(self.models, sh, self.hv.cin[NOMINAL, i]) for i in o])
            return tr, tf, e
        return src

    def fe_source(self, o):
        t = 2.2 * self.spec.rs_meg * self.lv.cin[:, o].T * self.lv.src_scale
        return t, t.copy(), np.zeros(len(o))

    def fe_band(self, sh: Shifter) -> tuple[float, float]:
        w = self.spec.window
        return sh.tau_in * (1 - w), sh.tau_in * (1 + w)

    def design(self, sh: Shifter, fe: ChainResult, be: ChainResult) -> Design:
        return Design(self.spec, "cv", front=fe.stages, shifter=sh, back=be.stages, energy=fe.energy + be.energy,
                      e_parts=dict(front=fe.energy, shifter=be.e_src, back=be.energy - be.e_src),
                      tau_front=(fe.tau_r, fe.tau_f), tau_back=(be.tau_r, be.tau_f),
                      e_stages=dict(front=fe.e_stage, back=be.e_stage))


def size_cv(spec: Spec, models: Models, progress=None, guard: float = 0.03,
            max_evaluations: int | None = MAX_EVALUATIONS_CV, polarity: str | None = None) -> Design:
    """The cross-domain driver: the paper's (tau_in,ls, k) traversal around two chain sizings;
    the output aimed ``guard`` inside the window where the grid allows (centred: the spread over
    the six points is most of the window), else anywhere inside; of ``polarity`` (default: the
    spec's).  At most ``max_evaluations`` model evaluations (None: no limit), else
    EvaluationLimit; the design records how many it took (``evaluations``), as does the SpecError
    of a spec no driver meets."""
    polarity = polarity or spec.polarity
    evals = Evaluations(max_evaluations, f"cross-domain sizing of {spec.tau_ns:g} ns at {spec.cl_ff:g} fF "
                                         f"from {spec.rs:g} ohm")
    d = _size_cv(spec, models, progress, guard, evals, polarity)
    lock_polarity(polarity, d, "cross-domain sizing")
    return counted(d, evals)


def back_parity(polarity: str, n_front: int) -> int | None:
    """The parity of the back end's stage count that gives a cross-domain driver with ``n_front``
    front stages (and the shifter, inverting) ``polarity``; None for either."""
    want = POLARITIES[polarity]
    return None if want is None else (want - 1 - n_front) % 2


def _size_cv(spec: Spec, models: Models, progress, guard: float, evals: Evaluations, polarity: str) -> Design:
    cv = CvParts(spec, models, evals)
    best: Design | None = None
    fronts = []
    # either: the least-energy front end; a fixed polarity: the least of each parity (the back end
    # then takes the parity that completes the polarity)
    front_parities = (None,) if POLARITIES[polarity] is None else (0, 1)
    for k in K_LS:
        for tau_ls in TAU_LS:
            try:
                sh = make_shifter(models, k, tau_ls, evals)
            except OutOfScope:
                continue
            for parity in front_parities:
                fe = size_chain(cv.lv, cv.fe_source, sh.c_in, cv.fe_band(sh), MAX_STAGES["lv"], parity=parity)
                if fe:
                    fronts.append((sh, fe[0]))
    # back ends after the cheapest front ends first: a good design early bounds the rest
    for sh, fe in sorted(fronts, key=lambda f: f[1].energy):
        # the back end only matters if it can beat the best design so far
        e_bound = np.inf if best is None else (best.energy - fe.energy) * (1 + SLACK)
        be = size_chain(cv.hv, cv.be_source(sh), cv.c_out, spec.band, MAX_STAGES["hv"], guard=guard,
                        e_bound=e_bound, parity=back_parity(polarity, len(fe.stages)))
        if not be:
            continue
        if best is None or fe.energy + be[0].energy < best.energy:
            best = cv.design(sh, fe, be[0])
        if progress:
            progress(sh.k, sh.tau_in, best)
    if best is None:
        raise no_driver(f"no {polarity_words(polarity)}cross-domain driver meets {spec.tau_ns:g} ns "
                        f"+-{spec.window * 100:.0f} % at {spec.cl_ff:g} fF from {spec.rs:g} ohm within the "
                        f"characterised range", evals)
    return best


def inside(tr: np.ndarray, tf: np.ndarray, band: tuple[float, float]) -> bool:
    lo, hi = band
    return bool(np.all((tr >= lo) & (tr <= hi) & (tf >= lo) & (tf <= hi)))


def evaluate(d: Design, models: Models) -> Design | None:
    """The same sizes under (other) models: None if out of the fitted range or out of window."""
    spec = d.spec
    try:
        if d.kind == "hv":
            tab = OptTable(models, "hv")
            be = replay(tab, d.back, hv_source(spec, tab), np.full(len(POINTS), spec.cl_ff))
            ok = inside(be.tau_r[-1], be.tau_f[-1], spec.band) and np.isfinite(be.energy)
            return Design(spec, "hv", back=be.stages, energy=be.energy, e_parts=dict(back=be.energy),
                          tau_back=(be.tau_r, be.tau_f)) if ok else None
        cv = CvParts(spec, models)
        sh = shifter_with(models, d.shifter.k, d.shifter.tau_in, d.shifter.geom)
        be = replay(cv.hv, d.back, cv.be_source(sh), cv.c_out)
        fe = replay(cv.lv, d.front, cv.fe_source, sh.c_in)
    except (OutOfScope, ValueError):
        return None
    if not (inside(be.tau_r[-1], be.tau_f[-1], spec.band) and inside(fe.tau_r[-1], fe.tau_f[-1], cv.fe_band(sh))
            and np.isfinite(fe.energy + be.energy)):
        return None
    return cv.design(sh, fe, be)


def resize_local(d: Design, models: Models, guard: float = 0.0) -> Design | None:
    """Keep the structure of ``d`` (stage counts and lengths, the shifter) and pick every width
    again near its present value; None if no such design meets the spec."""
    spec = d.spec
    if d.kind == "hv":
        tab = OptTable(models, "hv")
        be = size_chain_local(tab, hv_source(spec, tab), np.full(len(POINTS), spec.cl_ff), spec.guarded(guard), d.back)
        return Design(spec, "hv", back=be[0].stages, energy=be[0].energy, e_parts=dict(back=be[0].energy),
                      tau_back=(be[0].tau_r, be[0].tau_f)) if be else None
    cv = CvParts(spec, models)
    best = None
    # the shifter keeps its k; the input transition it is sized for (and so its beta) may move
    for tau_ls in sorted(set(TAU_LS) | {d.shifter.tau_in}):
        try:
            sh = shifter_with(models, d.shifter.k, tau_ls, d.shifter.geom) if tau_ls == d.shifter.tau_in \
                else make_shifter(models, d.shifter.k, tau_ls)
        except OutOfScope:
            continue
        be = size_chain_local(cv.hv, cv.be_source(sh), cv.c_out, spec.guarded(guard), d.back)
        if not be:
            continue
        fe = size_chain_local(cv.lv, cv.fe_source, sh.c_in, cv.fe_band(sh), d.front)
        if fe and (best is None or fe[0].energy + be[0].energy < best.energy):
            best = cv.design(sh, fe[0], be[0])
    return best
