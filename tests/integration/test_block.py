#!/usr/bin/python3
"""Tests of the apstep_edge block (issue 9), run by ctest (tests/integration/block.cmake).

    test_block.py flow   --root R --build B   `make block` into B: ORFS from Verilog to the
                                              merged GDS; the hooks of the recipe ran
    test_block.py checks --root R --build B   block_check.py on it: kit DRC 0, kit LVS (deep)
                                              match, check_power_grid VDD/VSS/IOVDD/VDDL, every
                                              apstep cell used, two-row cells on VSS rows with
                                              IOVDD cuts, VDDL cuts on every wide-range shifter,
                                              3.3 V and VDDL nets free of kit cells, OpenSTA
                                              paths through every level shifter at tt and ss
                                              with no warning about the apstep libraries
    test_block.py recipe --root R --build B   the README's recipe is, line for line, what the
                                              block's config.mk uses, and the flow log shows
                                              each of the recipe's hooks at work
"""
import argparse
import json
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.openroad import block_check as bc  # noqa: E402

HOOK_MARKS = {  # message of each hook in the ORFS logs
    "apstep_floorplan.tcl": "FLW-9131",
    "apstep_rows.tcl": "FLW-9112",
    "apstep_iovdd.tcl": "FLW-9105",
    "apstep_fill.tcl": "FLW-9121",
}


def make(root, build, target):
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    # BLOCK_CORES: mk/block.mk's default (2, CI's machine; more threads than free cores
    # made OpenROAD's global placement ten times slower here)
    cmd = ["make", "-C", root, target, "BLOCK_BUILD=" + build]
    print("+ " + " ".join(cmd), flush=True)
    return subprocess.call(cmd, env=env)


def results_dir(build):
    return os.path.join(build, "flow", "results", "ihp-sg13g2", "apstep_edge", "base")


def logs_text(build):
    d = os.path.join(build, "flow", "logs", "ihp-sg13g2", "apstep_edge", "base")
    text = ""
    for n in sorted(os.listdir(d)):
        if n.endswith(".log"):
            with open(os.path.join(d, n), errors="replace") as f:
                text += f.read()
    return text


def do_flow(a):
    rc = make(a.root, a.build, "block")
    gds = os.path.join(results_dir(a.build), "6_final.gds")
    if rc != 0 or not os.path.isfile(gds):
        print("FAIL: make block (rc %d), no %s" % (rc, gds))
        return 1
    with open(os.path.join(a.build, "flow_time.txt")) as f:
        print("flow time: " + f.read().strip())
    text = logs_text(a.build)
    bad = 0
    for hook, mark in HOOK_MARKS.items():
        lines = [ln for ln in text.splitlines() if mark in ln]
        print("%-22s %s" % (hook, lines[-1].strip() if lines else "NOT RUN"))
        bad += not lines
    # the design's own POST_FILLCELL_TCL (blocks/apstep_edge/edge_fill_note.tcl), kept by
    # apstep.mk, ran after apstep's
    mine = [ln for ln in text.splitlines() if "FLW-9141" in ln]
    print("%-22s %s" % ("edge_fill_note.tcl", mine[-1].strip() if mine else "NOT RUN"))
    bad += not mine
    for n in ("VDD", "VSS", "IOVDD", "VDDL"):
        if "All shapes on net %s are connected" % n not in text:
            print("FAIL: the flow's supply check did not report %s connected" % n)
            bad += 1
    return 1 if bad else 0


def do_checks(a):
    rc = make(a.root, a.build, "block-check")
    path = os.path.join(a.build, "check.json")
    if not os.path.isfile(path):
        failed = os.path.join(a.build, "check.error.json")   # a kit run that did not finish
        why = json.load(open(failed)).get("error") if os.path.isfile(failed) else "no failure file either"
        print("FAIL: no %s (rc %d): %s" % (path, rc, why))
        return 1
    with open(path) as f:
        r = json.load(f)
    st = r["stats"]
    print("cells: %s" % ", ".join("%s %d" % (k, v) for k, v in sorted(st["masters"].items()) if k.startswith("apstep")))
    print("supplies: %s" % st["pg"])
    print("DRC: %s  LVS: %s (%s)" % (r.get("drc", {}).get("total"), r.get("lvs", {}).get("match"),
                                    r.get("lvs", {}).get("engine")))
    s = r.get("sta", {})
    print("STA worst setup slack: %s; apstep warnings: %d" % (s.get("worst_setup"), len(s.get("apstep_warnings", []))))
    for w in s.get("apstep_warnings", []):
        print("  " + w)
    if r.get("drc", {}).get("rules"):
        for k, v in r["drc"]["rules"].items():
            print("  DRC %s: %d, first at %s" % (k, v["count"], v["first_um"]))
    # several apstep cells used more than once, each at least once (the issue)
    counts = [st["masters"].get(c, 0) for c in bc.APSTEP_CELLS]
    fails = list(r["failed"])
    if min(counts) < 1 or sum(1 for c in counts if c > 1) < 3:
        fails.append("apstep cell counts %s" % counts)
    for f_ in fails:
        print("FAIL " + f_)
    return 1 if fails or rc != 0 else 0


def readme_recipe(root):
    with open(os.path.join(root, "README.md")) as f:
        text = f.read()
    m = re.search(r"^## Row cells in your own ORFS design\n(.*?)(?=^## )", text, re.M | re.S)
    if not m:
        raise SystemExit("FAIL: README has no section 'Row cells in your own ORFS design'")
    sec = m.group(1)
    blocks = re.findall(r"```make\n(.*?)```", sec, re.S)
    if not blocks:
        raise SystemExit("FAIL: the README section has no ```make block")
    return sec, [ln.strip() for ln in blocks[0].splitlines() if ln.strip() and not ln.strip().startswith("#")]


def do_recipe(a):
    sec, lines = readme_recipe(a.root)
    with open(os.path.join(a.root, "blocks", "apstep_edge", "config.mk")) as f:
        cfg = f.read()
    m = re.search(r"# --- the apstep recipe.*?\n(.*?)# --- end of the recipe", cfg, re.S)
    if not m:
        print("FAIL: blocks/apstep_edge/config.mk has no recipe markers")
        return 1
    used = [ln.strip() for ln in m.group(1).splitlines() if ln.strip() and not ln.strip().startswith("#")]
    fails = []
    if used != lines:
        fails.append("config.mk recipe %r differs from the README's %r" % (used, lines))
    with open(os.path.join(a.root, "flow", "openroad", "apstep.mk")) as f:
        mk = f.read()
    exported = re.findall(r"^export\s+(\w+)", mk, re.M)
    for v in exported:
        if v not in sec:
            fails.append("apstep.mk sets %s, the README does not say so" % v)
    for hook in HOOK_MARKS:
        if hook not in sec:
            fails.append("the README does not name %s" % hook)
    # and the block really ran with them
    text = logs_text(a.build)
    for hook, mark in HOOK_MARKS.items():
        if mark not in text:
            fails.append("%s did not run in the block's flow" % hook)
    for v in exported:
        print("recipe variable %s" % v)
    for f_ in fails:
        print("FAIL " + f_)
    return 1 if fails else 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=("flow", "checks", "recipe"))
    ap.add_argument("--root", required=True)
    ap.add_argument("--build", required=True)
    a = ap.parse_args()
    a.build = os.path.abspath(a.build)
    return {"flow": do_flow, "checks": do_checks, "recipe": do_recipe}[a.what](a)


if __name__ == "__main__":
    sys.exit(main())
