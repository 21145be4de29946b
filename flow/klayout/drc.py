#!/usr/bin/python3
"""Run the IHP SG13G2 kit's KLayout DRC on one cell and count what it found.

    drc.py --gds F --cell C --run-dir D [--json OUT] [--allow-multiple-tops]

Runs, in place, with $PYTHON_EXE (default /opt/eda/bin/python):

    run_drc.py --path=F --topcell=C --run_dir=D --no_density --density_thr=1

(one thread in the sg13g2_maximal deck: see drc_threads(); a crashed or hung run is run
again, see run_drc() and flow/klayout/README.md), i.e. the main deck plus its default extra rules (sg13g2_maximal.drc: TGO.*, Gat.a3/a4,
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
Exit 0 clean, 1 violations, 2 usage/input/tool error or a run that did not finish (then
--json OUT writes OUT's failure file, OUT with .error.json, and removes OUT).

Importable: run_drc(gds, cell, run_dir) -> dict (raises kitglue.GlueError; KitRunError for a
run that did not finish). A layout whose
bytes, cell and kit decks were checked before gets that run's report (see cache_dir()).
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
from flow import kit  # noqa: E402
from flow.klayout.kitglue import (CRASH_MARKS, GlueError, KitRunError, KitTimeout, check_gds, first_error,  # noqa: E402
                                  has_crash_mark, kit_drc_script, kit_python, kit_retries, kit_timeout, run_logged,
                                  run_with_retries, tail, write_failure, write_verdict, deck_key, sha_file)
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


# ------------------------------------------------------------------ result cache
# The kit's DRC is a pure function of the layout's bytes, the cell, the kit's decks and
# KLayout: the same GDS checked twice (a lab reference measured for the grader's cache and
# then graded as a submission, the same cell built by two tests) gets the first run's
# report database, copied into the new run folder, instead of a second run of 20-100 s.
# The key holds every input; APSTEP_DRC_CACHE=off turns the cache off, another value
# moves it (default build/cache/kit-drc under the repository).
_ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))


def cache_dir():
    v = os.environ.get("APSTEP_DRC_CACHE", "")
    if v.lower() == "off":
        return None
    return os.path.abspath(v) if v else os.path.join(_ROOT, "build", "cache", "kit-drc")


def _deck_key():
    """The kit's DRC script, every file of its rule decks, its Python and KLayout's version."""
    return deck_key(kit_drc_script())


def _cache_key(gds, cell, allow_multiple_tops):
    h = sha_file(gds)
    h.update(("|%s|%s|%s" % (cell, bool(allow_multiple_tops), _deck_key())).encode())
    return h.hexdigest()


def _cache_get(key, gds, cell, run_dir, info):
    d = cache_dir()
    meta = os.path.join(d, key, "result.json") if d else None
    if not meta or not os.path.isfile(meta):
        return None
    import shutil
    with open(meta) as f:
        res = json.load(f)
    os.makedirs(run_dir, exist_ok=True)
    stem = os.path.splitext(os.path.basename(gds))[0]
    prefix = os.path.join(run_dir, "%s_%s_" % (stem, cell))
    for stale in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(stale)
    used = []
    for suffix in res["lyrdb_suffixes"]:
        dst = prefix + suffix
        shutil.copyfile(os.path.join(d, key, suffix), dst)
        used.append(dst)
    log = os.path.join(run_dir, "kit_drc.log")
    with open(log, "w") as f:
        f.write("kit DRC not run again: the same layout bytes, cell and kit decks were checked before; their "
                "report database is copied from %s\n" % os.path.join(d, key))
    res.pop("lyrdb_suffixes")
    res.update(gds=gds, cell=cell, run_dir=run_dir, lyrdb=used, kit_log=log, top_cells=info["top_cells"],
               cached=key)
    return res


def _cache_put(key, res, prefix):
    d = cache_dir()
    if not d:
        return
    import shutil
    import tempfile
    os.makedirs(d, exist_ok=True)
    tmp = tempfile.mkdtemp(prefix=".tmp.", dir=d)
    try:
        meta = {k: v for k, v in res.items() if k not in ("gds", "run_dir", "lyrdb", "kit_log", "top_cells")}
        meta["lyrdb_suffixes"] = []
        for p in res["lyrdb"]:
            suffix = p[len(prefix):] if p.startswith(prefix) else os.path.basename(p)
            shutil.copyfile(p, os.path.join(tmp, suffix))
            meta["lyrdb_suffixes"].append(suffix)
        with open(os.path.join(tmp, "result.json"), "w") as f:
            json.dump(meta, f)
        os.rename(tmp, os.path.join(d, key))     # atomic; another process's copy may be there first
    except OSError:
        shutil.rmtree(tmp, ignore_errors=True)


# The thread count of the kit's sg13g2_maximal deck (run_drc.py --density_thr; the kit's
# default is every CPU). KLayout 0.30.8 crashed (SIGSEGV in a worker thread of that deck)
# in 5 of 17 runs of one abutment layout with the default and in 0 of 12 with one thread;
# bench/kit_drc_threads.py measures the cost (README of flow/klayout). APSTEP_DRC_THREADS
# sets another count.
def drc_threads():
    v = os.environ.get("APSTEP_DRC_THREADS", "")
    return int(v) if v.isdigit() and int(v) > 0 else 1


def run_drc(gds, cell, run_dir, allow_multiple_tops=False, timeout=None, retries=None):
    """The one runner of the kit's DRC. A run that crashed (KLayout's crash handler in a log,
    or the kit died of a signal) or hung (no end within timeout) gave no verdict: it is run
    again, up to `retries` times (kitglue.run_with_retries), and the result lists it under
    "retried". A run that did not finish raises kitglue.KitRunError, whose first line names
    the log's first error line and the log; nothing is cached for it."""
    gds = os.path.abspath(gds)
    run_dir = os.path.abspath(run_dir)
    timeout = kit_timeout() if timeout is None else timeout
    info = check_gds(gds, cell, allow_multiple_tops)
    key = _cache_key(gds, cell, allow_multiple_tops) if cache_dir() else None
    hit = _cache_get(key, gds, cell, run_dir, info) if key else None
    if hit:
        return hit
    res = run_with_retries(lambda note: _run_drc(gds, cell, run_dir, info, timeout, note),
                           "kit DRC of %s" % cell, retries, LOG)
    if key:
        stem = os.path.splitext(os.path.basename(gds))[0]
        _cache_put(key, res, os.path.join(run_dir, "%s_%s_" % (stem, cell)))
    return res


