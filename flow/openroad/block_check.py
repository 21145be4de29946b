#!/usr/bin/python3
"""Sign-off checks of a finished ORFS block with apstep row cells (issue 9).

    block_check.py --results DIR --design NAME --out DIR [--json OUT] [--png OUT]
                   [--cdl-netlist OUT] [--skip drc,lvs,sta,png]

On DIR/6_final.gds and DIR/6_final.odb (ORFS results):
  * OpenROAD (block_final.tcl): write_cdl with the kit's stdcell CDL and the apstep cells'
    CDL as masters; check_power_grid on VDD, VSS and every secondary supply the block's
    cells have a pin of (apstep_supplies.txt: IOVDD, VDDL); cell counts and areas; every
    apstep cell's row, orientation, supply bar (IOVDD or VDDL) and the Via2 cuts on it.
  * The LVS netlist: the kit's stdcell CDL, the apstep cells' hand-written CDL, then the
    block netlist OpenROAD wrote. The kit's run_lvs.py --run_mode=deep on the merged GDS
    (flow/klayout/lvs.py). (The flow's own `make lvs` fails as installed: the platform has
    no KLAYOUT_LVS_FILE.)
  * The kit's run_drc.py --no_density, extra rules on (flow/klayout/drc.py).
  * OpenSTA (block_sta.tcl) with the kit's and apstep's Liberty at tt and ss (the files the
    recipe, apstep.mk, puts in the flow's slots: for apstep_lswr_* one VDDL operating point
    per slot): worst slacks, the paths through each level shifter, and every warning that
    names an apstep library.
  * A small PNG of the routed block (flow/klayout/snapshot.py).
Writes one JSON with everything; exit 0 when every check passes, 1 otherwise, 2 on error
or when the kit's DRC or LVS did not finish (then the JSON is OUT's failure file,
check.error.json, and OUT is not written, so `make block-check` runs again). A negative
setup or hold slack at a sign-off corner (tt, ss) fails, naming the worst path and each
level shifter on a failing path. `--rejudge CHECK.json` judges a JSON written before again.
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
from flow.klayout.kitglue import failure_path, write_verdict  # noqa: E402
from flow import kit  # noqa: E402

APSTEP_CELLS = ["apstep_lsup_1", "apstep_lsup_2", "apstep_lsup_4", "apstep_lsupen_1",
                "apstep_lsdn_1", "apstep_lsdn_2", "apstep_lswr_1", "apstep_lswr_2"]
SUPPLIES_TXT = os.path.join(HERE, "apstep_supplies.txt")
RECIPE_MK = os.path.join(HERE, "apstep.mk")
SIGNOFF_CORNERS = ("tt", "ss")      # block_sta.tcl's define_corners
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PLATFORM_DIR = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2")
KIT_CDL = os.path.join(PLATFORM_DIR, "cdl", "sg13g2_stdcell.cdl")
# The block's STA corners: the registry's bench tt and ss (flow/corners.json), each the
# platform's stdcell Liberty of that kit corner beside the apstep files of the same corner.
BLOCK_CORNERS = {short: kit.bench_corners()[short]["corner"] for short in ("tt", "ss")}
KIT_LIB = {short: os.path.join(PLATFORM_DIR, "lib", kit.corner(c)["kit_stdcell"] + ".lib")
           for short, c in BLOCK_CORNERS.items()}


def apstep_cdls():
    return [os.path.join(ROOT, "cells", c, c + ".cdl") for c in APSTEP_CELLS]


def supply_table(path=SUPPLIES_TXT):
    """apstep_supplies.txt as a list of {net, pin, width, offsets} (the same environment
    overrides, APSTEP_<pin>_NET and APSTEP_<pin>_WIDTH, as apstep_supplies.tcl)."""
    out = []
    with open(path) as f:
        for ln in f:
            t = ln.split("#", 1)[0].split()
            if not t:
                continue
            if len(t) < 4:
                raise SystemExit("block_check: %s: %r has no stripe offset (net pin width offset...)" % (path, ln.strip()))
            out.append({"net": os.environ.get("APSTEP_%s_NET" % t[1], t[0]), "pin": t[1],
                        "width": float(os.environ.get("APSTEP_%s_WIDTH" % t[1], t[2])),
                        "offsets": [float(v) for v in t[3:]]})
    return out


def supplies(path=SUPPLIES_TXT):
    """{pin: net} of the apstep cells' secondary supplies."""
    return {s["pin"]: s["net"] for s in supply_table(path)}


