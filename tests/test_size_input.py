"""The sizer's input handling (issues 5 and 12): SPICE-style values, clear errors, exit 2 and
nothing written on bad input -- also an --out that is a file or a folder that cannot be created,
refused before any work."""
import os
from pathlib import Path

import pytest

from taperloop import cli
from taperloop.build import BUILD
from taperloop.size import SpecError, parse_value, parse_window
from cli_helpers import run_cli, snapshot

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
    into the 'folder' fails with a traceback (not exit 2)."""
    blocker = tmp_path / "blocker.txt"
    blocker.write_text("x")
    monkeypatch.setattr(cli, "check_out", lambda out: out)
    with pytest.raises(OSError):
        cli.main(["size", *SPEC_ARGS, "--no-lib", "--no-signoff", "--out", str(blocker)])
    assert "sized tl_drv_" in capsys.readouterr().out                # the work was done first
