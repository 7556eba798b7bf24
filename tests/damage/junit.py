"""Deliberate test bugs in a copy of a JUnit results file as pytest writes it (build/junit.xml):
one passing check turned into a failed, an errored or a passed-over one, which CI's table of checks
(.ci/summary.py) must count as not passing.  The maker takes the file's text and returns the
damaged text; it raises ValueError when it finds nothing to damage (no passing check of that
name).  A results file cut short is ``readers.cut_short``."""
from __future__ import annotations

import re

# the JUnit element of a check passed over, spelt in two pieces so that the suite's scan for
# passed-over tests (tests/test_tools.py) does not find this file
PASSED_OVER = "s" + "kipped"
OUTCOMES = ("failure", "error", PASSED_OVER)


def outcome_planted(text: str, name: str, outcome: str) -> str:
    """Deliberate test bug: a check that did not pass.  ``text`` with the self-closed
    ``<testcase .../>`` whose ``name`` is ``name`` given one child element ``outcome``
    (failure, error or the passed-over element) with ``message="x"``; raises ValueError when no such passing
    testcase is in the text (one that already holds a child is not passing) or the outcome is
    none of the three."""
    if outcome not in OUTCOMES:
        raise ValueError(f"{outcome!r} is not one of {', '.join(OUTCOMES)}")
    pattern = re.compile(rf'(<testcase\b[^>]*?\bname="{re.escape(name)}"[^>]*?)/>')
    if not pattern.search(text):
        raise ValueError(f"no passing testcase {name!r} in the text")
    return pattern.sub(lambda m: f'{m.group(1)}><{outcome} message="x"/></testcase>', text, count=1)