RECIPE_SLOTS = {"tt": "ADDITIONAL_TYP_LIBS", "ss": "ADDITIONAL_SLOW_LIBS", "ff": "ADDITIONAL_FAST_LIBS"}


def apstep_libs(views, corner):
    """The apstep Liberty files the recipe (apstep.mk) puts in the flow's slot for this
    corner (make reads apstep.mk: one place says which VDDL operating point fills a slot)."""
    import tempfile
    with tempfile.TemporaryDirectory(prefix="apstep_libs_") as d:
        wrapper = os.path.join(d, "show.mk")
        with open(wrapper, "w") as f:
            f.write("APSTEP_VIEWS := %s\ninclude %s\nshow:\n\t@echo $(%s)\n" % (views, RECIPE_MK, RECIPE_SLOTS[corner]))
        env = {k: v for k, v in os.environ.items()
               if k not in RECIPE_SLOTS.values() and k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        p = subprocess.run(["make", "--no-print-directory", "-f", wrapper, "show"], capture_output=True,
                           text=True, env=env, cwd=d)
    libs = p.stdout.split()
    missing = [x for x in libs if not os.path.isfile(x)]
    if p.returncode != 0 or not libs or missing:
        raise SystemExit("block_check: %s gives no usable %s (rc %d, missing %s): %s"
                         % (RECIPE_MK, RECIPE_SLOTS[corner], p.returncode, missing, p.stderr.strip()[:400]))
    return libs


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
            elif t[0] == "ring":
                st.setdefault("ring_um", {})[t[1]] = float(t[2])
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
                    d["supply_net"] = t[17]
                    d["supply_pin"] = t[19] if len(t) > 19 and t[18] == "pin" else "IOVDD"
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
           "parasitics": None, "worst_setup": {}, "worst_hold": {}, "worst_path": {}, "through": {},
           "through_hold": {}, "apstep_warnings": [], "warnings": 0}
    parse_sta_lines(text, res)
    for ln in text.splitlines():
        if ln.startswith("parasitics "):
            res["parasitics"] = ln.split()[1]
        if "WARNING" in ln or "Warning" in ln:
            res["warnings"] += 1
            if "apstep" in ln:
                res["apstep_warnings"].append(ln.strip())
    return res


def parse_sta_lines(text, res):
    """block_sta.tcl's lines into res (worst_setup/worst_hold {corner: slack}, worst_path
    {setup|hold: {corner: {start, end}}}, through / through_hold {inst: {corner: path}})."""
    for ln in text.splitlines():
        m = re.match(r"worst_(setup|hold) (\w+) worst slack (\S+)(?: from (\S*) to (\S*))?", ln)
        if m:
            try:
                res["worst_" + m.group(1)][m.group(2)] = float(m.group(3))
            except ValueError:      # no path at all at that corner: said by the verdict
                continue
            if m.group(4) is not None:
                res["worst_path"].setdefault(m.group(1), {})[m.group(2)] = {"start": m.group(4), "end": m.group(5)}
        m = re.match(r"(through|through_hold) (\S+) (\w+) (\S+) (\S+) (\S+)(?: (\S+) (\S+))?$", ln)
        if m:
            got = {"start": m.group(4), "end": m.group(5), "slack": float(m.group(6))}
            if m.group(1) == "through":     # the pin the path enters by and the cell's own delay
                got.update(via=m.group(7), cell_delay=None if m.group(8) in (None, "-") else float(m.group(8)))
            per = res[m.group(1)].setdefault(m.group(2), {})
            if m.group(3) not in per or got["slack"] < per[m.group(3)]["slack"]:   # the worst path
                per[m.group(3)] = got
    return res


