"""Fit files: small JSON records that name what they model, the device and corner, the
temperature they were fitted at, the data range and the fit error.  Every use of a fit goes
through ``check_scope``: a fit evaluated outside its range or at another temperature raises.

``read`` takes a file whole or not at all: a file that is cut short or not JSON, or that lacks a
field the sizer reads or holds something other than a number there (``SCHEMAS``: the inverter
fits ``inv_*``, the shifter fits ``ls_cc_*``), raises ``FitFileError`` naming the file and the field."""
from __future__ import annotations

import json
import math
from pathlib import Path

FITS = Path(__file__).resolve().parent / "fits"


class OutOfScope(ValueError):
    """A fitted model asked for a point it was not fitted for."""


class TemperatureMismatch(OutOfScope):
    """A fit made at one temperature used at another (e.g. a 27 C fit at 125 C)."""


def write(path: Path, rec: dict) -> Path:
    for key in ("model", "corner", "temp_c", "range"):
        if key not in rec:
            raise ValueError(f"fit record for {path.name} lacks {key!r}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rec, indent=1, sort_keys=False) + "\n")
    return path


class FitFileError(ValueError):
    """A fit file cut short, not JSON, or lacking a field (or with a field of another type) that
    the models read: the message names the file and the field."""


# --- what the models read of a fit file ------------------------------------------------------------
# A schema is: NUM (a finite number), str (a non-empty string), ("nums", n) (a list of n numbers;
# n None: one or more), [schema] (a non-empty list of records each of the schema), or a dict of
# field -> schema (a field ending in "?" may be absent).
NUM = "number"
PAIR = ("nums", 2)
NUMS = ("nums", None)
_TAU = dict(a_step=NUM, a_slope=NUM, t0=NUM, a_sqrt=NUM)
_COMMON = dict(model=str, corner=str, temp_c=NUM, range=dict(tau_in=PAIR))
INVERTER = dict(_COMMON, domain=str, vdd=NUM, range=dict(tau_in=PAIR, l=NUMS),
                tables=[dict(l=NUM, x=PAIR, effort=PAIR,
                             submodels=[dict(tau_lo=NUM, tau_hi=NUM, rise=_TAU, fall=_TAU, k1=NUM, k2=NUM)])],
                cin_ff=("nums", 3), cswitch_ff=("nums", 3), cdyn_ff=("nums", 3),
                **{"c_load_scale?": NUM, "src_scale?": NUM})
SHIFTER = dict(_COMMON, vdd=NUM, vddh=NUM, range=dict(tau_in=PAIR, k=NUMS),
               per_k=[dict(k=NUM, l=NUM, wp=NUM, tau_in=PAIR, beta=PAIR,
                           beta_sub=[dict(tau_lo=NUM, tau_hi=NUM, s1_per_ns=NUM, s2=NUM)],
                           r1_pj_per_ns=NUM, r2_pj=NUM, req_kohm=NUM, cq2_ff=PAIR, **{"fall_over_rise?": NUM})],
               cin_ff=("nums", 3), csw_ff=("nums", 4), elv_pj=("nums", 4))
SCHEMAS = {"inv_": INVERTER, "ls_cc_": SHIFTER}       # by the file name's start; others: _COMMON


def _is_num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def check_fields(v, schema, where: str) -> None:
    """FitFileError naming ``where`` and the first field of ``v`` that ``schema`` does not hold."""
    if isinstance(schema, dict):
        if not isinstance(v, dict):
            raise FitFileError(f"{where}: a record expected, found {type(v).__name__}")
        for key, sub in schema.items():
            name = key.rstrip("?")
            if name not in v:
                if key.endswith("?"):
                    continue
                raise FitFileError(f"{where}: field {name!r} missing")
            check_fields(v[name], sub, f"{where}.{name}")
    elif isinstance(schema, list):
        if not isinstance(v, list) or not v:
            raise FitFileError(f"{where}: a non-empty list expected, found {v!r:.40}")
        for i, item in enumerate(v):
            check_fields(item, schema[0], f"{where}[{i}]")
    elif schema is str:
        if not isinstance(v, str) or not v:
            raise FitFileError(f"{where}: a non-empty string expected, found {v!r:.40}")
    elif schema == NUM:
        if not _is_num(v):
            raise FitFileError(f"{where}: a number expected, found {v!r:.40}")
    else:
        n = schema[1]
        if not isinstance(v, list) or not v or (n is not None and len(v) != n) or not all(map(_is_num, v)):
            raise FitFileError(f"{where}: a list of {n or 'one or more'} numbers expected, found {v!r:.60}")


def schema_of(name: str) -> dict:
    return next((sc for start, sc in SCHEMAS.items() if name.startswith(start)), _COMMON)


def read(path: Path) -> dict:
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no fit file {path.name} in {path.parent}; run `taperloop fit`")
    try:
        rec = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as e:
        raise FitFileError(f"fit file {path}: not whole JSON ({e})") from None
    check_fields(rec, schema_of(path.name), f"fit file {path}")
    lo, hi = rec["range"]["tau_in"]
    if not lo <= hi:
        raise FitFileError(f"fit file {path}: field 'range.tau_in' is {lo} .. {hi}, its low end above its high")
    return rec


def check_temp(fit: dict, temp: float, what: str = "") -> None:
    if abs(fit["temp_c"] - temp) > 1e-9:
        raise TemperatureMismatch(
            f"{what or fit['model']}: fit made at {fit['temp_c']} C ({fit['corner']}) used at {temp} C")


def check_range(fit: dict, what: str = "", tol: float = 1e-9, **values) -> None:
    """Each named value must lie inside fit['range'][name] = [lo, hi]."""
    for k, v in values.items():
        lo, hi = fit["range"][k]
        if not (lo * (1 - tol) - tol <= v <= hi * (1 + tol) + tol):
            raise OutOfScope(f"{what or fit['model']} ({fit['corner']} {fit['temp_c']} C): "
                             f"{k} = {v:.4g} outside the fitted range {lo:.4g} .. {hi:.4g}")


def check_scope(fit: dict, temp: float, what: str = "", **values) -> None:
    check_temp(fit, temp, what)
    check_range(fit, what, **values)
