#!/usr/bin/python3
"""A lab's reference slice, built from source, passes the kit's checks.

    check_cell.py --source labs/LAB/CELL.symlay --builder BUILD/apstep-build --out DIR

Builds the cell and a 4-slice abutment array with apstep-build, then asserts:
kit DRC (run_drc.py --no_density, extra rules on) reports zero on the cell and
on the array, and kit LVS matches the lab's hand-written CDL. Prints a closing
'N passed, N failed' line; exit 1 on any failure.
"""
import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.klayout.drc import run_drc  # noqa: E402
from flow.klayout.lvs import run_lvs  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--source", required=True)
    ap.add_argument("--builder", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    cell = os.path.splitext(os.path.basename(a.source))[0]
    cdl = os.path.splitext(a.source)[0] + ".cdl"
    os.makedirs(a.out, exist_ok=True)
    gds = os.path.join(a.out, cell + ".gds")
    arr = os.path.join(a.out, cell + "_x4.gds")
    results = []

    b = subprocess.run([a.builder, a.source, "--templates", os.path.join(ROOT, "templates"), "--gds", gds,
                        "--array", "4", "--array-gds", arr], capture_output=True, text=True)
    results.append(("build " + cell, b.returncode == 0, (b.stdout + b.stderr).strip()))
    if b.returncode == 0:
        d = run_drc(gds, cell, os.path.join(a.out, "drc"))
        results.append(("kit DRC of %s is zero" % cell, d["clean"], "%d violation(s): %s" % (d["total"], list(d["rules"]))))
        d4 = run_drc(arr, cell + "_x4", os.path.join(a.out, "drc_x4"))
        results.append(("kit DRC of 4 abutted slices is zero", d4["clean"], "%d violation(s): %s" % (d4["total"], list(d4["rules"]))))
        lv = run_lvs(gds, cell, cdl, os.path.join(a.out, "lvs"))
        results.append(("kit LVS of %s matches %s" % (cell, os.path.basename(cdl)), lv["match"], "; ".join(map(str, lv.get("problems", [])[:3]))))
    passed = sum(1 for r in results if r[1])
    for name, ok, detail in results:
        print("%s  %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else "\n      " + detail))
    print("%d passed, %d failed" % (passed, len(results) - passed))
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
