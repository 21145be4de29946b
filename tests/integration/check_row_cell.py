#!/usr/bin/python3
"""A library row cell, built from its source, is clean in the kit's DRC alone
and abutted among the kit's own cells (flow/klayout/row_abutment.py), and
matches its hand-written CDL in the kit's LVS.

    check_row_cell.py --source cells/C/C.symlay --builder BUILD/apstep-build --out DIR [--damage-shift]

--damage-shift proves the abutment check: the cell's drawing is moved 0.3 um
left inside its unchanged outline (a cell whose origin is off), which the
lone-cell DRC cannot see; the test passes only if the abutment DRC fails.

Prints 'N passed, N failed'; exit 1 on failure.
"""
import argparse
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.klayout.drc import run_drc  # noqa: E402
from flow.klayout.lvs import run_lvs  # noqa: E402
from flow.klayout import row_abutment  # noqa: E402
sys.path.insert(0, ROOT)
from flow import kit  # noqa: E402

PR_BOUNDARY = kit.layer("prBoundary.boundary")


def shift_drawing(gds, cell, out, dx_um):
    """Move every shape of `cell` except its outline by dx_um."""
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    t = db.DTrans(dx_um, 0.0)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) == PR_BOUNDARY:
            continue
        c.shapes(li).transform(t)
    ly.write(out)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--source", required=True)
    ap.add_argument("--builder", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--damage-shift", action="store_true")
    a = ap.parse_args()
    cell = os.path.splitext(os.path.basename(a.source))[0]
    cdl = os.path.splitext(a.source)[0] + ".cdl"
    os.makedirs(a.out, exist_ok=True)
    gds = os.path.join(a.out, cell + ".gds")
    results = []
    b = subprocess.run([a.builder, a.source, "--templates", os.path.join(ROOT, "templates"), "--gds", gds],
                       capture_output=True, text=True)
    results.append(("build " + cell, b.returncode == 0, (b.stdout + b.stderr).strip()))
    if b.returncode == 0 and a.damage_shift:
        bad = os.path.join(a.out, cell + "_shifted.gds")
        shift_drawing(gds, cell, bad, -0.3)
        d = run_drc(bad, cell, os.path.join(a.out, "drc_shifted"))
        results.append(("the shifted cell alone is still DRC clean (the fault is one of abutment)", d["clean"],
                        "%d violation(s): %s" % (d["total"], list(d["rules"]))))
        abut = os.path.join(a.out, cell + "_shifted_abut.gds")
        row_abutment.build(bad, cell, abut)
        d = run_drc(abut, cell + "_abut", os.path.join(a.out, "drc_shifted_abut"))
        results.append(("the abutment DRC catches the cell drawn 0.3 um off its outline", not d["clean"] and d["total"] > 0,
                        "abutment DRC found nothing"))
    elif b.returncode == 0:
        d = run_drc(gds, cell, os.path.join(a.out, "drc"))
        results.append(("kit DRC of %s alone is zero" % cell, d["clean"],
                        "%d violation(s): %s" % (d["total"], list(d["rules"]))))
        abut = os.path.join(a.out, cell + "_abut.gds")
        info = row_abutment.build(gds, cell, abut)
        d = run_drc(abut, info["top"], os.path.join(a.out, "drc_abut"))
        results.append(("kit DRC of %s among kit cells (sides, above, below, itself, mirrored, flipped) is zero" % cell,
                        d["clean"], "%d violation(s): %s" % (d["total"], list(d["rules"]))))
        lv = run_lvs(gds, cell, cdl, os.path.join(a.out, "lvs"))
        results.append(("kit LVS of %s matches %s" % (cell, os.path.basename(cdl)), lv["match"],
                        "; ".join(map(str, lv.get("problems", [])[:3]))))
    passed = sum(1 for r in results if r[1])
    for name, ok, detail in results:
        print("%s  %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else "\n      " + detail))
    print("%d passed, %d failed" % (passed, len(results) - passed))
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