def slack_failures(s, st):
    """A negative setup or hold slack at a sign-off corner (block_sta.tcl's corners): one
    failure each, naming the worst path and every level shifter on a path that fails there
    (from the paths through each level shifter's output)."""
    masters = {d["inst"]: d["master"] for d in (st or {}).get("ls", [])}
    bad = []
    for kind, through_key in (("setup", "through"), ("hold", "through_hold")):
        for c, slack in sorted(s.get("worst_" + kind, {}).items()):
            if slack >= 0:
                continue
            path = s.get("worst_path", {}).get(kind, {}).get(c, {})
            on = sorted((p["slack"], inst) for inst, by in s.get(through_key, {}).items()
                        for cc, p in by.items() if cc == c and p["slack"] < 0)
            shifters = ("; level shifter(s) on failing paths: " + ", ".join(
                "%s (%s, slack %.3f ns, %s -> %s)" % (inst, masters.get(inst, "?"), sl,
                                                       s[through_key][inst][c]["start"], s[through_key][inst][c]["end"])
                for sl, inst in on)) if on else "; no level shifter on a failing path"
            bad.append("STA: %s slack %.3f ns at %s, worst path %s -> %s%s"
                       % (kind, slack, c, path.get("start", "?"), path.get("end", "?"), shifters))
    return bad


