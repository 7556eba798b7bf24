"""The sizer's input handling (the driver spec's R_s, C_L, tau, window): SPICE-style values, clear errors, exit 2 and
nothing written on bad input -- also an --out that is a file or a folder that cannot be created,
refused before any work."""
import argparse
import os
from pathlib import Path

import pytest

from taperloop import cli
from taperloop.build import BUILD
from taperloop.size import SpecError, parse_value, parse_window
from cli_helpers import run_cli, snapshot
from damage import cli as damaged_cli

ROOT = Path(__file__).resolve().parent.parent
SPEC_ARGS = ["--rs", "100meg", "--cl", "1p", "--tau", "2n", "--window", "30%"]
NAME = "tl_drv_r100meg_c1p_t2n_w30"
DEFAULT_OUT = {"size": BUILD / "runs" / NAME, "loop": BUILD / "loops" / NAME}


@pytest.mark.parametrize("text,unit,want", [("100meg", "ohm", 1e8), ("1k", "ohm", 1e3), ("1p", "F", 1e-12),
                                            ("0.5p", "F", 5e-13), ("200f", "F", 2e-13), ("2n", "s", 2e-9),
                                            ("1e-9", "s", 1e-9), ("10ns", "s", 1e-8), ("4.7kohm", "ohm", 4.7e3),
                                            ("1MEG", "ohm", 1e6), ("5pF", "F", 5e-12)])
def test_spice_suffixes(text, unit, want):
    assert parse_value(text, unit) == pytest.approx(want)


@pytest.mark.parametrize("text", ["0", "-1k", "1x", "abc", "1 kk", "", "nan"])
def test_bad_values_are_refused(text):
    with pytest.raises(SpecError):
        parse_value(text, "ohm")


@pytest.mark.parametrize("text,want", [("30%", 0.3), ("0.2", 0.2), ("+-25%", 0.25)])
def test_window(text, want):
    assert parse_window(text) == pytest.approx(want)


@pytest.mark.parametrize("text", ["0%", "100%", "150%", "-5%", "wide"])
def test_bad_windows(text):
    with pytest.raises(SpecError):
        parse_window(text)


@pytest.mark.parametrize("args,words", [
    (["--rs", "0", "--cl", "1p", "--tau", "2n", "--window", "30%"], "positive"),
    (["--rs", "1k", "--cl", "1q", "--tau", "2n", "--window", "30%"], "cannot read"),
    (["--rs", "1k", "--cl", "1p", "--tau=-2n", "--window", "30%"], "positive"),
    (["--rs", "1k", "--cl", "50p", "--tau", "2n", "--window", "30%"], "above the characterised range"),
    (["--rs", "1k", "--cl", "1p", "--tau", "2n", "--window", "10%"], "spreads at least"),
])
@pytest.mark.parametrize("cmd", ["size", "loop"])
def test_cli_refuses_and_writes_nothing(tmp_path, capsys, cmd, args, words):
    _refused_in_one_line(tmp_path, capsys, [cmd, *args], words)


def _refused_in_one_line(tmp_path, capsys, argv, words):
    """The CLI exits 2 with one line holding ``words`` and writes nothing in its --out."""
    out = tmp_path / "run"
    rc = cli.main([*argv, "--out", str(out)])
    err = capsys.readouterr().err
    assert rc == 2 and words in err and len(err.strip().splitlines()) == 1, err
    assert not out.exists()


@pytest.mark.parametrize("cmd,extra,words", [
    ("size", ["--rs", "1.0000001k", "--cl", "1p", "--tau", "2n", "--window", "30%"], "cannot be named exactly"),
    ("loop", ["--rs", "1k", "--cl", "1p", "--tau", "2n", "--window", "12.3456789%"], "cannot be named exactly"),
    ("loop", [*SPEC_ARGS, "--max-iter", "0"], "--max-iter must be at least 1"),
    ("size", [*SPEC_ARGS, "--fits", "/nonexistent/fits"], "not a folder of fit files"),
    ("loop", [*SPEC_ARGS, "--fits", "/nonexistent/fits"], "not a folder of fit files"),
])
def test_other_bad_inputs_exit_2_writing_nothing(tmp_path, capsys, cmd, extra, words):
    _refused_in_one_line(tmp_path, capsys, [cmd, *extra], words)


