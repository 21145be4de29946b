#!/usr/bin/python3
"""Run the IHP SG13G2 kit's KLayout DRC on one cell and count what it found.

    drc.py --gds F --cell C --run-dir D [--json OUT] [--allow-multiple-tops]

Runs, in place, with $PYTHON_EXE (default /opt/eda/bin/python):

    run_drc.py --path=F --topcell=C --run_dir=D --no_density

i.e. the main deck plus its default extra rules (sg13g2_maximal.drc: TGO.*, Gat.a3/a4,
NW.c1 ...); --disable_extra_rules is never passed.

What the kit writes into D (kit 0.3.0, measured): one report per deck,
<stem>_<C>_main.lyrdb and <stem>_<C>_sg13g2_maximal.lyrdb, which it then merges into
<stem>_<C>_full.lyrdb and DELETES; plus <stem>_<C>_<deck>.log per deck and
drc_run_<timestamp>.log. The two decks use disjoint rule names, so the merged file
holds each violation once. We count the _full file when it exists; if the kit left
only per-deck reports (it does not merge when only one deck produced a report) we
count those, never both. Stale *.lyrdb files and this layout's deck logs in D are deleted before the run.

The kit's exit status (0 clean, 1 violations) is only cross-checked against the count.

Output: per rule name the count and the first location in um (bbox centre of the
item's first value geometry, in the coordinates of the item's cell), and the total.
Exit 0 clean, 1 violations, 2 usage/input/tool error.

Importable: run_drc(gds, cell, run_dir) -> dict (raises kitglue.GlueError).
"""
import argparse
import glob
import json
import os
import re
import sys
import time
import xml.etree.ElementTree as ET

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.klayout.kitglue import GlueError, check_gds, kit_drc_script, kit_python, run_logged, tail  # noqa: E402
from flow import log  # noqa: E402
LOG = log.get(__name__, __file__)

DECKS = ("main", "sg13g2_maximal")   # what run_drc.py --no_density runs
_NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_PAIR = re.compile(r"(%s),(%s)" % (_NUM, _NUM))


def _rule_name(text):
    # items say <category>'M1.a'</category>; nested categories are 'a'.'b'
    return (text or "").strip().replace("'", "")


def _location(value_text):
    """bbox centre (um) of the geometry in one lyrdb <value>, or None."""
    if value_text is None:
        return None
    pts = [(float(a), float(b)) for a, b in _PAIR.findall(value_text)]
    if not pts:
        return None
    xs = [p[0] for p in pts]
    ys = [p[1] for p in pts]
    return [round((min(xs) + max(xs)) / 2, 4), round((min(ys) + max(ys)) / 2, 4)]


def parse_lyrdb(paths):
    """Counts the items of one or more lyrdb files. Returns (rules, total, multiplicity)."""
    rules = {}
    total = 0
    mult = 0
    for path in paths:
        try:
            root = ET.parse(path).getroot()
        except ET.ParseError as e:
            raise GlueError("cannot parse DRC report %s: %s" % (path, e))
        descr = {}
        cats = root.find("categories")

        def walk(node, prefix):
            for c in node.findall("category"):
                name = (c.findtext("name") or "").strip()
                full = prefix + name
                descr[full] = (c.findtext("description") or "").strip()
                sub = c.find("categories")
                if sub is not None:
                    walk(sub, full + ".")
        if cats is not None:
            walk(cats, "")
        items = root.find("items")
        if items is None:
            continue
        for it in items.findall("item"):
            name = _rule_name(it.findtext("category"))
            total += 1
            try:
                mult += int(it.findtext("multiplicity") or 1)
            except ValueError:
                mult += 1
            r = rules.get(name)
            if r is None:
                vals = it.find("values")
                first = vals.find("value").text if vals is not None and vals.find("value") is not None else None
                r = rules[name] = {"count": 0, "first_um": _location(first),
                                   "first_value": (first or "")[:200],
                                   "cell": (it.findtext("cell") or "").strip(),
                                   "description": descr.get(name, "")}
            r["count"] += 1
    return rules, total, mult


