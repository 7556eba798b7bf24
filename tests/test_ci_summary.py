"""CI's table of checks (.ci/summary.py) is a gate too: results it cannot read, no check at all, a
failed or a passed-over check make it exit non-zero (and .ci/run with it); a file of passing checks
passes.  The failed, passed-over and cut-short results are damaged copies of the passing file
(tests/damage/junit.py, tests/damage/readers.py)."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest
from damage import junit as damaged
from damage import readers

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = ROOT / ".ci" / "summary.py"

PASSING = """<?xml version="1.0" encoding="utf-8"?><testsuites><testsuite name="pytest">
<testcase classname="tests.test_a" name="test_one" time="1.5"/>
<testcase classname="tests.test_b" name="test_two" time="0.5"/>
</testsuite></testsuites>"""


def summary(*files: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(SUMMARY), *map(str, files)], capture_output=True, text=True)


def junit(tmp_path: Path, text: str, name: str = "junit.xml") -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def test_passing_checks_pass_with_their_count(tmp_path):
    r = summary(junit(tmp_path, PASSING))
    assert r.returncode == 0, r.stderr
    assert f"2 checks, 2 passed, 0 failed, 0 {damaged.PASSED_OVER}" in r.stdout
    assert r.stdout.index("test_a::test_one") < r.stdout.index("test_b::test_two")     # slowest first


@pytest.mark.parametrize("case, text, says", [
    ("failed", damaged.outcome_planted(PASSING, "test_two", "failure"), "1 failed"),
    ("error", damaged.outcome_planted(PASSING, "test_two", "error"), "1 failed"),
    ("passed over", damaged.outcome_planted(PASSING, "test_two", damaged.PASSED_OVER), f"1 {damaged.PASSED_OVER}"),
])
def test_one_check_not_passing_fails_the_summary(tmp_path, case, text, says):
    r = summary(junit(tmp_path, text))
    assert r.returncode == 1 and says in r.stdout, (case, r.stdout)


@pytest.mark.parametrize("case, text, says", [
    ("empty file", "", "cannot read"),
    ("truncated", readers.cut_short(PASSING), "cannot read"),
    ("not XML", "2 passed, 0 failed\n", "cannot read"),
    ("no check", '<?xml version="1.0"?><testsuites><testsuite name="pytest"/></testsuites>', "no check ran"),
])
def test_garbled_results_fail_the_summary(tmp_path, case, text, says):
    r = summary(junit(tmp_path, text))
    assert r.returncode == 1 and says in r.stderr, (case, r.stderr)


def test_missing_results_fail_the_summary(tmp_path):
    r = summary(tmp_path / "absent.xml")
    assert r.returncode == 1 and "cannot read" in r.stderr and "absent.xml" in r.stderr
    r = summary()
    assert r.returncode == 1 and "no JUnit file" in r.stderr


def skeleton(tmp_path: Path, junit_text: str | None, unmet_text: str | None) -> Path:
    """A folder laid out as the repository is for .ci/finish: its two scripts, the unmet list's
    reader, build/junit.xml and UNMET.md as given (None: absent)."""
    root = tmp_path / "repo"
    for rel in (".ci/finish", ".ci/summary.py", "taperloop/__init__.py", "taperloop/unmet.py"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text((ROOT / rel).read_text())
    if junit_text is not None:
        (root / "build").mkdir()
        junit(root / "build", junit_text)
    if unmet_text is not None:
        (root / "UNMET.md").write_text(unmet_text)
    return root


def finish(root: Path, rc: int = 0) -> subprocess.CompletedProcess:
    return subprocess.run(["bash", ".ci/finish", str(rc), "0"], cwd=root, capture_output=True, text=True)


def test_ci_finish_passes_readable_results_and_list(tmp_path):
    r = finish(skeleton(tmp_path, PASSING, (ROOT / "UNMET.md").read_text()))
    assert r.returncode == 0, r.stdout + r.stderr
    assert "2 passed, 0 failed" in r.stdout and "UNMET: " in r.stdout


@pytest.mark.parametrize("case, junit_text, unmet_text, says", [
    ("no results", None, "UNMET", "no build/junit.xml"),
    ("garbled results", readers.cut_short(PASSING, 40), "UNMET", "FAILED"),
    ("no unmet list", PASSING, None, "UNMET.md could not be read"),
    ("unmet list without its table", PASSING, "# Unmet figures\n\nnothing here\n", "UNMET.md could not be read"),
])
def test_ci_finish_fails_when_results_or_the_unmet_list_cannot_be_read(tmp_path, case, junit_text, unmet_text,
                                                                         says):
    """.ci/run's closing step (.ci/finish) turns an unreadable table or unmet list into a failed
    run, whatever make test said (rc 0 here)."""
    if unmet_text == "UNMET":
        unmet_text = (ROOT / "UNMET.md").read_text()
    r = finish(skeleton(tmp_path, junit_text, unmet_text))
    assert r.returncode == 1, (case, r.stdout, r.stderr)
    assert says in r.stdout + r.stderr, case


def test_ci_run_calls_its_finish_at_exit():
    text = (ROOT / ".ci" / "run").read_text()
    assert 'bash .ci/finish "$rc" "$start" || exit 1' in text and "trap finish EXIT" in text
