"""Words in every tracked file: a reference document is cited by its title and section (e.g.
"Cross-voltage-domain Energy-optimized Tapered Buffers, sec. 2.1, eq. 5"), never by the number of
the file it came in; a limit is the specification's (the library's, the driver spec's, the kit's
rule), never an issue's or a brief's.  `git grep` over the tracked files finds either; the same
function is shown to catch each banned phrase planted in a copy (tests/damage/words.py), and to
pass its allowed twin."""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from damage import words

ROOT = Path(__file__).resolve().parent.parent

# a reference cited by its file's number (a seed document, e.g. the third one, or its hashed name)
CITATION = r"(paper|file|seed|document) 00[0-9]\b|00[0-9]_[0-9a-f]{16}"
# a limit given to whoever asked for it instead of the specification that defines it
ATTRIBUTION = (r"the (issue|brief|lead|CEO)'s|the (issue|brief) asks|issue [0-9]+'s ([a-z]+ )?figure"
               r"|issue [0-9]+ asks|(as|where) the issue|figures? of issue [0-9]+|of the (brief)")


def banned_words(repo: Path) -> list[str]:
    """``path:line:text`` of every line of a file tracked in the git work tree ``repo`` that
    matches CITATION or ATTRIBUTION (any case)."""
    p = subprocess.run(["git", "grep", "-nIiE", "-e", CITATION, "-e", ATTRIBUTION], cwd=repo,
                       capture_output=True, text=True)
    if p.returncode not in (0, 1):                  # 1: nothing found
        raise RuntimeError(f"git grep failed ({p.returncode}) in {repo}: {p.stderr}")
    return p.stdout.splitlines()


def _tracked_copy(tmp_path: Path, phrase: str) -> Path:
    """A git work tree holding one tracked file with ``phrase`` planted in it, and one without."""
    repo = tmp_path / "repo"
    words.plant(repo, phrase, "docs/planted.md")
    (repo / "clean.py").write_text('"""Nothing to see."""\n')
    for args in (["init", "-q"], ["add", "."]):
        subprocess.run(["git", *args], cwd=repo, check=True, capture_output=True)
    return repo


def test_no_tracked_file_cites_by_file_number_or_gives_a_limit_to_an_issue():
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert "taperloop/tech.py" in files.split() and len(files.split()) > 50
    hits = banned_words(ROOT)
    assert not hits, "cite by title and section; a limit is the specification's:\n" + "\n".join(hits)


@pytest.mark.parametrize("banned, twin", words.CITATIONS + words.ATTRIBUTIONS)
def test_the_scan_catches_a_planted_phrase_and_passes_its_twin(tmp_path, banned, twin):
    hits = banned_words(_tracked_copy(tmp_path / "banned", banned))
    assert [h.split(":")[0] for h in hits] == ["docs/planted.md"], hits
    assert banned in hits[0]
    assert banned_words(_tracked_copy(tmp_path / "twin", twin)) == []


def test_the_scan_reads_only_tracked_files(tmp_path):
    """A planted file left untracked is not the repository's: the scan does not read it."""
    repo = _tracked_copy(tmp_path, "nothing banned")
    words.plant(repo, words.CITATIONS[0][0], "untracked.md")
    assert banned_words(repo) == []
