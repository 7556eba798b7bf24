"""Print a table of every test in one or more JUnit XML files: verdict and time, by file, slowest first."""
import sys
import xml.etree.ElementTree as ET

rows = []
for tc in (t for f in sys.argv[1:] for t in ET.parse(f).getroot().iter("testcase")):
    verdict = "pass"
    for tag in ("failure", "error"):
        if tc.find(tag) is not None:
            verdict = "FAIL"
    if tc.find("skipped") is not None:
        verdict = "skip"
    rows.append((tc.get("classname", ""), tc.get("name", ""), verdict, float(tc.get("time", 0))))
by_file = {}
for c, n, v, t in rows:
    by_file.setdefault(c, []).append((n, v, t))
print(f"\n{'check':<80} {'verdict':>7} {'time (s)':>9}")
print("-" * 98)
for c in sorted(by_file, key=lambda c: -sum(t for _, _, t in by_file[c])):
    for n, v, t in by_file[c]:
        print(f"{(c.split('.')[-1] + '::' + n)[:80]:<80} {v:>7} {t:9.1f}")
tot = sum(r[3] for r in rows)
print("-" * 98)
print(f"{len(rows)} checks, {sum(r[2] == 'pass' for r in rows)} passed, {sum(r[2] == 'FAIL' for r in rows)} failed, "
      f"{sum(r[2] == 'skip' for r in rows)} skipped; {tot:.0f} s of test time")
