"""Parasitic extraction of a cell's bench row: klayout-pex 2.5D (default) or Magic.

The cell is extracted as it sits in a row (``tl_tap | cell | tl_tap``), so that its wells
and substrate are tied the way a placed cell's are.  The result is a SPICE subcircuit named
after the cell with ports by name (A, Y, VDD, VDDH, VSS ...).  Cached under build/pex/ by the
hash of the GDS, the schematic, the engine and its mode; ``extractions_run()`` counts the
extractions actually run.

Determinism: the same bench must give the same bytes, since simulation results are cached by
the deck text and the netlist's order moves the last digits of ngspice's results (fW leakage
first).  Every tool runs with PYTHONHASHSEED fixed (guards.tool_env), and klayout-pex's netlist
is put in a canonical form (``canonical_kpex``): its ``Date:`` line dropped and its internal
nets renumbered in the order the devices name them.  The second is needed because the internal
net numbers come out of KLayout's LVS step (Ruby / C++, run by kpex) and change from run to run
whatever the hash seed (measured: 8 runs with PYTHONHASHSEED=0 gave 3 different numberings of the
same three internal nets of tl_ls_up_cm's bench; kpex on one fixed LVS database gave the same
netlist at 6 different seeds).
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import threading
from pathlib import Path

from . import guards
from .build import BUILD, ROOT, sandwich
from .slots import heavy_run
from .spice.fold import fold_parallel
from .tech import kit_root, kpex_pdk, magicrc

ENGINES = ("kpex", "magic")
KPEX = ROOT / ".venv-pex" / "bin" / "kpex"
PEX = BUILD / "pex"
PEX_VERSION = "5"         # bump when what is cached changes (2: kpex nets renumbered; 3: devices and ports in canonical order; 4: per subcircuit; 5: fingers folded)

_RUN = 0                  # extractions actually run in this process (cache hits not counted)
_RUN_LOCK = threading.Lock()


def extractions_run() -> int:
    """How many extractions (kpex or Magic) have actually run in this process; one served from
    the cache is not counted.  Tests count runs with it instead of timing them."""
    with _RUN_LOCK:
        return _RUN


def _hash(*parts: bytes) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p)
    return h.hexdigest()[:16]


def rename_subckt(text: str, new: str, old: str | None = None) -> tuple[str, list[str]]:
    """Rename the top subcircuit (``old``, else the first); returns the text and its ports."""
    pat = rf"^\.SUBCKT\s+({re.escape(old)})\s+(.*)$" if old else r"^\.SUBCKT\s+(\S+)\s+(.*)$"
    m = re.search(pat, text, re.M | re.I)
    if not m:
        raise RuntimeError(f"extracted netlist has no .SUBCKT {old or ''}")
    old = m.group(1)
    ports = m.group(2).split()
    text = re.sub(rf"^(\.SUBCKT\s+){re.escape(old)}\b", rf"\g<1>{new}", text, flags=re.M | re.I)
    text = re.sub(rf"^(\.ENDS)\s+{re.escape(old)}\b", r"\1", text, flags=re.M | re.I)
    return text, ports


def subckt_name(text: str) -> str:
    m = re.search(r"^\.SUBCKT\s+(\S+)", text, re.M | re.I)
    if not m:
        raise RuntimeError("netlist has no .SUBCKT")
    return m.group(1)


def kpex_extract(gds: Path, schematic: Path, top: str, out: Path, mode: str = "CC",
                 seed: int | str = guards.HASH_SEED) -> Path:
    if not KPEX.exists():
        raise RuntimeError(f"{KPEX} missing: `make` installs klayout-pex into .venv-pex")
    args = [str(KPEX), "extract", "--pdk", kpex_pdk(), "--gds", str(gds), "--schematic", str(schematic),
            "--cell", top, "--2.5D", "--mode", mode, "--out-dir", str(out)]
    out.mkdir(parents=True, exist_ok=True)
    log = out / "kpex.log"
    p = guards.run(args, guard=guards.EXTRACT, run_dir=out, log=log, what="klayout-pex", seed=seed,
                   capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    hits = list(out.glob(f"**/{top}_k25d_pex_netlist.spice"))
    if p.returncode != 0 or len(hits) != 1:
        raise RuntimeError(f"klayout-pex failed on {gds} (see {log})")
    return hits[0]


_DATE = re.compile(r"^\*+\s*Date:.*\n?", re.M)          # kpex's header: ***     Date: 2026-12-17 01:08:17
_NET = re.compile(r"(?<!\S)\\\$(\d+)\b")                 # an unnamed net: \$12 (also \$12.<suffix>)
_ELEMENT = re.compile(r"^([CR]\S*?)(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")  # Cext_7 n1 n2 0.1f


def _net_key(n: str):
    m = re.fullmatch(r"\\\$(\d+)", n)
    return (0, int(m.group(1)), "") if m else (1, 0, n)


def canonical_kpex(text: str) -> str:
    """klayout-pex's netlist in a form that depends only on the extracted circuit.

    kpex numbers the unnamed internal nets (``\\$<n>``), orders the devices and the subcircuit's
    ports differently from run to run (measured on a generated driver: the same devices in
    another order, the nets renumbered, ``A VDD VDDH Y VSS`` against ``A VDD Y VDDH VSS``).  So: the
    ``Date:`` line is dropped and every ``.SUBCKT`` body is put in canonical form on its own
    (``_canonical_body``: its nets are its own); the ports of a subcircuit that no other one in
    the file instantiates (the extracted cell: every bench connects it by name) are sorted by
    name (a port kpex named ``\\$<n>`` gets its canonical number first), those of one that is
    instantiated (a kit cell's sub-block, connected by position) keep their order.  Devices,
    ports, values and connections stay as extracted (a changed value or connection still changes
    the text)."""
    from .spice.probe import joined_lines, subckt_blocks
    cards = joined_lines(_DATE.sub("", text))
    used = {c.split()[-1] for c in cards if c[:1].upper() == "X" and "=" not in c and len(c.split()) > 2}
    out = []
    try:
        blocks = subckt_blocks(cards)
    except ValueError as e:
        raise RuntimeError(f"kpex netlist: {e}") from None
    for b in blocks:
        if isinstance(b, str):
            out.append(b)
            continue
        head, body, ends = b[0].split(), b[1], b[2]
        cards_, names = _canonical_body(body, head[2:])
        ports = [names.get(n, n) for n in head[2:]]
        out += [" ".join(head[:2] + (ports if head[1] in used else sorted(ports, key=_net_key)))] + cards_ + [ends]
    return "\n".join(out) + "\n"


def _canonical_body(cards: list[str], ports: list[str]) -> tuple[list[str], dict[str, str]]:
    """One subcircuit's cards in canonical form, and the new names of its unnamed nets.  Every
    net gets a colour by refinement (named nets keep their names, unnamed ones start alike,
    unnamed ports apart from the rest; each round a net's colour takes in the
    devices and two-terminal elements on it: model, parameters, terminal and the colours of
    their other nets) until the number of colours stops growing; the devices are sorted by their
    final colour and renamed ``X$1, X$2 ...`` (by their letter) in that order; the unnamed nets
    are numbered 1, 2, ... in the order the sorted devices name them (then nets on no device, by
    colour); every two-terminal element (``Cext_*``) is written with its nodes in order, the
    elements sorted by nodes and value and numbered.  Comments and any card of another form keep
    their place before the devices, their nets renamed.  Devices that refinement cannot tell
    apart are interchangeable (e.g. parallel fingers), so their order does not show."""
    import hashlib
    devices, elements, other = [], [], []           # devices: (nodes, model, params, letter)
    for card in cards:
        t = card.split()
        m = _ELEMENT.match(card)
        if m and card[:1].upper() in "CR":
            elements.append((m.group(1), m.group(3), m.group(4), m.group(5)))
        elif t and t[0][:1].upper() in "XMDRCLQJ" and len(t) >= 3:
            k = next((i for i, x in enumerate(t) if "=" in x), len(t))
            devices.append((t[1:k - 1], t[k - 1], " ".join(t[k:]), t[0][:1]))
        else:
            other.append(card)
    unnamed = lambda n: bool(_NET.fullmatch(n))                       # noqa: E731
    nets = sorted({n for d in devices for n in d[0]} | {n for e in elements for n in e[1:3]} | set(ports))
    h = lambda x: hashlib.sha1(repr(x).encode()).hexdigest()[:16]     # noqa: E731
    colour = {n: ("=" + n if not unnamed(n) else "port?" if n in ports else "?") for n in nets}
    count = len(set(colour.values()))
    for _ in range(len(nets) + 1):
        incid: dict[str, list] = {n: [] for n in nets}
        for nodes, model, params, _x in devices:
            sig = (model, params, tuple(colour[n] for n in nodes))
            for term, n in enumerate(nodes):
                incid[n].append(("d", sig, term))
        for prefix, a, b, v in elements:
            incid[a].append(("e", prefix, v, colour[b]))
            incid[b].append(("e", prefix, v, colour[a]))
        new = {n: (colour[n] if not unnamed(n) else h((colour[n], sorted(incid[n])))) for n in nets}
        new_count = len(set(new.values()))
        colour = new
        if new_count <= count:
            break
        count = new_count
    order = sorted(range(len(devices)), key=lambda i: h((devices[i][3], devices[i][1], devices[i][2],
                                                          tuple(colour[n] for n in devices[i][0]))))
    names: dict[str, str] = {}
    for i in order:
        for n in devices[i][0]:
            if unnamed(n) and n not in names:
                names[n] = f"\\${len(names) + 1}"
    for n in sorted((n for n in nets if unnamed(n) and n not in names), key=lambda n: colour[n]):
        names[n] = f"\\${len(names) + 1}"
    rn = lambda n: names.get(n, n)                                    # noqa: E731
    if any(_NET.search(c) and not all(m.group(0) in names for m in _NET.finditer(c)) for c in other):
        raise RuntimeError("kpex netlist: a card of an unknown form names a net no device names")
    body = [_NET.sub(lambda m: names[m.group(0)], c) for c in other]
    seen: dict[str, int] = {}
    for i in order:
        nodes, model, params, x = devices[i]
        seen[x] = seen.get(x, 0) + 1
        body.append(" ".join([f"{x}${seen[x]}", *map(rn, nodes), model] + ([params] if params else [])))
    seen = {}
    for prefix, a, b, v in sorted(((p, *sorted((rn(a), rn(b)), key=_net_key), v) for p, a, b, v in elements),
                                  key=lambda e: (e[0], _net_key(e[1]), _net_key(e[2]), _value(e[3]), e[3])):
        seen[prefix] = seen.get(prefix, 0) + 1
        body.append(f"{prefix}{seen[prefix]} {a} {b} {v}")
    return body, names


def _value(v: str) -> float:
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    v = v.lower()
    try:
        return float(v[:-1]) * mult[v[-1]] if v[-1:] in mult else float(v)
    except ValueError:
        return float("nan")


MAGIC_TCL = """
gds read {gds}
load {top}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""


def magic_extract(gds: Path, top: str, out: Path, seed: int | str = guards.HASH_SEED) -> Path:
    rc = kit_root() / "libs.tech/magic" / magicrc()
    out.mkdir(parents=True, exist_ok=True)
    spice = out / f"{top}_magic.spice"
    log = out / "magic.log"
    (out / "ext.tcl").write_text(MAGIC_TCL.format(gds=gds, top=top, out=spice))
    p = guards.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "ext.tcl"], guard=guards.EXTRACT,
                   run_dir=out, log=log, what="magic", seed=seed, cwd=out, capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    if not spice.exists():
        raise RuntimeError(f"magic extraction failed on {gds} (see {log})")
    return spice


