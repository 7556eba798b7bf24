"""Deliberate test bugs in a Verilog behavioural model: each function plants one fault into a COPY
of a module's text (a generated driver's ``<cell>.v``) that the functional check against the
extracted cell exists to catch -- one output's function inverted, or its assignment removed.

Each takes the text and returns the damaged text.  A function that finds nothing to damage (no
assignment of the output, or more than one) raises ValueError naming what it looked for."""
from __future__ import annotations

import re


def _assignment(text: str, output: str) -> re.Match:
    """The one ``assign <output> = <expression>;`` of the text."""
    hits = list(re.finditer(rf"^([ \t]*assign[ \t]+{re.escape(output)}[ \t]*=[ \t]*)(.+?)([ \t]*;)", text, re.M))
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} assignments of {output} in the Verilog text, not one")
    return hits[0]


def invert_function(text: str, output: str) -> str:
    """Deliberate test bug: an output of the opposite function.  The text with ``output``'s
    expression inverted: ``assign Y = ~A;`` becomes ``assign Y = ~(~A);``; everything else as
    it was."""
    m = _assignment(text, output)
    return text[:m.start(2)] + f"~({m.group(2)})" + text[m.end(2):]


def remove_assignment(text: str, output: str) -> str:
    """Deliberate test bug: an output never driven.  The text without ``output``'s assignment
    line (the output is declared and never driven)."""
    m = _assignment(text, output)
    end = text.find("\n", m.end())
    return text[:m.start()] + (text[end + 1:] if end >= 0 else "")