def run_drc(gds, cell, run_dir, allow_multiple_tops=False, timeout=3600):
    gds = os.path.abspath(gds)
    run_dir = os.path.abspath(run_dir)
    info = check_gds(gds, cell, allow_multiple_tops)
    script = kit_drc_script()
    if not os.path.isfile(script):
        raise GlueError("kit DRC script not found: %s (PDK_ROOT=%s)" % (script, os.environ.get("PDK_ROOT", "")))
    os.makedirs(run_dir, exist_ok=True)
    stem = os.path.splitext(os.path.basename(gds))[0]
    prefix = os.path.join(run_dir, "%s_%s_" % (stem, cell))
    for stale in glob.glob(os.path.join(run_dir, "*.lyrdb")) + glob.glob(prefix + "*.log"):
        os.remove(stale)
    cmd = [kit_python(), script, "--path=" + gds, "--topcell=" + cell,
           "--run_dir=" + run_dir, "--no_density"]
    log = os.path.join(run_dir, "kit_drc.log")
    t0 = time.time()
    rc, secs = run_logged(cmd, log, timeout)
    full = prefix + "full.lyrdb"
    if os.path.isfile(full):
        used = [full]
    else:
        used = sorted(p for p in glob.glob(prefix + "*.lyrdb") if os.path.getmtime(p) >= t0 - 1)
    with open(log, errors="replace") as f:
        logtext = f.read()
    problems = []
    if rc not in (0, 1):
        problems.append("kit run_drc.py exited with status %d" % rc)
    if not used:
        problems.append("the kit wrote no report database (*.lyrdb) into %s" % run_dir)
    if "Traceback (most recent call last)" in logtext or "generated an exception" in logtext:
        problems.append("the kit's log shows a Python exception")
    missing = [d for d in DECKS if not os.path.isfile(prefix + d + ".log")]
    if missing:
        problems.append("deck(s) did not run: %s" % ", ".join(missing))
    for d in DECKS:
        dl = prefix + d + ".log"
        if os.path.isfile(dl):
            with open(dl, errors="replace") as f:
                txt = f.read()
            if re.search(r"^ERROR\b|\bERROR:", txt, re.M):
                problems.append("deck %s reported an error:\n%s" % (d, tail(dl, 15)))
    if problems:
        raise GlueError("kit DRC failed for %s (cell %s):\n  %s\n  command: %s\n--- tail of %s ---\n%s"
                        % (gds, cell, "\n  ".join(problems), " ".join(cmd), log, tail(log)))
    rules, total, mult = parse_lyrdb(used)
    if (rc == 0) != (total == 0):
        raise GlueError("kit exit status %d disagrees with %d items in %s; see %s"
                        % (rc, total, ", ".join(used), log))
    return {"tool": "drc", "gds": gds, "cell": cell, "run_dir": run_dir,
            "clean": total == 0, "total": total, "multiplicity_total": mult,
            "rules": dict(sorted(rules.items())), "lyrdb": used,
            "kit_command": cmd, "kit_rc": rc, "kit_log": log, "seconds": round(secs, 2),
            "top_cells": info["top_cells"]}


def format_report(res):
    out = ["DRC %s in %s: %s" % (res["cell"], res["gds"],
                                 "clean" if res["clean"] else
                                 "%d violation(s) of %d rule(s)" % (res["total"], len(res["rules"])))]
    w = max([len(k) for k in res["rules"]] + [4])
    for name, r in res["rules"].items():
        loc = ("(%.3f, %.3f) um" % tuple(r["first_um"])) if r["first_um"] else "(no location)"
        out.append("  %-*s %5d   first at %s%s" % (w, name, r["count"], loc,
                                                     "" if r["cell"] == res["cell"] else " in cell " + r["cell"]))
    out.append("  %-*s %5d" % (w, "TOTAL", res["total"]))
    out.append("  (report: %s; kit %.1f s)" % (", ".join(os.path.basename(p) for p in res["lyrdb"]), res["seconds"]))
    return "\n".join(out)


def main(argv=None):
    log.setup()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--json")
    ap.add_argument("--allow-multiple-tops", action="store_true",
                    help="accept a GDS with several top cells (only --cell is checked)")
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        return 2 if e.code else 0
    try:
        res = run_drc(a.gds, a.cell, a.run_dir, a.allow_multiple_tops)
    except GlueError as e:
        LOG.error("%s", e)
        if a.json:
            with open(a.json, "w") as f:
                json.dump({"tool": "drc", "error": str(e)}, f, indent=1)
        return 2
    print(format_report(res))
    if a.json:
        with open(a.json, "w") as f:
            json.dump(res, f, indent=1)
    return 0 if res["clean"] else 1


if __name__ == "__main__":
    sys.exit(main())
