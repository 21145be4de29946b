#!/usr/bin/python3
"""flow/openroad/apstep.mk composes with a design's own settings (no ORFS run: make reads
small config.mk files written here and prints what the flow would see):

  * alone: apstep's four hooks, its PDN script, fill cells only, no user hook kept;
  * a design's own PRE_FLOORPLAN_TCL / POST_FILLCELL_TCL (set before the include) are kept
    as APSTEP_USER_<hook>, and each apstep hook script sources its APSTEP_USER_<hook>;
  * a design's own PDN_TCL stops make with a message naming apstep_pdn.tcl and
    APSTEP_PDN_TCL; APSTEP_PDN_TCL set instead is used;
  * a design's own FILL_CELLS is kept, with a warning when it holds the kit's decap cells;
  * the include twice chains nothing to itself;
  * each Liberty slot holds one existing file per cell, the wide-range shifters' at the VDDL
    operating point apstep.mk names for it (0.6 V at tt and ss, 0.9 V at ff), and a design's
    own APSTEP_VDDL_POINT_TYP replaces it.
Exit 1 on any failure.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.dont_write_bytecode = True
REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
MK = os.path.join(REPO, "flow", "openroad", "apstep.mk")
HOOKS = {"PRE_FLOORPLAN_TCL": "apstep_floorplan.tcl", "PRE_GLOBAL_ROUTE_TCL": "apstep_iovdd.tcl",
         "POST_DETAIL_PLACE_TCL": "apstep_rows.tcl", "POST_FILLCELL_TCL": "apstep_fill.tcl"}
SLOTS = {"tt": "ADDITIONAL_TYP_LIBS", "ss": "ADDITIONAL_SLOW_LIBS", "ff": "ADDITIONAL_FAST_LIBS"}
SHOW = ["PDN_TCL", "FILL_CELLS"] + list(HOOKS) + ["APSTEP_USER_" + h for h in HOOKS] + list(SLOTS.values())
res = []


def rec(name, ok, why=""):
    res.append(bool(ok))
    print("%s %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else ": " + str(why)[:2000]), flush=True)


work = tempfile.mkdtemp(prefix="apstep_mk_")


def flow_sees(before, after=""):
    cfg = os.path.join(work, "config.mk")
    with open(cfg, "w") as f:
        f.write("export PLATFORM = ihp-sg13g2\nexport DESIGN_NAME = t\n%s\ninclude %s\n%s\n" % (before, MK, after))
    wrapper = os.path.join(work, "wrapper.mk")
    with open(wrapper, "w") as f:
        f.write("include %s\nshow:\n%s\n" % (cfg, "".join('\t@echo "%s=$$%s"\n' % (v, v) for v in SHOW)))
    env = {k: v for k, v in os.environ.items() if k not in SHOW and k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    p = subprocess.run(["make", "--no-print-directory", "-f", wrapper, "show"], capture_output=True, text=True,
                       env=env, cwd=work)
    vals = dict(ln.split("=", 1) for ln in p.stdout.splitlines() if "=" in ln)
    return p, vals


def ours(name):
    return os.path.join(REPO, "flow", "openroad", name)


try:
    p, v = flow_sees("")
    rec("alone: apstep's hooks and PDN, fill cells only, no user hook kept",
        p.returncode == 0 and all(v.get(h) == ours(f) for h, f in HOOKS.items())
        and v.get("PDN_TCL") == ours("apstep_pdn.tcl") and v.get("FILL_CELLS") == "sg13g2_fill_1 sg13g2_fill_2"
        and all(not v.get("APSTEP_USER_" + h) for h in HOOKS), (p.stderr, v))

    p, v = flow_sees("export PRE_FLOORPLAN_TCL = /design/my_floorplan.tcl\n"
                     "export POST_FILLCELL_TCL = /design/my_fill.tcl")
    rec("a design's own hooks are kept and run after apstep's (APSTEP_USER_<hook>)",
        p.returncode == 0 and v.get("PRE_FLOORPLAN_TCL") == ours("apstep_floorplan.tcl")
        and v.get("APSTEP_USER_PRE_FLOORPLAN_TCL") == "/design/my_floorplan.tcl"
        and v.get("APSTEP_USER_POST_FILLCELL_TCL") == "/design/my_fill.tcl"
        and not v.get("APSTEP_USER_PRE_GLOBAL_ROUTE_TCL"), (p.stderr, v))
    for h, f in HOOKS.items():
        with open(ours(f)) as fh:
            text = fh.read()
        rec("%s sources APSTEP_USER_%s" % (f, h),
            re.search(r"source \$::env\(APSTEP_USER_%s\)" % h, text) is not None, f)

    p, v = flow_sees("export PDN_TCL = /design/my_pdn.tcl")
    rec("a design's own PDN_TCL stops make with a message",
        p.returncode != 0 and "apstep_pdn.tcl" in p.stderr and "APSTEP_PDN_TCL" in p.stderr, (p.returncode, p.stderr))
    p, v = flow_sees("APSTEP_PDN_TCL = /design/my_pdn_with_iovdd.tcl")
    rec("APSTEP_PDN_TCL names the design's own grid script",
        p.returncode == 0 and v.get("PDN_TCL") == "/design/my_pdn_with_iovdd.tcl", (p.stderr, v))

    p, v = flow_sees("export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4")
    rec("a design's FILL_CELLS with decap cells is kept, with a warning",
        p.returncode == 0 and v.get("FILL_CELLS") == "sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4"
        and "M1.b" in p.stderr, (p.stderr, v))
    p, v = flow_sees("export FILL_CELLS = sg13g2_fill_2")
    rec("a design's FILL_CELLS of fill cells is kept, quietly",
        p.returncode == 0 and v.get("FILL_CELLS") == "sg13g2_fill_2" and "warning" not in p.stderr.lower(),
        (p.stderr, v))

    p, v = flow_sees("")
    want = {"tt": "typ_1p2V_3p3V_25C_VDDL0p6V", "ss": "slow_1p08V_3p0V_125C_VDDL0p6V",
            "ff": "fast_1p32V_3p6V_m40C_VDDL0p9V"}
    corner = {"tt": "typ_1p2V_3p3V_25C", "ss": "slow_1p08V_3p0V_125C", "ff": "fast_1p32V_3p6V_m40C"}
    for k, slot in SLOTS.items():
        libs = v.get(slot, "").split()
        names = [os.path.basename(x) for x in libs]
        rec("%s: one existing Liberty per cell, apstep_lswr_* at %s" % (slot, want[k]),
            p.returncode == 0 and len(libs) == 8 and all(os.path.isfile(x) for x in libs)
            and "apstep_lswr_1_%s.lib" % want[k] in names and "apstep_lswr_2_%s.lib" % want[k] in names
            and "apstep_lsup_1_%s.lib" % corner[k] in names, (p.stderr, libs))
    p, v = flow_sees("APSTEP_VDDL_POINT_TYP = typ_1p2V_3p3V_25C_VDDL0p9V")
    rec("a design's own APSTEP_VDDL_POINT_TYP fills the tt slot",
        p.returncode == 0 and any(x.endswith("apstep_lswr_2_typ_1p2V_3p3V_25C_VDDL0p9V.lib")
                                  for x in v.get(SLOTS["tt"], "").split())
        and not any("VDDL0p6V" in x for x in v.get(SLOTS["tt"], "").split()), (p.stderr, v.get(SLOTS["tt"])))

    p, v = flow_sees("", "include %s" % MK)
    rec("the include twice chains nothing to itself",
        p.returncode == 0 and all(not v.get("APSTEP_USER_" + h) for h in HOOKS), (p.stderr, v))
finally:
    shutil.rmtree(work, ignore_errors=True)
print("%d passed, %d failed" % (sum(res), len(res) - sum(res)))
sys.exit(0 if res and all(res) else 1)