def extract_run(gds: Path, schematic: Path, top: str, name: str, out: Path, engine: str = "kpex",
                mode: str = "CC", seed: int | str = guards.HASH_SEED) -> tuple[str, list[str]]:
    """One extraction, no cache, run in ``out/run`` (made afresh; the caller holds ``out``):
    returns (subckt text named ``name``, ports).  ``seed`` is the tools' PYTHONHASHSEED."""
    global _RUN
    if engine not in ENGINES:
        raise ValueError(f"unknown extraction engine {engine!r}; use one of {ENGINES}")
    run = Path(out) / "run"
    if run.exists():
        shutil.rmtree(run)
    with _RUN_LOCK:
        _RUN += 1
    with heavy_run("extraction", f"{engine} {name} {out}"):
        if engine == "kpex":
            text = canonical_kpex(kpex_extract(gds, schematic, top, run, mode, seed).read_text())
        else:
            text = magic_extract(gds, top, run, seed).read_text()
    return rename_subckt(text, name, top if engine == "magic" else None)


def extract_gds(gds: Path, schematic: Path, top: str, name: str, engine: str = "kpex",
                mode: str = "CC") -> tuple[str, list[str]]:
    """Extract ``top`` of ``gds``; returns (subckt text named ``name``, ports), its identical
    parallel fingers folded into one device each (spice.fold: the same circuit, simulated once
    per device instead of once per finger).  Cached under build/pex/<name>/<key>/; the folder is
    held by one worker at a time (guards.own_folder), so a second worker asking for the same
    extraction waits and takes the cached result."""
    if engine not in ENGINES:
        raise ValueError(f"unknown extraction engine {engine!r}; use one of {ENGINES}")
    key = _hash(PEX_VERSION.encode(), gds.read_bytes(), schematic.read_bytes(), engine.encode(), mode.encode())
    d = PEX / name / key
    cached = d / "extracted.spice"
    if cached.exists():
        text = cached.read_text()
        return text, rename_subckt(text, name, name)[1]
    with guards.own_folder(d):
        if cached.exists():                               # extracted by another worker meanwhile
            text = cached.read_text()
            return text, rename_subckt(text, name, name)[1]
        text, ports = extract_run(gds, schematic, top, name, d, engine, mode)
        text = fold_parallel(text)
        tmp = d / "extracted.spice.tmp"
        tmp.write_text(text)
        os.replace(tmp, cached)            # a reader without the lock never sees half a file
        return text, ports


def extract_cell(name: str, engine: str = "kpex", mode: str = "CC") -> tuple[str, list[str]]:
    """Extract one of our cells in its bench row.  The bench folder (per cell and engine) is held
    for the call (guards.own_folder): one worker writes and reads a bench at a time."""
    with guards.own_folder(BUILD / "pex_bench" / engine / name) as bench:
        gds, cdl, top = sandwich(name, bench)
        return extract_gds(gds, cdl, top, f"{name}_x", engine, mode)
