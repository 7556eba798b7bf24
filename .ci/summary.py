"""Print a table of every test in one or more JUnit XML files: verdict and time, by file, slowest first.

Exit 1 when a file is missing or does not parse, when no check is in them, or when any check failed
or was skipped (nothing is skipped in this project: a skip is a check that did not run)."""
import sys
import xml.etree.ElementTree as ET


def read(paths):
    rows = []
    for f in paths:
        for tc in ET.parse(f).getroot().iter("testcase"):
            verdict = "pass"
            for tag in ("failure", "error"):
                if tc.find(tag) is not None:
                    verdict = "FAIL"
            if tc.find("skipped") is not None:
                verdict = "skip"
            rows.append((tc.get("classname", ""), tc.get("name", ""), verdict, float(tc.get("time", 0))))
    return rows


def table(rows):
    by_file = {}
    for c, n, v, t in rows:
        by_file.setdefault(c, []).append((n, v, t))
    out = [f"\n{'check':<80} {'verdict':>7} {'time (s)':>9}", "-" * 98]
    for c in sorted(by_file, key=lambda c: -sum(t for _, _, t in by_file[c])):
        for n, v, t in by_file[c]:
            out.append(f"{(c.split('.')[-1] + '::' + n)[:80]:<80} {v:>7} {t:9.1f}")
    out += ["-" * 98,
            f"{len(rows)} checks, {sum(r[2] == 'pass' for r in rows)} passed, "
            f"{sum(r[2] == 'FAIL' for r in rows)} failed, {sum(r[2] == 'skip' for r in rows)} skipped; "
            f"{sum(r[3] for r in rows):.0f} s of test time"]
    return "\n".join(out)


def main(paths):
    if not paths:
        print("summary: no JUnit file named", file=sys.stderr)
        return 1
    try:
        rows = read(paths)
    except (OSError, ET.ParseError, ValueError) as e:
        print(f"summary: cannot read the checks' results: {e}", file=sys.stderr)
        return 1
    print(table(rows))
    if not rows:
        print("summary: no check ran", file=sys.stderr)
        return 1
    return 0 if all(r[2] == "pass" for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
