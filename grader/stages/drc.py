"""Stage 1, DRC: the kit's run_drc.py --no_density with its extra rules (thick-oxide
rules TGO.*, Gat.a3/a4, NW.c1 live only there), through flow/klayout/drc.py, which
counts violations from the report database, not from the kit's exit status.

For a lab's slice (not the kit's cell) the stage also checks that the cell abuts
(stages/abutment.py): its width is the template's (the pad pitch), its rails reach both
side edges, and `count` copies side by side (x = 0, W, 2W, ...) are as clean as the cell
alone. The array's kit DRC runs at the same time as the cell's (two kit processes, each
single-threaded), so the stage takes about as long as one run. A row cell (grading.json
"abutment": {"template": "row"}) is checked among the kit's standard cells instead
(abutment.prepare_row). The stage fails when either the cell or the abutment fails."""
import os
from concurrent.futures import ThreadPoolExecutor

from .. import paths  # noqa: F401
from ..errors import ToolError
from . import StageResult, abutment as abut

MAX_RULES_LISTED = 12
DECK = "kit run_drc.py --no_density (main deck + sg13g2_maximal extra rules)"


def _drc(gds, cell, run_dir, timeout):
    """The kit's DRC through the project's one runner (flow/klayout/drc.py run_drc): a run in
    which KLayout crashed or hung gave no result and is run again there (seen with KLayout
    0.30.8 on lab 7's row arrangement: SIGSEGV in its deep-mode teardown, and once no progress
    for 900 s at the first rule of the sg13g2_maximal deck); the result then lists it under
    `retried`. A run that did not finish is a tool error (exit 2) naming the cause and the log."""
    from flow.klayout.kitglue import GlueError
    from flow.klayout.drc import run_drc
    try:
        return run_drc(gds, cell, run_dir, timeout=timeout)
    except GlueError as e:
        raise ToolError("DRC of %s (cell %s) could not run: %s" % (gds, cell, e))


def run(gds, cell, run_dir, timeout, abutment=None):
    res = StageResult("drc")
    prep = None
    if abutment:
        prep = abut.prepare(gds, cell, os.path.join(run_dir, "abutment"), abutment)
    ra = None
    if prep and prep["array_gds"]:
        # one core: one after the other (same work, no thrashing); else both at once
        workers = 2 if len(os.sched_getaffinity(0)) > 1 else 1
        with ThreadPoolExecutor(max_workers=workers) as ex:
            fs = ex.submit(_drc, gds, cell, run_dir, timeout)
            fa = ex.submit(_drc, prep["array_gds"], prep["array_cell"], os.path.join(run_dir, "abutment", "drc"),
                           timeout)
            r, ra = fs.result(), fa.result()
        abut.compare(prep, r, ra)
        prep["kit_seconds"] = ra["seconds"]
        prep["report_db"] = [paths.rel(p) for p in ra["lyrdb"]]
        prep["array_gds"] = paths.rel(prep["array_gds"])
    else:
        r = _drc(gds, cell, run_dir, timeout)
    rules = []
    for name, v in r["rules"].items():
        rules.append({"rule": name, "count": v["count"], "first_at_um": v["first_um"],
                      "description": v.get("description", ""), "cell": v.get("cell", cell)})
    res.details = {"deck": DECK, "total": r["total"], "rules": rules,
                   "report_db": [paths.rel(p) for p in r["lyrdb"]], "kit_seconds": r["seconds"]}
    cached = [what for what, x in (("cell", r), ("abutment", ra)) if x and x.get("cached")]
    if cached:      # the kit did not run now: its report for the same bytes was reused (flow/klayout/drc.py)
        res.details["cached"] = cached
        res.details["kit_seconds_first_run"] = r["seconds"]
    retried = [x for x in (r, ra) if x and x.get("retried")]
    if retried:
        res.details["crash_retried"] = [x["cell"] for x in retried]
        res.details["retried_runs"] = [dict(run, cell=x["cell"]) for x in retried for run in x["retried"]]
    abut_words = ""
    if prep is not None:
        prep["passed"] = not prep["faults"]
        prep["cell_total"] = r["total"]
        res.details["abutment"] = prep
        abut_words = abut.words(prep)
    said_cached = cached_words(cached, r["seconds"])
    if r["clean"] and (prep is None or prep["passed"]):
        return res.done("pass", "DRC clean (kit deck with extra rules, no density)" +
                        ("; " + abut_words if abut_words else "") + said_cached)
    msgs = []
    for i, v in enumerate(rules[:MAX_RULES_LISTED]):      # numbered as the picture's markers (grader/picture.py)
        where = ("at (%.3f, %.3f) um" % tuple(v["first_at_um"])) if v["first_at_um"] else "(no location)"
        what = (" - %s" % v["description"]) if v["description"] else ""
        msgs.append("(%d) rule %s%s: %d violation(s), the first %s" % (i + 1, v["rule"], what, v["count"], where))
    if len(rules) > MAX_RULES_LISTED:
        msgs.append("... and %d more rule(s); see %s" % (len(rules) - MAX_RULES_LISTED,
                                                         ", ".join(res.details["report_db"])))
    if prep is not None and not prep["passed"]:
        msgs.extend(prep["faults"])
        msgs.append(abut.hint(prep))
    dbs = res.details["report_db"] + ((prep or {}).get("report_db") or [])
    msgs.append("Every marker is drawn in layout.png, numbered as this list; the report database%s: %s (and "
                "drc.lyrdb beside the report: see 'Open the markers in KLayout' below)."
                % ("s" if len(dbs) > 1 else "", ", ".join(dbs)))
    if r["clean"]:
        summary = "DRC clean alone, but the cell " + abut_words
    else:
        summary = "%d DRC violation(s) of %d rule(s): %s" % (r["total"], len(rules),
                                                               ", ".join(v["rule"] for v in rules[:6]))
        if abut_words and not prep["passed"]:
            summary += "; the cell " + abut_words
    return res.done("fail", summary + said_cached, msgs)


def cached_words(cached, first_seconds):
    """The stage took under a second because the kit did not run: say so, and what the run took."""
    if not cached:
        return ""
    return (" [kit DRC not run again: the result of an earlier run on the same bytes (%s) was reused from the "
            "cache; that run took %.1f s]" % (" and ".join("the cell" if c == "cell" else "the abutment row"
                                                          for c in cached), first_seconds))

