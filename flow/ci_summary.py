#!/usr/bin/python3
"""The closing summary of a test run: per cell and per check, pass or fail
and the time taken, then the whole run's time.

    ci_summary.py JUNIT.xml [--wall SECONDS]

Reads ctest's JUnit output. Test names are '<kind>.<check>[.<cell>]'; tests
that name a cell are grouped under it, the rest under 'all cells'. Prints a
closing line 'N passed, N failed'; exit 1 when any test failed or none ran.
"""
import argparse
import re
import sys
import xml.etree.ElementTree as ET

CELL = re.compile(r"(apstep_[a-z0-9_]+)")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("junit")
    ap.add_argument("--wall", type=float)
    a = ap.parse_args()
    try:
        root = ET.parse(a.junit).getroot()
    except (OSError, ET.ParseError) as e:
        print("ci_summary: cannot read %s: %s" % (a.junit, e))
        print("0 passed, 1 failed")
        return 1
    rows = []
    for tc in root.iter("testcase"):
        name = tc.get("name", "?")
        failed = tc.find("failure") is not None or tc.find("error") is not None or tc.get("status") == "fail"
        skipped = tc.find("skipped") is not None
        m = CELL.search(name)
        cell = m.group(1) if m else "all cells"
        check = name.replace("." + cell, "").replace(cell, "").strip(".") if m else name
        rows.append((cell, check, "skipped" if skipped else ("FAIL" if failed else "pass"),
                     float(tc.get("time", 0) or 0)))
    rows.sort(key=lambda r: (r[0] == "all cells", r[0], r[1]))
    w0 = max([len(r[0]) for r in rows] + [4])
    w1 = max([len(r[1]) for r in rows] + [5])
    print("\n%-*s  %-*s  %-7s  %8s" % (w0, "cell", w1, "check", "result", "time"))
    print("-" * (w0 + w1 + 21))
    for cell, check, res, t in rows:
        print("%-*s  %-*s  %-7s  %7.1fs" % (w0, cell, w1, check, res, t))
    passed = sum(1 for r in rows if r[2] == "pass")
    failed = sum(1 for r in rows if r[2] == "FAIL")
    if a.wall is not None:
        print("whole run: %.0f s" % a.wall)
    print("%d passed, %d failed" % (passed, failed))
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