# --- --out: a file, or a folder that cannot be created -------------------------------------------

@pytest.mark.parametrize("cmd", ["size", "loop"])
@pytest.mark.parametrize("where", ["file", "under_file", "deep_under_file"])
def test_out_that_cannot_be_a_folder_exits_2_before_any_work(tmp_path, cmd, where):
    """A path under a regular file cannot be created even by root (a chmod-000 folder could)."""
    blocker = tmp_path / "blocker.txt"
    blocker.write_text("not a folder\n")
    out = {"file": blocker, "under_file": blocker / "run", "deep_under_file": blocker / "a" / "b"}[where]
    before = snapshot(tmp_path, DEFAULT_OUT[cmd])
    p = run_cli(cmd, *SPEC_ARGS, "--out", str(out))
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2, p.stderr
    assert len(lines) == 1 and lines[0].startswith("error: --out ") and str(out) in lines[0], p.stderr
    assert "Traceback" not in p.stderr and "sized" not in p.stdout, (p.stdout, p.stderr)
    assert snapshot(tmp_path, DEFAULT_OUT[cmd]) == before          # nothing written, here or in build/
    assert blocker.read_text() == "not a folder\n"


def test_check_out_refuses_a_folder_it_cannot_write(tmp_path, monkeypatch):
    """Root writes any folder, so a non-writable one is simulated (os.access says no)."""
    (tmp_path / "ro").mkdir()
    assert cli.check_out(tmp_path / "ro") == tmp_path / "ro"
    assert cli.check_out(tmp_path / "ro" / "new" / "deeper") == tmp_path / "ro" / "new" / "deeper"
    assert not (tmp_path / "ro" / "new").exists()                   # the check creates nothing
    monkeypatch.setattr(os, "access", lambda p, mode: Path(p) != tmp_path / "ro")
    with pytest.raises(cli.OutError, match=f"--out {tmp_path / 'ro'} is a folder that cannot be written"):
        cli.check_out(tmp_path / "ro")
    with pytest.raises(cli.OutError, match=f"cannot be created: {tmp_path / 'ro'} cannot be written"):
        cli.check_out(tmp_path / "ro" / "new")


def test_without_the_check_a_file_as_out_fails_after_the_sizing(tmp_path, monkeypatch, capsys):
    """The damage the --out check exists for: without it the sizer runs, then the first write
    into the 'folder' fails with a traceback (not exit 2) (tests/damage/cli.py)."""
    blocker = tmp_path / "blocker.txt"
    blocker.write_text("x")
    damaged_cli.out_check_bypassed(monkeypatch)
    with pytest.raises(OSError):
        cli.main(["size", *SPEC_ARGS, "--no-lib", "--no-signoff", "--out", str(blocker)])
    assert "sized tl_drv_" in capsys.readouterr().out                # the work was done first


# --- readings SPICE and the user part on ---------------------------------------------------------
# The rules (size.parse_value, parse_window): a capital M prefix is refused for every quantity
# (SPICE reads it as milli; mega is meg); a transition above TAU_MAX (1 us) or a load above CL_MAX
# (1 nF) is refused naming how it was read (a bare number is seconds / farads); a window without %
# must be a fraction.  Each refusal names the reading; each just-inside twin is accepted.

