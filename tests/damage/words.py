"""Planted words: a file that cites a reference document by its file number, or gives a limit to
an issue or a brief instead of the specification that defines it.  Each phrase is joined from
parts here, so that this file itself holds none of them whole."""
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
    ("issue 4" + "'s figure", "the library specification's figure"),
    ("Issue 4" + "'s area figure", "the library specification's area figure"),
    ("where the " + "issue asks every shifter to flip", "where the specification has every shifter flip"),
    ("as the " + "issue says", "as the specification says"),
    ("issue 4 " + "asks", "see issue 4"),
    ("figures of " + "issue 4", "figures of the library's specification"),
    ("of the " + "brief not built", "of the specification not built"),
]


def plant(folder: Path, phrase: str, name: str = "planted.md") -> Path:
    """A file ``name`` in ``folder`` whose one line holds ``phrase``."""
    p = Path(folder) / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(f"A figure: see {phrase}.\n")
    return p