def _run_drc(gds, cell, run_dir, info, timeout, note=()):
    script = kit_drc_script()
    if not os.path.isfile(script):
        raise GlueError("kit DRC script not found: %s (PDK_ROOT=%s)" % (script, kit.pdk_root()))
    os.makedirs(run_dir, exist_ok=True)
    stem = os.path.splitext(os.path.basename(gds))[0]
    prefix = os.path.join(run_dir, "%s_%s_" % (stem, cell))
    for stale in glob.glob(os.path.join(run_dir, "*.lyrdb")) + glob.glob(prefix + "*.log"):
        os.remove(stale)
    cmd = [kit_python(), script, "--path=" + gds, "--topcell=" + cell,
           "--run_dir=" + run_dir, "--no_density", "--density_thr=%d" % drc_threads()]
    log = os.path.join(run_dir, "kit_drc.log")
    deck_logs = [prefix + d + ".log" for d in DECKS]
    what = "kit DRC of %s (cell %s)" % (gds, cell)
    t0 = time.time()
    try:
        rc, secs = run_logged(cmd, log, timeout, note)
    except KitTimeout:
        raise KitRunError(what, "no end within %d s" % timeout, log, "command: " + " ".join(cmd), hung=True)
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
        crashed = has_crash_mark([log] + deck_logs) or rc < 0 or rc >= 128
        cause = first_error([log] + deck_logs) or problems[0]
        if crashed and not any(m in cause for m in CRASH_MARKS):
            cause = "KLayout crashed (%s)" % cause
        raise KitRunError(what, cause, log, "  %s\n  command: %s\n--- tail of %s ---\n%s"
                          % ("\n  ".join(problems), " ".join(cmd), log, tail(log)), crashed=crashed)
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
    ap.add_argument("--timeout", type=int, help="seconds one kit run may take (default %d)" % kit_timeout())
    ap.add_argument("--retries", type=int, help="runs again after a crash or hang (default %d)" % kit_retries())
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        return 2 if e.code else 0
    try:
        res = run_drc(a.gds, a.cell, a.run_dir, a.allow_multiple_tops, a.timeout, a.retries)
    except GlueError as e:
        LOG.error("%s", e)
        if a.json:
            write_failure(a.json, "drc", e)
        return 2
    print(format_report(res))
    if a.json:
        write_verdict(a.json, res)
    return 0 if res["clean"] else 1


if __name__ == "__main__":
    sys.exit(main())
