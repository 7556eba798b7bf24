"""Words in every tracked file (code, tests, reports, docs, UNMET.md, `.ci/`, the Makefile,
pyproject.toml, the views): a reference document is cited by its title and section (e.g.
"Cross-voltage-domain Energy-optimized Tapered Buffers, sec. 2.1, eq. 5"), never by the number of
the file it came in; a limit is the specification's (the library's, the driver spec's, the kit's
rule), never an issue's or a brief's; no issue is cited by its number, in any form (the word, an
optional '#', 'no.' or hyphen, then digits), since the specification or the test holds what it
meant; no file says a person did what a program did.  `git grep` over the tracked files finds any
of them; the same function is shown to catch each banned phrase planted in a copy
(tests/damage/words.py), to pass its allowed twin, and to read every kind of tracked file."""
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
# an issue cited by its number ('issues' with no number is an ordinary word)
ISSUE_NUMBER = r"\bissues?[- ]?(#|no\.? ?|number )?[0-9]+"
# a person said to have done what a program or a test did
PERSON = (r"\b(a person|by hand|manually) (labelled|checked|verified|reviewed|measured)"
          r"|\b(labelled|checked|verified|reviewed|measured) (by hand|manually)\b")
PATTERNS = (CITATION, ATTRIBUTION, ISSUE_NUMBER, PERSON)


def banned_words(repo: Path) -> list[str]:
    """``path:line:text`` of every line of a file tracked in the git work tree ``repo`` that
    matches one of PATTERNS (any case)."""
    p = subprocess.run(["git", "grep", "-nIiE", *(a for pat in PATTERNS for a in ("-e", pat))], cwd=repo,
                       capture_output=True, text=True)
    if p.returncode not in (0, 1):                  # 1: nothing found
        raise RuntimeError(f"git grep failed ({p.returncode}) in {repo}: {p.stderr}")
    return p.stdout.splitlines()


# kinds of tracked file the scan must read besides code and prose (CI, build, packaging, views)
OTHER_KINDS = (".ci/run", "Makefile", "pyproject.toml", "lib/tl_tt_27C.lib")


def _tracked_copy(tmp_path: Path, phrase: str, names=("docs/planted.md",)) -> Path:
    """A git work tree holding tracked files ``names`` with ``phrase`` planted in each, and one
    file without it."""
    repo = tmp_path / "repo"
    for name in names:
        words.plant(repo, phrase, name)
    (repo / "clean.py").write_text('"""Nothing to see."""\n')
    for args in (["init", "-q"], ["add", "."]):
        subprocess.run(["git", *args], cwd=repo, check=True, capture_output=True)
    return repo


def test_no_tracked_file_cites_by_number_or_gives_a_limit_to_an_issue():
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert "taperloop/tech.py" in files and len(files) > 50
    assert set(OTHER_KINDS) <= set(files), sorted(set(OTHER_KINDS) - set(files))
    hits = banned_words(ROOT)
    assert not hits, ("cite by title and section or name the test; a limit is the specification's; "
                      "say what was run:\n" + "\n".join(hits))


@pytest.mark.parametrize("banned, twin", words.CITATIONS + words.ATTRIBUTIONS + words.ISSUE_NUMBERS + words.PERSONS)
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


def test_the_scan_reads_ci_build_packaging_and_view_files(tmp_path):
    """An issue number planted in `.ci/run`, the Makefile, pyproject.toml and a Liberty view is
    found in each."""
    repo = _tracked_copy(tmp_path, words.ISSUE_NUMBERS[0][0], OTHER_KINDS)
    assert sorted(h.split(":")[0] for h in banned_words(repo)) == sorted(OTHER_KINDS)


def test_the_plant_refuses_nothing_to_plant_and_an_existing_file(tmp_path):
    words.plant(tmp_path, "a phrase", "a.md")
    with pytest.raises(FileExistsError):
        words.plant(tmp_path, "another", "a.md")
    with pytest.raises(ValueError, match="no phrase"):
        words.plant(tmp_path, " ", "b.md")
