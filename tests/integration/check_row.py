#!/usr/bin/python3
"""Every lab's reference slice, side by side in one row, is kit-DRC clean:
different slices abut as well as copies of one.

    check_row.py --builder BUILD/apstep-build --out DIR

Prints 'N passed, N failed'; exit 1 on failure.
"""
import argparse
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.klayout.drc import run_drc  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--builder", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    sources = sorted(glob.glob(os.path.join(ROOT, "labs", "*", "*.symlay")))
    os.makedirs(a.out, exist_ok=True)
    row = os.path.join(a.out, "apstep_row.gds")
    results = [("at least two lab slices to abut", len(sources) >= 2, "%d sources" % len(sources))]
    b = subprocess.run([a.builder] + sources + ["--templates", os.path.join(ROOT, "templates"),
                        "--gds", os.path.join(a.out, "apstep_lib.gds"), "--row-gds", row,
                        "--row-name", "apstep_row"], capture_output=True, text=True)
    results.append(("build the row of %d lab slices" % len(sources), b.returncode == 0, b.stderr.strip()))
    if b.returncode == 0:
        d = run_drc(row, "apstep_row", os.path.join(a.out, "drc"))
        results.append(("kit DRC of the row is zero", d["clean"],
                        "%d violation(s): %s" % (d["total"], d["rules"])))
    for name, ok, detail in results:
        print("%s  %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else "\n      %s" % detail))
    passed = sum(1 for r in results if r[1])
    print("%d passed, %d failed" % (passed, len(results) - passed))
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
