"""The closed loop's second extractor: a converged driver's output judged under Magic as well as
under klayout-pex.

Policy.  klayout-pex 2.5D (CC) is the extractor the loop refits from; Magic is the second.  When a
klayout-pex iteration would converge (same sizes twice, every stage and the output in window), the
same cell is extracted by Magic in the same bench row and simulated on the same bench (R_s, C_L,
the six points, the same half period).  Its output is judged by the same term of the verdict as
klayout-pex's (``loop.judge``: rise and fall at each of the six points inside the spec window,
with its completeness checks: six points in order, both edges measured); the stages are judged
under klayout-pex only (their windows are around what the sizing assumed, and the sizing's
models are refitted from klayout-pex).  A driver outside the window under either extractor is not
converged: the loop goes on, its widths aimed inside by the larger of what the model missed and
the measured spread between the two extractors (``aimed_guard``).

Why.  The two extractors disagree by more than a converged driver's margin: an independent
re-simulation of a converged driver's Magic extraction put its ss 125 C rise at 1.956 ns against a
window top of 1.95 ns, where klayout-pex put it at 1.941 ns.  Measured on the 15 converged drivers
of the driver spec's cases (the loop judging with klayout-pex alone): Magic's output transition
-0.09 to +1.74 % of klayout-pex's (worst per driver +0.12 to +1.74 %, over 1 % on the 1 ns drivers
at 0.5-5 pF and the 2 ns one at 5 pF), its energy +0.20 to +3.00 %; the drivers' least margin inside
the window under klayout-pex was 0.11-3.98 %, and one driver (100 kOhm, 0.5 pF, 1 ns: ss 125 C
rise 1.299 ns under klayout-pex, 1.314 ns under Magic, window top 1.30 ns) was 1.08 % outside
under Magic.  Neither extractor is the reference (the kit flow has no field solver), so the
driver must hold the window under both.  With this verdict that driver converges in 8 iterations
instead of 4, 2.76 % inside under Magic, and all 15 hold the window under both (least margin
under Magic 0.31 %; reports/drivers.md has the spread per case).

Cost: one Magic extraction (cached by the bench's GDS) and six simulations per klayout-pex
iteration that would converge.
"""
from __future__ import annotations

from dataclasses import replace

from .size import Design, Spec

FIRST, SECOND = "kpex", "magic"           # the extractor the loop refits from; the one it also asks
TITLE = {FIRST: "klayout-pex", SECOND: "Magic"}
EDGES = ("rise", "fall")
GUARD_CAP = 0.10                          # as loop.output_miss bounds the guard it gives


def point_key(p: tuple) -> str:
    """A point as loop.json keys it (``"ss 125"``)."""
    return f"{p[0]} {p[1]}"


def figures(sims: list[dict]) -> dict:
    """One extractor's simulations as loop.json records them: {point: rise, fall (ns), energy (pJ)}."""
    return {point_key((s.get("corner"), s.get("temp"))): dict(rise=s.get("tau_rise"), fall=s.get("tau_fall"),
                                                              energy_pj=s.get("energy_pj")) for s in sims}


def judge_second(d: Design, spec: Spec, sims: list[dict], engine: str = SECOND):
    """``loop.judge``'s output term and its completeness checks (six points in order, both edges)
    on the second extractor's simulations, every finding named after the extractor.  The stages
    are left out: judge sees a design without stages and simulations without stage lists."""
    from .loop import Check, judge
    bare = replace(d, front=[], shifter=None, back=[], tau_front=None)
    chk = judge(bare, spec, [dict(s, stages=[]) for s in sims], spec.window)
    tag = f"{TITLE[engine]}: "
    return Check(missing=[tag + m for m in chk.missing], output=[tag + m for m in chk.output])


def judge_both(d: Design, spec: Spec, first: list[dict], second: list[dict]):
    """The verdict's evidence under both extractors: everything ``loop.judge`` judges on the
    first (klayout-pex), the output under the second (Magic, ``judge_second``)."""
    from .loop import Check, judge
    a, b = judge(d, spec, first, spec.window), judge_second(d, spec, second)
    return Check(missing=a.missing + b.missing, output=a.output + b.output, stages=a.stages)


def spread(first: dict, second: dict) -> dict:
    """The second extractor against the first (``figures`` of each): the worst relative difference
    of the output transition (any point, either edge) and of the energy (any point), signed
    (second / first - 1), with where it is.  Points missing from either are left out."""
    tau = [(second[p][e] / first[p][e] - 1, f"{p} {e}") for p in first if p in second for e in EDGES
           if first[p].get(e) and second[p].get(e) is not None]
    en = [(second[p]["energy_pj"] / first[p]["energy_pj"] - 1, p) for p in first if p in second
          if first[p].get("energy_pj") and second[p].get("energy_pj") is not None]
    worst = lambda xs: max(xs, key=lambda x: abs(x[0])) if xs else (None, None)     # noqa: E731
    (t, t_at), (e, e_at) = worst(tau), worst(en)
    return dict(tau=t, tau_at=t_at, energy=e, energy_at=e_at)


def aimed_guard(miss: float, first: list[dict], second: list[dict]) -> float:
    """The guard of the next sizing after the second extractor put the output outside the window:
    the larger of what the model missed (``loop.output_miss``) and the measured spread of the
    output transition between the extractors (worst point and edge), bounded as output_miss
    bounds its guard.  The larger, not the sum: the sizer takes the guard off both edges of the
    window, and the output's spread over the six points is most of a +-30 % window (a driver
    spanning 0.741-1.271 ns of 0.7-1.3 ns has 8 % of headroom in all); the models are refitted on
    this very design, so what they missed before is not added to what Magic adds."""
    s = spread(figures(first), figures(second))["tau"] or 0.0
    return float(min(max(miss, abs(s)), GUARD_CAP))


def summary(chk, second: list[dict]) -> str:
    """One progress line: the second extractor's output range and its verdict."""
    taus = [s[f"tau_{e}"] for s in second for e in EDGES if s.get(f"tau_{e}") is not None]
    rng = f"{min(taus):.3f}-{max(taus):.3f} ns" if taus else "no output measured"
    bad = [m for m in chk.missing + chk.output if m.startswith(TITLE[SECOND])]
    return f"{TITLE[SECOND]}: out {rng}, " + ("in window" if not bad else f"{len(bad)} out of window: {bad[0]}")


__all__ = ["FIRST", "SECOND", "TITLE", "figures", "judge_second", "judge_both", "spread", "aimed_guard",
           "summary"]
