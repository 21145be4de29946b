#!/usr/bin/python3
"""Damaged copies of a library row cell fail the kit's DRC or LVS, as the lab
cells' do (test_damage_lab1.py), with the same damage scripts (tests/cases/damage):

  a Metal1 spacing cut below M1_b          -> DRC reports M1.b
  every contact of one gate head removed   -> LVS mismatch (DRC clean)
  two devices' gates swapped in the source -> LVS mismatch (DRC clean): the
                                              generator builds and routes the
                                              crossed cell a student would draw

    test_damage_rowcell.py --source cells/C/C.symlay --swap MN1,MN2 --builder B --out DIR
Prints 'N passed, N failed'.
"""
import argparse
import concurrent.futures as cf
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.klayout.drc import run_drc  # noqa: E402
from flow.klayout.lvs import run_lvs  # noqa: E402

DAMAGE = os.path.join(ROOT, "tests", "cases", "damage")
PY = sys.executable


def run(cmd):
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("%s failed (%d): %s" % (" ".join(cmd), p.returncode, (p.stdout + p.stderr)[-800:]))
    return p.stdout


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--source", required=True)
    ap.add_argument("--swap", required=True, help="two devices whose gates are swapped, A,B")
    ap.add_argument("--builder", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    cell = os.path.splitext(os.path.basename(a.source))[0]
    cdl = os.path.splitext(a.source)[0] + ".cdl"
    os.makedirs(a.out, exist_ok=True)

    def build(src, gds):
        run([a.builder, src, "--templates", os.path.join(ROOT, "templates"), "--gds", gds])

    ref = os.path.join(a.out, cell + ".gds")
    build(a.source, ref)
    copies = {"pristine": ref}
    copies["spacing"] = os.path.join(a.out, "spacing_cut.gds")
    run([PY, os.path.join(DAMAGE, "spacing_cut.py"), "--cell", cell, ref, copies["spacing"]])
    copies["contact"] = os.path.join(a.out, "remove_contact.gds")
    run([PY, os.path.join(DAMAGE, "remove_contact.py"), "--cell", cell, "--index", "0", ref, copies["contact"]])
    swapped = os.path.join(a.out, "gates_swapped.symlay")
    da, db = a.swap.split(",")
    run([PY, os.path.join(DAMAGE, "swap_gates_in_source.py"), a.source, swapped, "--a", da, "--b", db])
    copies["swap"] = os.path.join(a.out, "gates_swapped.gds")
    build(swapped, copies["swap"])

    def checks(gds, out):
        return run_drc(gds, cell, out + "_drc"), run_lvs(gds, cell, cdl, out + "_lvs")

    with cf.ThreadPoolExecutor(max_workers=min(4, os.cpu_count() or 2)) as pool:
        futs = {k: pool.submit(checks, g, os.path.join(a.out, k)) for k, g in copies.items()}
        res = {k: f.result() for k, f in futs.items()}

    results = []
    d, lv = res["pristine"]
    results.append(("pristine %s: DRC zero" % cell, d["clean"], d["rules"]))
    results.append(("pristine %s: LVS match" % cell, lv["match"], lv.get("problems")))
    d, lv = res["spacing"]
    results.append(("a Metal1 spacing cut below M1_b is caught by DRC rule M1.b", "M1.b" in d["rules"], d["rules"]))
    d, lv = res["contact"]
    results.append(("a gate head with its contact removed: DRC clean (only LVS can see it)", d["clean"], d["rules"]))
    results.append(("a gate head with its contact removed is caught by LVS", not lv["match"], lv.get("problems")))
    d, lv = res["swap"]
    results.append(("gates of %s and %s swapped: DRC clean" % (da, db), d["clean"], d["rules"]))
    results.append(("gates of %s and %s swapped are caught by LVS" % (da, db), not lv["match"], lv.get("problems")))
    for name, ok, detail in results:
        print("%s  %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else "\n      %s" % (detail,)))
    passed = sum(1 for r in results if r[1])
    print("%d passed, %d failed" % (passed, len(results) - passed))
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
