"""Deliberate test bug: planted words.  It writes a file holding a phrase the house rules ban from
every tracked file: a reference document cited by its file number, a limit given to an issue or a
brief instead of the specification that defines it, an issue cited by its number, or a person said
to have done what a program did.  Each phrase is joined from parts here, so that this file itself
holds none of them whole (the parts of an issue number split between the word and the number)."""
from __future__ import annotations

from pathlib import Path

# banned, each beside its twin: the allowed way to say the same thing
CITATIONS = [
    ("paper " + "000", "Cross-voltage-domain Energy-optimized Tapered Buffers, sec. 2.1, eq. 5"),
    ("file " + "000", "the reference paper's sec. 3"),
    ("Seed " + "003", "seed 42"),
    ("document " + "009", "document 10"),
    ("000_" + "0123456789abcdef", "000_" + "0123456789abcde"),      # 16 hex digits; 15 pass
]
ATTRIBUTIONS = [
    ("the " + "issue's limit", "the driver spec's limit"),
    ("the " + "brief asks for 5 minutes", "the library's specification: 5 minutes"),
    ("the " + "lead's window", "the driver spec's window"),
    ("the " + "CEO's figure", "the kit's rule"),
    ("issue" + " 4's figure", "the library specification's figure"),
    ("Issue" + " 4's area figure", "the library specification's area figure"),
    ("where the " + "issue asks every shifter to flip", "where the specification has every shifter flip"),
    ("as the " + "issue says", "as the specification says"),
    ("issue" + " 4 asks", "the library's specification asks"),
    ("figures of " + "issue" + " 4", "figures of the library's specification"),
    ("of the " + "brief not built", "of the specification not built"),
]
# an issue cited by its number, in every form seen in the project; the twins cite the
# specification or the test that holds the evidence, or say "issues" with no number
ISSUE_NUMBERS = [
    ("issue" + " 12", "the driver spec"),
    ("(issue" + " 12: limits by count)", "(limits by count: tests/test_size.py)"),
    ("Issue" + " 6's acceptance in CI", "The driver spec's cases in CI"),
    ("issues" + " 5 and 12", "the driver spec's inputs (tests/test_size_input.py)"),
    ("the loop (issue" + " 24)", "the loop (tests/test_handover.py)"),
    ("issue" + " #3", "the library's specification"),
    ("see issue" + " 4", "see the driver spec"),
    ("issue" + "#27", "the specification's CI limit"),
    ("Issue" + "-15", "lib/tl_tt_27C.lib"),
    ("issue" + " no. 18", "reports/kit_compare.md"),
    ("open issues" + " 19, 20", "open issues: none"),
]
# a person said to have done what a program did
PERSONS = [
    ("checked " + "by hand", "checked by tests/test_lef.py"),
    ("by hand " + "measured", "measured by make bench"),
    ("manually " + "verified", "compared by the kit LVS"),
    ("a person " + "labelled", "the script labelled"),
]


def plant(folder: Path, phrase: str, name: str = "planted.md") -> Path:
    """A new file ``name`` in ``folder`` whose one line holds ``phrase``; raises when there is no
    phrase to plant or the file exists already (nothing is overwritten)."""
    if not phrase.strip():
        raise ValueError("no phrase to plant")
    p = Path(folder) / name
    if p.exists():
        raise FileExistsError(f"{p} exists: a phrase is planted in a new file only")
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(f"A figure: see {phrase}.\n")
    return p
