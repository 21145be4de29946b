#!/usr/bin/python3
"""block_check.py's verdict on faked STA results (no OpenROAD run): the lines block_sta.tcl
prints are parsed (worst slack with its path, the paths through each level shifter for setup
and hold); a block whose checks all pass passes (exit 0); a negative setup slack at ss (the
-0.968 ns a user's block had) and a negative hold slack at tt each fail with exit 1, naming
the worst path and the level shifter on the failing path; a negative slack on a path with no
level shifter says so; a block leaving one apstep cell unused passes unless every cell is
required (the example block); a wide-range shifter's VDDL bar needs its supply: VDDL not
connected (check_power_grid), no cut on the bar, or the bar on another net each fail; a DRC
that did not finish is no verdict (exit 2). Exit 1 on any failure.
"""
import copy
import json
import os
import subprocess
import sys
import tempfile

sys.dont_write_bytecode = True
REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)
from flow.openroad import block_check as bc  # noqa: E402

res = []


def rec(name, ok, why=""):
    res.append(bool(ok))
    print("%s %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else ": " + str(why)[:2000]), flush=True)


CELLS = bc.APSTEP_CELLS
LS = [{"inst": "u_%s" % c, "master": c, "orient": "R0", "x": 10.0 * i, "y": 0.0, "row": 0.0,
       "rows": 2 if c.startswith("apstep_lsup") else 1, "status": "FIRM"} for i, c in enumerate(CELLS)]
HV = [{"inst": d["inst"], "pin": p, "net": "n_%s_%s" % (d["inst"], p), "ports": "OUT", "kit": ""}
      for d in LS for p in (["X", "ISO"] if d["master"] == "apstep_lsupen_1" else ["X"])]
STA_TEXT = "\n".join(
    ["parasitics spef",
     "worst_setup tt worst slack 5.526 from r_q[3] to out_x[3]",
     "worst_hold tt worst slack 0.112 from in_a[0] to sync_0/D",
     "worst_setup ss worst slack 5.327 from r_q[3] to out_x[3]",
     "worst_hold ss worst slack 0.205 from in_a[0] to sync_0/D"]
    + ["through %s %s start_%s end_%s %.3f" % (d["inst"], c, d["inst"], d["inst"], 6.0) for d in LS for c in ("tt", "ss")]
    + ["through_hold %s %s start_%s end_%s %.3f" % (d["inst"], c, d["inst"], d["inst"], 0.3) for d in LS
       for c in ("tt", "ss")])


def good():
    sta = {"rc": 0, "parasitics": None, "worst_setup": {}, "worst_hold": {}, "worst_path": {}, "through": {},
           "through_hold": {}, "apstep_warnings": [], "warnings": 0}
    bc.parse_sta_lines(STA_TEXT, sta)
    return {"design": "gcd_ls", "stats": {"pg": {"VDD": "connected", "VSS": "connected", "IOVDD": "connected"},
                                          "masters": {c: 1 for c in CELLS}, "ls": copy.deepcopy(LS), "hv": HV},
            "drc": {"total": 0, "rules": {}}, "lvs": {"match": True, "engine": "klayout"}, "sta": sta,
            "seconds": 1.0}


def judge(r):
    with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as f:
        json.dump(r, f)
    try:
        p = subprocess.run([sys.executable, "-m", "flow.openroad.block_check",
                            "--rejudge", f.name], capture_output=True, text=True, cwd=REPO)
    finally:
        os.remove(f.name)
    return p.returncode, p.stdout + p.stderr


r = good()
s = r["sta"]
rec("block_sta.tcl's lines parsed: worst slack, its path, paths through each shifter (setup and hold)",
    s["worst_setup"] == {"tt": 5.526, "ss": 5.327} and s["worst_path"]["hold"]["tt"]["end"] == "sync_0/D"
    and len(s["through"]) == len(CELLS) and len(s["through_hold"]) == len(CELLS), s)
rc, out = judge(r)
rec("a block whose checks all pass passes (exit 0)", rc == 0 and ": pass" in out, out)

bad = good()
bad["sta"]["worst_setup"]["ss"] = -0.968
bad["sta"]["worst_path"]["setup"]["ss"] = {"start": "in_b[2]", "end": "out_y[2]"}
bad["sta"]["through"]["u_apstep_lsup_4"]["ss"] = {"start": "in_b[2]", "end": "out_y[2]", "slack": -0.968}
rc, out = judge(bad)
rec("a setup slack of -0.968 ns at ss fails (exit 1), naming the path and the level shifter on it",
    rc == 1 and "setup slack -0.968 ns at ss" in out and "in_b[2] -> out_y[2]" in out
    and "u_apstep_lsup_4 (apstep_lsup_4" in out and "u_apstep_lsup_1 (" not in out, out)

bad = good()
bad["sta"]["worst_hold"]["tt"] = -0.05
bad["sta"]["worst_path"]["hold"]["tt"] = {"start": "pad_in", "end": "sync_1/D"}
bad["sta"]["through_hold"]["u_apstep_lsdn_2"]["tt"] = {"start": "pad_in", "end": "sync_1/D", "slack": -0.05}
rc, out = judge(bad)
rec("a hold slack of -0.05 ns at tt fails, naming the path and the down shifter on it",
    rc == 1 and "hold slack -0.050 ns at tt" in out and "pad_in -> sync_1/D" in out and "u_apstep_lsdn_2" in out, out)

bad = good()
bad["sta"]["worst_setup"]["tt"] = -0.2
bad["sta"]["worst_path"]["setup"]["tt"] = {"start": "r_q[1]", "end": "r_q[7]/D"}
rc, out = judge(bad)
rec("a negative slack on core logic alone fails and says no level shifter is on it",
    rc == 1 and "setup slack -0.200 ns at tt" in out and "no level shifter on a failing path" in out, out)

one = good()
one["stats"]["ls"] = [d for d in one["stats"]["ls"] if d["master"] != "apstep_lsup_2"]
one["stats"]["hv"] = [h for h in one["stats"]["hv"] if h["inst"] != "u_apstep_lsup_2"]
one["sta"]["through"].pop("u_apstep_lsup_2")
rc, out = judge(one)
rec("a user's block that leaves one apstep cell unused passes", rc == 0, out)
rc, out = judge(dict(one, require_all_cells=True))
rec("... and fails with --require-all-cells (the example block)", rc == 1 and "apstep_lsup_2 not used" in out, out)

def with_vddl(pg="connected", cuts=1, net="VDDL"):
    r = good()
    r["stats"]["pg"]["VDDL"] = pg
    for d in r["stats"]["ls"]:
        if d["master"].startswith("apstep_lswr"):
            d.update(bar=[3.5, 0.665, 3.7, 1.495], cuts=cuts, supply_net=net, supply_pin="VDDL")
    return r


rc, out = judge(with_vddl())
rec("wide-range shifters with a cut on each VDDL bar and VDDL connected pass", rc == 0, out)
rc, out = judge(with_vddl(pg="FAILED"))
rec("... VDDL not connected (check_power_grid) fails", rc == 1 and "check_power_grid VDDL: FAILED" in out, out)
r = with_vddl()
del r["stats"]["pg"]["VDDL"]
rc, out = judge(r)
rec("... VDDL not checked at all fails", rc == 1 and "check_power_grid VDDL: None" in out, out)
rc, out = judge(with_vddl(cuts=0))
rec("... a VDDL bar with no cut fails, naming the cell", rc == 1 and "u_apstep_lswr_1: VDDL bar with 0 cuts" in out, out)
rc, out = judge(with_vddl(net="VDD"))
rec("... a VDDL bar on VDD fails", rc == 1 and "u_apstep_lswr_2: VDDL bar with 1 cuts on net VDD" in out, out)

bad = good()
bad["drc"] = {"error": "kit DRC of 6_final.gds (cell gcd_ls) did not finish: ERROR: Signal number: 11 (log: x)"}
rc, out = judge(bad)
rec("a DRC that did not finish is no verdict (exit 2), its cause said", rc == 2 and "Signal number: 11" in out, out)
print("%d passed, %d failed" % (sum(res), len(res) - sum(res)))
sys.exit(0 if res and all(res) else 1)
