"""The tools the project calls: a missing one fails with its name and how CI installs it (no test
is passed over for a missing tool); .ci/run installs the Debian-packaged ones it lacks."""
import os
import subprocess
from pathlib import Path

import pytest

from taperloop import tools
from taperloop.tools import TOOLS, ToolMissing, require

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("tool", sorted(TOOLS))
def test_every_tool_is_here(tool):
    assert Path(require(tool)).exists()


def test_a_missing_tool_names_itself_and_its_install(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ToolMissing, match=r"^sta .*not on PATH: \.ci/run installs it with `apt-get install opensta`"):
        require("sta")
    with pytest.raises(ToolMissing, match=r"^openroad .*not on PATH: \.ci/run cannot install it"):
        require("openroad")
    assert tools.missing() == list(TOOLS)


def test_an_unknown_tool_is_refused():
    with pytest.raises(ToolMissing, match="'nosuchtool' is not one of the tools"):
        require("nosuchtool")


def test_ci_asks_for_the_packages_of_missing_tools():
    env = dict(os.environ, PATH=os.path.dirname(os.path.realpath(__import__("sys").executable)))
    p = subprocess.run([__import__("sys").executable, "-m", "taperloop.tools", "--apt"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert p.stdout.split() == sorted({pkg for pkg, _ in TOOLS.values() if pkg})
    assert "python3 -m taperloop.tools --apt" in (ROOT / ".ci" / "run").read_text()
    assert "apt-get install" in (ROOT / ".ci" / "run").read_text()


def _passed_over(folder: Path) -> list[str]:
    """Lines under ``folder`` that pass a test over; the words are spelt in pieces so that this
    file does not find itself.  Case as `grep -rn` finds them (ORFS's upper-case variables are not)."""
    import re
    words = re.compile("|".join(["s" + "kip", "x" + "fail"]))
    return [f"{f.relative_to(folder)}:{i}: {line.strip()}"
            for f in sorted(folder.rglob("*")) if f.is_file() and f.suffix in (".py", ".tcl", ".mk", ".sdc", ".v", ".csv")
            for i, line in enumerate(f.read_text().splitlines(), 1) if words.search(line)]


def test_nothing_is_left_out():
    """No test is passed over: a figure not met goes into UNMET.md, a missing tool is a failure."""
    assert _passed_over(ROOT / "tests") == []


def test_a_passed_over_test_is_found(tmp_path):
    (tmp_path / "test_x.py").write_text("import pytest\n@pytest.mark." + "sk" + "ipif(True, reason='no sta')\ndef test_a(): pass\n")
    assert len(_passed_over(tmp_path)) == 1
