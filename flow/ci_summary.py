#!/usr/bin/python3
"""The closing summary of a test run: per cell and per check, pass or fail
and the time taken, the ten longest tests, the whole run's time, the count, then
the stated targets not yet met.

    ci_summary.py JUNIT.xml [--wall SECONDS] [--targets DIR]

Reads ctest's JUnit output. Test names are '<kind>.<check>[.<cell>]'; tests
that name a cell are grouped under it, the rest under 'all cells'. Prints a
closing line 'N passed, N failed' (a skipped test, or one that did not run, is
counted as failed: a test that cannot run fails), then the rows of the targets
list (reports/targets/*.json, flow/targets.py) not met. Exit 1 when any test
failed or none ran, or when the targets list cannot be read (the file named);
rows not met are printed, not a failure of the run.
"""
import argparse
import os
import re
import sys
import xml.etree.ElementTree as ET

from flow import targets as tg  # noqa: E402

CELL = re.compile(r"(apstep_[a-z0-9_]+)")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("junit")
    ap.add_argument("--wall", type=float)
    ap.add_argument("--targets", default=tg.DEFAULT_DIR)
    ap.add_argument("--longest", type=int, default=10)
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
        skipped = tc.find("skipped") is not None or tc.get("status") in ("notrun", "disabled")
        m = CELL.search(name)
        cell = m.group(1) if m else "all cells"
        check = name.replace("." + cell, "").replace(cell, "").strip(".") if m else name
        rows.append((cell, check, "SKIPPED" if skipped and not failed else ("FAIL" if failed else "pass"),
                     float(tc.get("time", 0) or 0), name))
    rows.sort(key=lambda r: (r[0] == "all cells", r[0], r[1]))
    w0 = max([len(r[0]) for r in rows] + [4])
    w1 = max([len(r[1]) for r in rows] + [5])
    print("\n%-*s  %-*s  %-7s  %8s" % (w0, "cell", w1, "check", "result", "time"))
    print("-" * (w0 + w1 + 21))
    for cell, check, res, t, _ in rows:
        print("%-*s  %-*s  %-7s  %7.1fs" % (w0, cell, w1, check, res, t))
    longest = sorted(rows, key=lambda r: -r[3])[:a.longest]
    if longest:
        print("\nthe %d longest tests (sum of all: %.0f s):" % (len(longest), sum(r[3] for r in rows)))
        for r in longest:
            print("  %7.1fs  %s" % (r[3], r[4]))
    passed = sum(1 for r in rows if r[2] == "pass")
    failed = sum(1 for r in rows if r[2] == "FAIL")
    skipped = sum(1 for r in rows if r[2] == "SKIPPED")
    if a.wall is not None:
        try:       # the wall time means little without the machine's load beside it
            with open("/proc/loadavg") as f:
                load = " ".join(f.read().split()[:3])
        except OSError:
            load = "unknown"
        print("whole run: %.0f s on %d of %d CPUs (load average at the end %s)"
              % (a.wall, len(os.sched_getaffinity(0)), os.cpu_count() or 0, load))
    print("%d passed, %d failed%s" % (passed, failed + skipped,
                                      " (%d of them skipped or not run: a test that cannot run fails)" % skipped
                                      if skipped else ""))
    rc = 0 if failed + skipped == 0 and passed > 0 else 1
    try:
        print("\n".join(tg.unmet_lines(tg.load_all(a.targets))))
    except tg.TargetsError as e:
        print("targets list unreadable: %s" % e)
        rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
