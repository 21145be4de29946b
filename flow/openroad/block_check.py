#!/usr/bin/python3
"""Sign-off checks of a finished ORFS block with apstep row cells (issue 9).

    block_check.py --results DIR --design NAME --out DIR [--json OUT] [--png OUT]
                   [--cdl-netlist OUT] [--skip drc,lvs,sta,png]

On DIR/6_final.gds and DIR/6_final.odb (ORFS results):
  * OpenROAD (block_final.tcl): write_cdl with the kit's stdcell CDL and the apstep cells'
    CDL as masters; check_power_grid on VDD, VSS and IOVDD; cell counts and areas; every
    apstep cell's row, orientation, IOVDD bar and the Via2 cuts on it.
  * The LVS netlist: the kit's stdcell CDL, the apstep cells' hand-written CDL, then the
    block netlist OpenROAD wrote. The kit's run_lvs.py --run_mode=deep on the merged GDS
    (flow/klayout/lvs.py). (The flow's own `make lvs` fails as installed: the platform has
    no KLAYOUT_LVS_FILE.)
  * The kit's run_drc.py --no_density, extra rules on (flow/klayout/drc.py).
  * OpenSTA (block_sta.tcl) with the kit's and apstep's Liberty at tt and ss: worst slacks,
    the paths through each level shifter, and every warning that names an apstep library.
  * A small PNG of the routed block (flow/klayout/snapshot.py).
Writes one JSON with everything; exit 0 when every check passes, 1 otherwise, 2 on error.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
from flow import kit  # noqa: E402
from flow.klayout import drc as kdrc  # noqa: E402
from flow.klayout import lvs as klvs  # noqa: E402

APSTEP_CELLS = ["apstep_lsup_1", "apstep_lsup_2", "apstep_lsup_4", "apstep_lsupen_1",
                "apstep_lsdn_1", "apstep_lsdn_2"]
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PLATFORM_DIR = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2")
KIT_CDL = os.path.join(PLATFORM_DIR, "cdl", "sg13g2_stdcell.cdl")
KIT_LIB = {"tt": os.path.join(PLATFORM_DIR, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
           "ss": os.path.join(PLATFORM_DIR, "lib", "sg13g2_stdcell_slow_1p08V_125C.lib")}


def apstep_cdls():
    return [os.path.join(ROOT, "cells", c, c + ".cdl") for c in APSTEP_CELLS]


def apstep_libs(views, corner):
    return [os.path.join(views, "lib", "%s_%s.lib" % (c, corner)) for c in APSTEP_CELLS]


def openroad(script, env, log):
    e = dict(os.environ)
    e.update(env)
    e.setdefault("PLATFORM_DIR", PLATFORM_DIR)
    t0 = time.time()
    with open(log, "w") as f:
        rc = subprocess.call(["openroad", "-no_init", "-no_splash", "-exit", script],
                             stdout=f, stderr=subprocess.STDOUT, env=e)
    with open(log, errors="replace") as f:
        text = f.read()
    return rc, text, time.time() - t0


def parse_stats(path):
    st = {"pg": {}, "masters": {}, "ls": []}
    with open(path) as f:
        for ln in f:
            t = ln.split()
            if not t:
                continue
            if t[0] == "pg":
                st["pg"][t[1]] = t[2]
            elif t[0] == "master":
                st["masters"][t[1]] = int(t[2])
            elif t[0] in ("core_um", "die_um"):
                st[t[0]] = [float(t[1]), float(t[2])]
            elif t[0] in ("core_area", "cell_area", "ls_area"):
                st[t[0]] = float(t[1])
            elif t[0] == "hv":
                st.setdefault("hv", []).append({"inst": t[1], "pin": t[2], "net": t[3],
                                                "ports": t[4][len("ports="):], "kit": t[5][len("kit="):]})
            elif t[0] == "ls":
                d = {"inst": t[1], "master": t[2], "orient": t[3], "x": float(t[4]), "y": float(t[5]),
                     "row": float(t[6]), "rows": int(t[7]), "status": t[8]}
                if len(t) > 9 and t[9] == "bar":
                    d["bar"] = [float(v) for v in t[10:14]]
                    d["cuts"] = int(t[15])
                    d["iovdd_net"] = t[17]
                st["ls"].append(d)
    return st


def make_lvs_netlist(block_cdl, out):
    """kit stdcell CDL + apstep cells' CDL + OpenROAD's block netlist, in that order."""
    with open(out, "w") as o:
        for p in [KIT_CDL] + apstep_cdls() + [block_cdl]:
            o.write("* ---- %s\n" % p)
            with open(p, errors="replace") as f:
                o.write(f.read())
            o.write("\n")
    return out


def sta(results, design, views, out_dir):
    env = {"BLOCK_ODB": os.path.join(results, "6_final.odb"),
           "BLOCK_SDC": os.path.join(results, "6_final.sdc"),
           "BLOCK_SPEF": os.path.join(results, "6_final.spef"),
           "BLOCK_LIBS_TT": " ".join([KIT_LIB["tt"]] + apstep_libs(views, "tt")),
           "BLOCK_LIBS_SS": " ".join([KIT_LIB["ss"]] + apstep_libs(views, "ss")),
           "BLOCK_STA_OUT": os.path.join(out_dir, "sta_paths.rpt")}
    log = os.path.join(out_dir, "sta.log")
    rc, text, secs = openroad(os.path.join(HERE, "block_sta.tcl"), env, log)
    res = {"rc": rc, "log": log, "paths_report": env["BLOCK_STA_OUT"], "seconds": round(secs, 1),
           "parasitics": None, "worst_setup": {}, "worst_hold": {}, "through": {},
           "apstep_warnings": [], "warnings": 0}
    for ln in text.splitlines():
        m = re.match(r"worst_(setup|hold) (\w+) worst slack (\S+)", ln)
        if m:
            res["worst_" + m.group(1)][m.group(2)] = float(m.group(3))
        m = re.match(r"through (\S+) (\w+) (\S+) (\S+) (\S+)", ln)
        if m:
            res["through"].setdefault(m.group(1), {})[m.group(2)] = {
                "start": m.group(3), "end": m.group(4), "slack": float(m.group(5))}
        if ln.startswith("parasitics "):
            res["parasitics"] = ln.split()[1]
        if "WARNING" in ln or "Warning" in ln:
            res["warnings"] += 1
            if "apstep" in ln:
                res["apstep_warnings"].append(ln.strip())
    return res


def png(gds, design, out, width=560):
    cmd = ["klayout", "-zz", "-r", os.path.join(ROOT, "flow", "klayout", "snapshot.py"),
           "-rd", "gds=" + gds, "-rd", "cell=" + design, "-rd", "png=" + out, "-rd", "width=%d" % width,
           "-rd", "lyp=" + kit.kit_dir("libs.tech", "klayout", "tech", "sg13g2.lyp")]
    rc = subprocess.call(cmd, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return rc == 0 and os.path.isfile(out)


def verdict(r, design):
    """The list of failed checks (empty: pass)."""
    bad = []
    st = r.get("stats")
    if st:
        for n in ("VDD", "VSS", "IOVDD"):
            if st["pg"].get(n) != "connected":
                bad.append("check_power_grid %s: %s" % (n, st["pg"].get(n)))
        used = {d["master"] for d in st["ls"]}
        for c in APSTEP_CELLS:
            if c not in used:
                bad.append("apstep cell %s not used" % c)
        for h in st.get("hv", []):
            if h["kit"] or not h["ports"]:
                bad.append("3.3 V net %s (%s/%s): ports %r, kit cells %r" % (h["net"], h["inst"], h["pin"],
                                                                          h["ports"], h["kit"]))
        if len(st.get("hv", [])) != sum(1 if d["master"] != "apstep_lsupen_1" else 2 for d in st["ls"]):
            bad.append("not every 3.3 V pin of the apstep cells was checked")
        for d in st["ls"]:
            if d["master"].startswith("apstep_lsdn") and d["orient"] not in ("R0", "MX"):
                bad.append("%s mirrored in x (%s): its NWell step faces a neighbour" % (d["inst"], d["orient"]))
            if d["rows"] == 2 and int(d["row"]) % 2 != 0:
                bad.append("%s on odd row %s" % (d["inst"], d["row"]))
            if "bar" in d and (d["cuts"] < 1 or d["iovdd_net"] != "IOVDD"):
                bad.append("%s: IOVDD bar with %d cuts on net %s" % (d["inst"], d["cuts"], d["iovdd_net"]))
    if "drc" in r and r["drc"].get("total") != 0:
        bad.append("DRC: %s violations" % r["drc"].get("total"))
    if "lvs" in r and not (r["lvs"].get("match") and r["lvs"].get("engine") == "klayout"):
        bad.append("LVS: %s (engine %s)" % ("match" if r["lvs"].get("match") else "mismatch",
                                             r["lvs"].get("engine")))
    s = r.get("sta")
    if s:
        if s["rc"] != 0:
            bad.append("STA run failed (rc %d)" % s["rc"])
        if s["apstep_warnings"]:
            bad.append("STA: %d warnings about apstep libraries" % len(s["apstep_warnings"]))
        for c in ("tt", "ss"):
            if c not in s["worst_setup"]:
                bad.append("STA: no worst slack at %s" % c)
        if st:
            for d in st["ls"]:
                got = s["through"].get(d["inst"], {})
                if "tt" not in got or "ss" not in got:
                    bad.append("STA: no timing path through %s at tt and ss" % d["inst"])
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--results", required=True)
    ap.add_argument("--design", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--views", default=os.path.join(ROOT, "views"))
    ap.add_argument("--json")
    ap.add_argument("--png")
    ap.add_argument("--skip", default="")
    a = ap.parse_args(argv)
    skip = set(filter(None, a.skip.split(",")))
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    gds = os.path.join(a.results, "6_final.gds")
    odb = os.path.join(a.results, "6_final.odb")
    for p in (gds, odb):
        if not os.path.isfile(p):
            print("block_check: missing %s (run `make block`)" % p, file=sys.stderr)
            return 2
    r = {"design": a.design, "gds": os.path.abspath(gds)}
    t0 = time.time()

    # 1. netlist, supplies, numbers
    block_cdl = os.path.join(out, a.design + ".openroad.cdl")
    stats = os.path.join(out, "stats.txt")
    rc, text, secs = openroad(os.path.join(HERE, "block_final.tcl"), {
        "BLOCK_ODB": odb, "BLOCK_CDL_OUT": block_cdl, "BLOCK_STATS_OUT": stats,
        "BLOCK_CDL_MASTERS": " ".join([KIT_CDL] + apstep_cdls())}, os.path.join(out, "final.log"))
    if rc != 0 or not os.path.isfile(stats) or not os.path.isfile(block_cdl):
        print("block_check: block_final.tcl failed (rc %d), see %s" % (rc, os.path.join(out, "final.log")),
              file=sys.stderr)
        return 2
    r["stats"] = parse_stats(stats)
    r["pg_log"] = [ln for ln in text.splitlines() if "PSM-" in ln]
    lvs_net = make_lvs_netlist(block_cdl, os.path.join(out, a.design + ".lvs.cdl"))
    r["lvs_netlist"] = lvs_net

    # 2. DRC and LVS side by side (DRC's extra rules run on one core)
    box = {}

    def run(name, fn):
        try:
            box[name] = fn()
        except Exception as e:   # GlueError and friends: recorded, the verdict fails
            box[name] = {"error": str(e)}

    threads = []
    if "drc" not in skip:
        # KLayout 0.30.8 crashed once in the kit's deep-mode DRC of this block (SIGSEGV,
        # 8 jobs on the machine); such a run is run once more, and the report says so
        threads.append(threading.Thread(target=run, args=("drc", lambda: kdrc.run_drc(
            gds, a.design, os.path.join(out, "drc"), crash_retry=1))))
    if "lvs" not in skip:
        threads.append(threading.Thread(target=run, args=("lvs", lambda: klvs.run_lvs(
            gds, a.design, lvs_net, os.path.join(out, "lvs"), run_mode="deep"))))
    for t in threads:
        t.start()
    if "sta" not in skip:
        r["sta"] = sta(a.results, a.design, a.views, out)
    if "png" not in skip and a.png:
        r["png"] = a.png if png(gds, a.design, a.png) else None
    for t in threads:
        t.join()
    for k in ("drc", "lvs"):
        if k in box:
            d = box[k]
            keep = ("total", "rules", "seconds", "error", "crash_retried") if k == "drc" else \
                   ("match", "engine", "kit_verdict", "seconds", "run_mode", "error", "problems",
                    "unmatched_pins", "unmatched_nets", "unmatched_devices")
            r[k] = {kk: d[kk] for kk in keep if kk in d}
    r["seconds"] = round(time.time() - t0, 1)
    r["failed"] = verdict(r, a.design)
    if a.json:
        with open(a.json, "w") as f:
            json.dump(r, f, indent=1, sort_keys=True)
    for b in r["failed"]:
        print("FAIL " + b)
    print("block_check %s: %s (%.0f s)" % (a.design, "pass" if not r["failed"] else "FAIL", r["seconds"]))
    return 0 if not r["failed"] else 1


if __name__ == "__main__":
    sys.exit(main())