@pytest.mark.parametrize("opt,text,words", [
    ("--rs", "100M", "--rs 100M reads as 0.1 ohm in SPICE (M is milli, like m), not mega (100 Mohm): "
                     "write 100meg for mega, 100m for milli"),
    ("--rs", "1Mohm", "--rs 1Mohm reads as 0.001 ohm in SPICE (M is milli, like m), not mega (1 Mohm)"),
    ("--cl", "1M", "--cl 1M reads as 0.001 F in SPICE (M is milli, like m), not mega (1 MF)"),
    ("--tau", "2", "--tau 2 reads as 2 s, above the 1 us a driver's output transition may be (a number without "
                   "a prefix is in s): write 2n for 2 ns"),
    ("--tau", "1.001e-6", "--tau 1.001e-6 reads as 1.001 us, above the 1 us"),
    ("--tau", "1.001u", "--tau 1.001u reads as 1.001 us, above the 1 us a driver's output transition may be"),
    ("--cl", "1", "--cl 1 reads as 1 F, above the 1 nF a driver's load capacitance may be (a number without a "
                  "prefix is in F): write 1p for 1 pF"),
    ("--cl", "1.001e-9", "--cl 1.001e-9 reads as 1.001 nF, above the 1 nF"),
    ("--cl", "1.001n", "--cl 1.001n reads as 1.001 nF, above the 1 nF a driver's load capacitance may be"),
    ("--window", "30", "--window 30 reads as 3000 % (a number without % is a fraction): write 30% or 0.3"),
    ("--window", "1", "--window 1 reads as 100 % (a number without % is a fraction): write 1% or 0.01"),
])
@pytest.mark.parametrize("cmd", ["size", "loop"])
def test_a_reading_spice_and_the_user_part_on_is_refused_naming_it(tmp_path, capsys, cmd, opt, text, words):
    args = dict(zip(SPEC_ARGS[::2], SPEC_ARGS[1::2]), **{opt: text})
    _refused_in_one_line(tmp_path, capsys, [cmd, *[x for kv in args.items() for x in kv]], words)


@pytest.mark.parametrize("opt,text,want", [
    ("--rs", "100meg", 1e8), ("--rs", "100MEG", 1e8), ("--rs", "100Meg", 1e8), ("--rs", "100m", 0.1),
    ("--tau", "2n", 2e-9), ("--tau", "1u", 1e-6), ("--tau", "1e-6", 1e-6), ("--tau", "2e-9", 2e-9),
    ("--cl", "1n", 1e-9), ("--cl", "1e-9", 1e-9), ("--cl", "1p", 1e-12),
    ("--window", "30%", 0.3), ("--window", "0.3", 0.3), ("--window", "0.99", 0.99),
])
def test_the_just_inside_twins_are_accepted(opt, text, want):
    args = dict(zip(SPEC_ARGS[::2], SPEC_ARGS[1::2]), **{opt: text})
    a = argparse.Namespace(**{k[2:]: v for k, v in args.items()}, polarity="either")
    spec = cli.read_spec(a)
    got = {"--rs": spec.rs, "--cl": spec.cl, "--tau": spec.tau, "--window": spec.window}[opt]
    assert got == pytest.approx(want, rel=1e-12)


# --- size is the fast estimate -------------------------------------------------------------------

def test_size_says_it_is_the_model_estimate_and_never_in_window(tmp_path):
    """``size`` sizes with the models and draws, but simulates nothing after extraction: its first
    line, the report's heading and its ``basis`` say so, and "in window" appears nowhere (the model's
    figure is "model: inside the window").  The polarity asked for is the design's, and stated."""
    import json
    from taperloop.drvreport import ESTIMATE
    out = tmp_path / "run"
    p = run_cli("size", "--rs", "10k", "--cl", "200f", "--tau", "2n", "--window", "30%", "--polarity", "inverting",
                "--no-lib", "--no-signoff", "--out", str(out))
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert lines[0].startswith(f"{ESTIMATE}: sized tl_drv_r10k_c200f_t2n_w30_inv ") and "inverting" in lines[0]
    md, text = (out / "report.md").read_text(), (out / "report.json").read_text()
    rec = json.loads(text)
    assert md.splitlines()[0] == f"# Driver tl_drv_r10k_c200f_t2n_w30_inv: {ESTIMATE}"
    assert rec["basis"] == ESTIMATE and rec["polarity"] == "inverting" and rec["spec"]["polarity"] == "inverting"
    assert "model: inside the window" in md and "Y = !A" in md
    for where in (p.stdout, md, text):
        assert "in window" not in where.lower()


def test_polarity_is_an_option_with_its_default_stated():
    p = run_cli("size", "--help")
    flat = " ".join(p.stdout.split())
    assert "--polarity {inverting,non-inverting,either}" in flat and "(default: either)" in flat