def png(gds, design, out, width=560):
    cmd = ["klayout", "-zz", "-r", os.path.join(ROOT, "flow", "klayout", "snapshot.py"),
           "-rd", "gds=" + gds, "-rd", "cell=" + design, "-rd", "png=" + out, "-rd", "width=%d" % width,
           "-rd", "lyp=" + kit.kit_dir("libs.tech", "klayout", "tech", "sg13g2.lyp")]
    rc = subprocess.call(cmd, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return rc == 0 and os.path.isfile(out)


def verdict(r, design):
    """The list of failed checks (empty: pass). r["require_all_cells"] (--require-all-cells,
    the example block) also fails a block that leaves one of the apstep cells unused."""
    bad = []
    st = r.get("stats")
    if st:
        # VDD, VSS, every supply a cell has a bar of, and whatever else block_final.tcl checked
        pin_net = supplies()
        need = ["VDD", "VSS"] + sorted({pin_net.get(d["supply_pin"], d["supply_pin"]) for d in st["ls"] if "bar" in d})
        for n in need + sorted(set(st["pg"]) - set(need)):
            if st["pg"].get(n) != "connected":
                bad.append("check_power_grid %s: %s" % (n, st["pg"].get(n)))
        used = {d["master"] for d in st["ls"]}
        for c in (APSTEP_CELLS if r.get("require_all_cells") else []):
            if c not in used:
                bad.append("apstep cell %s not used" % c)
        for h in st.get("hv", []):
            if h["kit"] or not h["ports"]:
                bad.append("other-domain net %s (%s/%s): ports %r, kit cells %r" % (h["net"], h["inst"], h["pin"],
                                                                          h["ports"], h["kit"]))
        if len(st.get("hv", [])) != sum(1 if d["master"] != "apstep_lsupen_1" else 2 for d in st["ls"]):
            bad.append("not every other-domain pin (3.3 V, VDDL) of the apstep cells was checked")
        for d in st["ls"]:
            if d["master"].startswith("apstep_lsdn") and d["orient"] not in ("R0", "MX"):
                bad.append("%s mirrored in x (%s): its NWell step faces a neighbour" % (d["inst"], d["orient"]))
            if d["rows"] == 2 and int(d["row"]) % 2 != 0:
                bad.append("%s on odd row %s" % (d["inst"], d["row"]))
            if "bar" in d and (d["cuts"] < 1 or d["supply_net"] != pin_net.get(d["supply_pin"])):
                bad.append("%s: %s bar with %d cuts on net %s" % (d["inst"], d["supply_pin"], d["cuts"],
                                                                  d["supply_net"]))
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
        for c in SIGNOFF_CORNERS:
            if c not in s["worst_setup"]:
                bad.append("STA: no worst slack at %s" % c)
        bad += slack_failures(s, st)
        if st:
            for d in st["ls"]:
                got = s["through"].get(d["inst"], {})
                if any(c not in got for c in SIGNOFF_CORNERS):
                    bad.append("STA: no timing path through %s at %s" % (d["inst"], " and ".join(SIGNOFF_CORNERS)))
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--rejudge", metavar="CHECK_JSON",
                    help="judge a check JSON written before (or edited) again; print and exit as a run would")
    ap.add_argument("--results")
    ap.add_argument("--design")
    ap.add_argument("--out")
    ap.add_argument("--views", default=os.path.join(ROOT, "views"))
    ap.add_argument("--json")
    ap.add_argument("--png")
    ap.add_argument("--skip", default="")
    ap.add_argument("--require-all-cells", action="store_true",
                    help="fail when one of the apstep cells is not used (the example block uses every one)")
    a = ap.parse_args(argv)
    if a.rejudge:
        with open(a.rejudge) as f:
            r = json.load(f)
        r["failed"] = verdict(r, r.get("design"))
        return finish(r, None)
    if not (a.results and a.design and a.out):
        ap.error("--results, --design and --out are required (or --rejudge)")
    skip = set(filter(None, a.skip.split(",")))
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    gds = os.path.join(a.results, "6_final.gds")
    odb = os.path.join(a.results, "6_final.odb")
    for p in (gds, odb):
        if not os.path.isfile(p):
            print("block_check: missing %s (run `make block`)" % p, file=sys.stderr)
            return 2
    r = {"design": a.design, "gds": os.path.abspath(gds), "require_all_cells": a.require_all_cells}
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
        # a run in which KLayout crashed or hung is run again by the runner (seen once here:
        # SIGSEGV in the kit's deep-mode DRC of this block), and the report says so
        threads.append(threading.Thread(target=run, args=("drc", lambda: kdrc.run_drc(
            gds, a.design, os.path.join(out, "drc")))))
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
            keep = ("total", "rules", "seconds", "error", "retried") if k == "drc" else \
                   ("match", "engine", "kit_verdict", "seconds", "run_mode", "error", "problems", "retried",
                    "unmatched_pins", "unmatched_nets", "unmatched_devices")
            r[k] = {kk: d[kk] for kk in keep if kk in d}
    r["seconds"] = round(time.time() - t0, 1)
    r["failed"] = verdict(r, a.design)
    return finish(r, a.json)


def finish(r, json_path):
    """Writes the check JSON, prints the failures and the verdict line; the exit status.
    A DRC or LVS run that did not finish (the kit crashed or hung on every try) is no
    verdict: exit 2, and its JSON goes to the failure file (check.error.json), so `make
    block-check` runs it again."""
    unfinished = ["%s did not finish: %s" % (k.upper(), r[k]["error"].splitlines()[0])
                  for k in ("drc", "lvs") if isinstance(r.get(k), dict) and r[k].get("error")]
    if json_path:
        if unfinished:
            if os.path.exists(json_path):
                os.remove(json_path)
            with open(failure_path(json_path), "w") as f:
                json.dump(dict(r, error="; ".join(unfinished)), f, indent=1, sort_keys=True)
        else:
            write_verdict(json_path, r)
    for b in r["failed"]:
        print("FAIL " + b)
    if unfinished:
        print("block_check %s: no verdict (%s)" % (r.get("design"), "; ".join(unfinished)))
        return 2
    print("block_check %s: %s (%.0f s)" % (r.get("design"), "pass" if not r["failed"] else "FAIL",
                                            r.get("seconds", 0)))
    return 0 if not r["failed"] else 1


if __name__ == "__main__":
    sys.exit(main())
