#!/usr/bin/python3
"""flow/summary.py (the main job's table) on report files made here: a clean cell passes; a
DRC that did not run (drc.py's {"error": ...} after a KLayout crash), a missing report and an
LVS mismatch each fail the cell with words, never a Python error. Exit 1 on any failure."""
import json
import os
import subprocess
import sys
import tempfile

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
res = []


def rec(name, ok, why=""):
    res.append(bool(ok))
    print("%s %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else ": " + str(why)[:1500]), flush=True)


def table(reports, cells):
    d = tempfile.mkdtemp(prefix="apstep_summary_")
    for name, obj in reports.items():
        with open(os.path.join(d, name), "w") as f:
            json.dump(obj, f)
    cmd = [sys.executable, os.path.join(REPO, "flow", "summary.py"), "--reports", d]
    for c in cells:
        cmd += ["--cell", c]
    return subprocess.run(cmd, capture_output=True, text=True)


clean = {"clean": True, "total": 0, "rules": {}}
p = table({"a.drc.json": clean, "a_x4.drc.json": clean, "a.lvs.json": {"match": True}}, ["a"])
rec("a clean cell passes (exit 0)", p.returncode == 0 and "pass" in p.stdout, p.stdout + p.stderr)
crash = {"tool": "drc", "error": "kit DRC failed for a.gds (cell a):\n  kit run_drc.py exited with status -11"}
p = table({"a.drc.json": crash, "a_x4.drc.json": clean, "a.lvs.json": {"match": True}}, ["a"])
rec("a DRC that did not run fails the cell and says so", p.returncode == 1 and "DRC did not run" in p.stdout
    and "Traceback" not in p.stderr, p.stdout + p.stderr)
p = table({"a_x4.drc.json": clean, "a.lvs.json": {"match": True}}, ["a"])
rec("a missing DRC report fails the cell", p.returncode == 1 and "no report" in p.stdout, p.stdout + p.stderr)
p = table({"a.drc.json": clean, "a_x4.drc.json": clean, "a.lvs.json": {"tool": "lvs", "error": "no lvsdb"}}, ["a"])
rec("an LVS that did not run fails the cell", p.returncode == 1 and "LVS did not run" in p.stdout, p.stdout)
p = table({"a.drc.json": clean, "a_x4.drc.json": clean, "a.lvs.json": {"match": False, "problems": ["net X"]}},
          ["a"])
rec("an LVS mismatch fails the cell", p.returncode == 1 and "MISMATCH" in p.stdout, p.stdout)
print("%d passed, %d failed" % (sum(res), len(res) - sum(res)))
sys.exit(0 if all(res) else 1)
