"""The EDA tools the project calls, where each comes from, and a clear failure when one is missing.

``.ci/run`` asks this module which Debian packages to install (``python3 -m taperloop.tools
--apt``) before it runs the tests; a test that needs a tool calls ``require`` and fails, naming the
tool and how it is installed, instead of skipping.  Standard library only (CI calls it before
the project's virtual environment exists).
"""
from __future__ import annotations

import shutil
import sys

# tool on PATH -> (Debian package that provides it, or None; what it is used for)
TOOLS = {
    "ngspice": ("ngspice", "every simulation"),
    "magic": (None, "the second extractor (Magic); not packaged by Debian: it comes with the EDA tools "
                    "of this kind of machine"),
    "netgen": ("netgen-lvs", "netgen LVS (kit set-up files)"),
    "klayout": ("klayout", "KLayout (the kit's DRC/LVS decks run through $PYTHON_EXE's klayout module)"),
    "openroad": (None, "OpenROAD (the block flow, LEF checks); not packaged by Debian: it comes with "
                       "OpenROAD-flow-scripts at $FLOW_HOME"),
    "sta": ("opensta", "OpenSTA (Liberty reads, block timing)"),
    "yosys": ("yosys", "Yosys (the flow's synthesis steps)"),
}


class ToolMissing(RuntimeError):
    pass


def how(tool: str) -> str:
    pkg, what = TOOLS[tool]
    return (f".ci/run installs it with `apt-get install {pkg}`" if pkg else
            f".ci/run cannot install it ({what.split('; ', 1)[-1]})")


def require(tool: str) -> str:
    """The tool's path on PATH; a ToolMissing error naming it and how it is installed otherwise."""
    if tool not in TOOLS:
        raise ToolMissing(f"{tool!r} is not one of the tools the project uses: {', '.join(TOOLS)}")
    path = shutil.which(tool)
    if not path:
        raise ToolMissing(f"{tool} ({TOOLS[tool][1].split(';')[0]}) is not on PATH: {how(tool)}")
    return path


def missing() -> list[str]:
    return [t for t in TOOLS if not shutil.which(t)]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    gone = missing()
    if "--apt" in argv:                       # the Debian packages that would bring the missing tools
        print(" ".join(sorted({TOOLS[t][0] for t in gone if TOOLS[t][0]})))
        return 0
    for t in TOOLS:
        print(f"{t:<9} {shutil.which(t) or 'MISSING: ' + how(t)}")
    return 1 if gone else 0


if __name__ == "__main__":
    sys.exit(main())
