#!/usr/bin/python3
"""Damaged copies of the lab 1 reference fail the kit's DRC or LVS.

Each damage is applied by a script in tests/cases/damage/ to the slice built
from source; the test asserts the pristine slice passes (so a failure below is
the damage's doing) and each damaged copy is caught by the check it targets:

  spacing cut below M1_b            -> DRC reports M1.b
  the only contact of a gate removed -> LVS mismatch
  the cross-coupled gates swapped    -> LVS mismatch (DRC stays clean; KLayout's
                                       compare crashes on it, netgen gives the verdict)
  ThickGateOx cut from one HV PMOS   -> DRC (TGO rules) and LVS (device type)

Usage: test_damage_lab1.py --builder BUILD/apstep-build --out DIR
Prints 'N passed, N failed'.
"""
import argparse
import concurrent.futures as cf
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.klayout.drc import run_drc  # noqa: E402
from flow.klayout.lvs import run_lvs  # noqa: E402
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.netgen.lvs_netgen import run_netgen_lvs  # noqa: E402

LAB = os.path.join(ROOT, "labs", "lab1_cross_coupled")
CELL = "apstep_ls_cc6t"
SRC = os.path.join(LAB, CELL + ".symlay")
CDL = os.path.join(LAB, CELL + ".cdl")
DAMAGE = os.path.join(ROOT, "tests", "cases", "damage")
PY = sys.executable


def run(cmd):
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("%s failed (%d): %s" % (" ".join(cmd), p.returncode, (p.stdout + p.stderr)[-800:]))
    return p.stdout


def build(builder, src, gds):
    run([builder, src, "--templates", os.path.join(ROOT, "templates"), "--gds", gds])


def checks(gds, out):
    d = run_drc(gds, CELL, out + "_drc")
    lv = run_lvs(gds, CELL, CDL, out + "_lvs")
    return d, lv


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--builder", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    ref = os.path.join(a.out, CELL + ".gds")
    build(a.builder, SRC, ref)

    # Damaged copies.
    copies = {}
    copies["spacing"] = os.path.join(a.out, "spacing_cut.gds")
    run([PY, os.path.join(DAMAGE, "spacing_cut.py"), "--cell", CELL, ref, copies["spacing"]])
    copies["contact"] = os.path.join(a.out, "remove_contact.gds")
    # The gate contact of MP2 (gate column 81, x = 40.5 um): its only contact.
    info = json.loads(run([PY, os.path.join(DAMAGE, "remove_contact.py"), "--cell", CELL, "--near", "40.5,16.0",
                           ref, copies["contact"]]))
    swapped_src = os.path.join(a.out, "gates_swapped.symlay")
    run([PY, os.path.join(DAMAGE, "swap_gates_in_source.py"), SRC, swapped_src, "--a", "MP1", "--b", "MP2"])
    copies["swap"] = os.path.join(a.out, "gates_swapped.gds")
    build(a.builder, swapped_src, copies["swap"])
    copies["tgo"] = os.path.join(a.out, "tgo_cut.gds")
    run([PY, os.path.join(DAMAGE, "remove_layer_over_device.py"), "--cell", CELL, "--near", "36.5,15.0",
         ref, copies["tgo"]])

    jobs = {"pristine": ref, **copies}
    with cf.ThreadPoolExecutor(max_workers=min(5, os.cpu_count() or 2)) as pool:
        futs = {k: pool.submit(checks, g, os.path.join(a.out, k)) for k, g in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}

    results = []

    def expect(name, ok, detail):
        results.append((name, bool(ok), detail))

    d, lv = res["pristine"]
    expect("pristine slice: DRC zero", d["clean"], d["rules"])
    expect("pristine slice: LVS match", lv["match"], lv.get("problems"))
    # The second LVS route (used when KLayout's compare crashes) must tell a
    # match from a mismatch by itself.
    ng = run_netgen_lvs(ref, CELL, CDL, os.path.join(a.out, "pristine_netgen"))
    expect("pristine slice: Magic+netgen LVS match", ng["match"], ng["problems"])
    ng = run_netgen_lvs(copies["swap"], CELL, CDL, os.path.join(a.out, "swap_netgen"))
    expect("swapped gates: Magic+netgen LVS mismatch", not ng["match"], ng["verdict"])
    d, lv = res["spacing"]
    expect("spacing cut below M1_b is caught by DRC rule M1.b", "M1.b" in d["rules"], d["rules"])
    d, lv = res["contact"]
    expect("removed gate contact (%d Cont) is caught by LVS" % len(info["removed_cont"]), not lv["match"], lv.get("problems"))
    d, lv = res["swap"]
    expect("swapped cross-coupled gates: DRC still zero (only LVS can see it)", d["clean"], d["rules"])
    expect("swapped cross-coupled gates are caught by LVS", not lv["match"], lv.get("problems"))
    d, lv = res["tgo"]
    expect("ThickGateOx cut from MP1 is caught by DRC", not d["clean"], d["rules"])
    expect("ThickGateOx cut from MP1 is caught by LVS", not lv["match"], lv.get("problems"))

    for name, ok, detail in results:
        print("%s  %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else "\n      %s" % (detail,)))
    passed = sum(1 for r in results if r[1])
    print("%d passed, %d failed" % (passed, len(results) - passed))
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
