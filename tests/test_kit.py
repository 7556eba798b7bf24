"""The kit: its name is written once, in taperloop/tech.py (KIT, and the names derived from it);
kit_root() and the CLI's --kit refuse a kit that is not under $PDK_ROOT with one line naming the
kit and PDK_ROOT, before any work; every tool we start is told the kit (PDK, PDK_ROOT), whatever
the shell exports."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from damage import env as damaged_env
from taperloop import guards
from taperloop.build import BUILD
from taperloop.spice import ngspice
from taperloop.tech import KIT, KitError, kit_root, kpex_pdk, magicrc, orfs_platform
from cli_helpers import run_cli, snapshot

ROOT = Path(__file__).resolve().parent.parent
SPEC_ARGS = ["--rs", "100meg", "--cl", "1p", "--tau", "2n", "--window", "30%"]
NAME = "tl_drv_r100meg_c1p_t2n_w30"


def test_kit_root_is_under_pdk_root():
    assert kit_root() == Path(os.environ["PDK_ROOT"]) / KIT and kit_root().is_dir()
    assert kit_root(KIT) == kit_root()


def test_an_unknown_kit_is_refused_in_one_line():
    with pytest.raises(KitError) as e:
        kit_root("nokit")
    msg = str(e.value)
    assert msg == f"kit 'nokit' not found under PDK_ROOT={os.environ['PDK_ROOT']}"
    assert "\n" not in msg


@pytest.mark.parametrize("bad", ["", ".", "..", "../nokit"])
def test_no_path_tricks_pass_for_a_kit(bad):
    with pytest.raises(KitError, match="not found under PDK_ROOT"):
        kit_root(bad)


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match=f"PDK_ROOT is not set.*{re.escape(KIT)}"):
        kit_root()


def test_derived_names_exist_where_the_tools_look():
    """The magicrc in the kit, ORFS's platform folder, klayout-pex's --pdk id (asked of the
    klayout-pex installed in .venv-pex); a wrong id is refused by the same question."""
    assert (kit_root() / "libs.tech" / "magic" / magicrc()).is_file()
    assert (Path(os.environ["FLOW_HOME"]) / "platforms" / orfs_platform()).is_dir()
    py = ROOT / ".venv-pex" / "bin" / "python"
    ask = "import sys; from klayout_pex.pdk_config import PDK; print(PDK.from_string(sys.argv[1]).value)"
    p = guards.run([str(py), "-c", ask, kpex_pdk()], guard=120, run_dir=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.strip() == KIT, p.stderr
    p = guards.run([str(py), "-c", ask, kpex_pdk("nokit")], guard=120, run_dir=ROOT, capture_output=True, text=True)
    assert p.returncode != 0
    assert not (kit_root() / "libs.tech" / "magic" / magicrc("nokit")).exists()


# --- the CLI's --kit ---------------------------------------------------------------------------

@pytest.mark.parametrize("args", [
    ["--kit", "nokit", "size", *SPEC_ARGS],
    ["size", "--kit", "nokit", *SPEC_ARGS],
    ["--kit", "nokit", "loop", *SPEC_ARGS],
    ["--kit", "nokit", "template"],
])
def test_cli_refuses_an_unknown_kit_before_any_work(tmp_path, args):
    out = tmp_path / "run"
    tail = ["--out", str(out)] if args[-1] != "template" else []
    watched = (tmp_path, BUILD / "runs" / NAME, BUILD / "loops" / NAME, ROOT / "docs")
    before = snapshot(*watched)
    p = run_cli(*args, *tail)
    assert p.returncode == 2, p.stderr
    assert p.stderr.strip() == f"error: kit 'nokit' not found under PDK_ROOT={os.environ['PDK_ROOT']}", p.stderr
    assert p.stdout == ""
    assert snapshot(*watched) == before and not out.exists()


def test_cli_refuses_a_kit_it_does_not_support(tmp_path):
    """Found under PDK_ROOT is not enough: taperloop's rules and models are for KIT only; and KIT
    missing from PDK_ROOT is refused the same way as an unknown kit."""
    fake = tmp_path / "pdk"
    (fake / "nokit").mkdir(parents=True)
    env = dict(os.environ, PDK_ROOT=str(fake))
    p = run_cli("--kit", "nokit", "size", *SPEC_ARGS, "--out", str(tmp_path / "run"), env=env)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert "kit 'nokit'" in p.stderr and "not supported" in p.stderr and f"PDK_ROOT={fake}" in p.stderr
    p = run_cli("size", *SPEC_ARGS, "--out", str(tmp_path / "run"), env=env)
    assert p.returncode == 2 and p.stderr.strip() == f"error: kit '{KIT}' not found under PDK_ROOT={fake}"
    assert not (tmp_path / "run").exists()


# --- the kit's name in one place ------------------------------------------------------------------

# where the kit's name may be written besides taperloop/tech.py, and why
ALLOWED = {
    "taperloop/tech.py": "the one place: KIT and the names derived from it",
    "README.md": "set-up for people: $PDK_ROOT/<kit>",
    "tests/cases/block/config.mk": "ORFS reads its platform from the make variable PLATFORM",
}
ALLOWED_LINE = {"tests/cases/block/config.mk": re.compile(r"export PLATFORM\s*=")}


def kit_literals(root: Path, files) -> list[str]:
    """``path:line: text`` of every spelling of the kit's name (KIT, kpex_pdk()) in ``files``
    outside ALLOWED (and, for a file in ALLOWED_LINE, outside its allowed line)."""
    pat = re.compile("|".join(re.escape(k) for k in {KIT, kpex_pdk(KIT)}), re.I)
    hits = []
    for f in files:
        p = root / f
        if not p.is_file():
            continue
        try:
            text = p.read_text()
        except UnicodeDecodeError:
            text = p.read_bytes().decode("latin-1")
        for i, line in enumerate(text.splitlines(), 1):
            if not pat.search(line):
                continue
            if f in ALLOWED and (f not in ALLOWED_LINE or ALLOWED_LINE[f].match(line.strip())):
                continue
            hits.append(f"{f}:{i}: {line.strip()}")
    return hits


def tracked() -> list[str]:
    p = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    return [f for f in p.stdout.split("\0") if f and not f.startswith(".git/")]


def test_the_kit_name_is_written_only_in_tech_py():
    files = tracked()
    assert "taperloop/tech.py" in files and len(files) > 50
    hits = kit_literals(ROOT, files)
    assert not hits, "the kit's name outside taperloop/tech.py (use tech.KIT / kpex_pdk / magicrc):\n" + \
        "\n".join(hits)
    assert kit_literals(ROOT, ["taperloop/tech.py"]) == []


def test_the_scan_catches_a_second_copy_of_the_kit_name(tmp_path):
    """Damaged copies: a module spelling the name (either spelling, any case), a second line
    naming it in the one file allowed a single line, and a netlist as klayout-pex writes it
    (none is tracked: extraction output is never committed, so no line of one is allowed)."""
    (tmp_path / "taperloop").mkdir()
    (tmp_path / "taperloop" / "tech.py").write_text(f'KIT = "{KIT}"\n')
    (tmp_path / "taperloop" / "extract.py").write_text(f'args = ["--pdk", "{kpex_pdk()}"]\n')
    (tmp_path / "taperloop" / "env.py").write_text(f'PDK = "{KIT.upper()}"\n')
    (tmp_path / "tests" / "cases" / "block").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "block" / "config.mk").write_text(
        f"export PLATFORM        = {KIT}\nexport OTHER = $(PDK_ROOT)/{KIT}/libs.ref\n")
    (tmp_path / "tests" / "cases" / "determinism").mkdir(parents=True)
    (tmp_path / "tests" / "cases" / "determinism" / "rec.spice").write_text(
        f"***     Technology: {kpex_pdk()}\n.lib {KIT}\n")
    files = ["taperloop/tech.py", "taperloop/extract.py", "taperloop/env.py", "tests/cases/block/config.mk",
             "tests/cases/determinism/rec.spice"]
    hits = kit_literals(tmp_path, files)
    assert [h.split(":")[0] for h in hits] == ["taperloop/extract.py", "taperloop/env.py",
                                               "tests/cases/block/config.mk",
                                               "tests/cases/determinism/rec.spice",
                                               "tests/cases/determinism/rec.spice"], hits
    assert hits[-3].startswith("tests/cases/block/config.mk:2:")
    assert hits[-2].startswith("tests/cases/determinism/rec.spice:1:")     # the header too
    assert hits[-1].startswith("tests/cases/determinism/rec.spice:2:")


# --- the kit named to every tool ------------------------------------------------------------------
# This kind of machine exports PDK for another kit; every tool we start goes through guards.run,
# whose environment (guards.tool_env) names ours.

def _names_the_kit(env: dict) -> bool:
    return env.get("PDK") == KIT and env.get("PDK_ROOT") == str(kit_root().parent)


@pytest.mark.parametrize("parent", ["nokit", "", None, KIT])
def test_tool_env_names_the_kit_whatever_the_parent_says(monkeypatch, parent):
    if parent is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", parent)
    assert _names_the_kit(guards.tool_env())
    assert _names_the_kit(guards.tool_env({"PDK": "nokit", "PATH": os.environ["PATH"]}))   # a base given


def test_the_kit_check_catches_a_tool_env_that_passes_the_parents_pdk_on(monkeypatch):
    """Damage (tests/damage/env.py): the environment as it was made before, PDK inherited."""
    monkeypatch.setenv("PDK", "nokit")
    assert not _names_the_kit(damaged_env.inherited())
    monkeypatch.setenv("PDK", KIT)
    assert _names_the_kit(damaged_env.inherited())          # just inside: a parent that names it


# the kit's lv inverter, one edge: ngspice reads the kit's models through $PDK_ROOT/$PDK (the
# kit's .spiceinit loads its OSDI device models from there)
INVERTER = """* tests/test_kit.py: the kit's lv inverter through ngspice, PDK from guards.tool_env
{models}
Vdd vdd 0 1.2
Vin in 0 PULSE(0 1.2 20p 20p 20p 200p 500p)
XMN out in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
C1 out 0 5f
.tran 1p 200p
.meas tran tphl TRIG v(in) VAL=0.6 RISE=1 TARG v(out) VAL=0.6 FALL=1
.end
"""


def _inverter_delay() -> dict:
    return ngspice.run_deck(INVERTER.format(models=ngspice.model_lines("tt")), cache=False)


def test_a_tool_reads_our_kit_whatever_the_parent_pdk_says(monkeypatch):
    """ngspice on the kit's models, uncached: with PDK naming another kit in our environment the
    same result as with PDK unset (both: the kit tool_env names)."""
    monkeypatch.delenv("PDK", raising=False)
    unset = _inverter_delay()
    monkeypatch.setenv("PDK", "nokit")
    assert _inverter_delay() == unset
    assert 0 < unset["tphl"] < 100e-12, unset


def test_the_tool_check_catches_the_parents_pdk_reaching_the_tool(monkeypatch):
    """Damage (tests/damage/env.py): tool_env replaced by the inherited environment; with
    PDK=nokit ngspice looks for the device models under $PDK_ROOT/nokit and the run fails."""
    monkeypatch.setattr(guards, "tool_env", damaged_env.inherited)
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(RuntimeError, match=r"(?s)ngspice failed.*/nokit/libs.tech/ngspice"):
        _inverter_delay()

