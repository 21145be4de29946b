"""Stage 1, DRC: the kit's run_drc.py --no_density with its extra rules (thick-oxide
rules TGO.*, Gat.a3/a4, NW.c1 live only there), through flow/klayout/drc.py, which
counts violations from the report database, not from the kit's exit status."""
from .. import paths  # noqa: F401
from ..errors import ToolError
from . import StageResult

MAX_RULES_LISTED = 12


def run(gds, cell, run_dir, timeout):
    from kitglue import GlueError
    from drc import run_drc
    res = StageResult("drc")
    try:
        r = run_drc(gds, cell, run_dir, timeout=timeout)
    except GlueError as e:
        raise ToolError("DRC of %s (cell %s) could not run: %s" % (gds, cell, e))
    rules = []
    for name, v in r["rules"].items():
        rules.append({"rule": name, "count": v["count"], "first_at_um": v["first_um"],
                      "description": v.get("description", ""), "cell": v.get("cell", cell)})
    res.details = {"deck": "kit run_drc.py --no_density (main deck + sg13g2_maximal extra rules)",
                   "total": r["total"], "rules": rules, "report_db": [paths.rel(p) for p in r["lyrdb"]],
                   "kit_seconds": r["seconds"]}
    if r["clean"]:
        return res.done("pass", "DRC clean (kit deck with extra rules, no density)")
    msgs = []
    for v in rules[:MAX_RULES_LISTED]:
        where = ("at (%.3f, %.3f) um" % tuple(v["first_at_um"])) if v["first_at_um"] else "(no location)"
        what = (" - %s" % v["description"]) if v["description"] else ""
        msgs.append("rule %s%s: %d violation(s), the first %s" % (v["rule"], what, v["count"], where))
    if len(rules) > MAX_RULES_LISTED:
        msgs.append("... and %d more rule(s); see %s" % (len(rules) - MAX_RULES_LISTED,
                                                         ", ".join(res.details["report_db"])))
    msgs.append("Open the report database in KLayout (Tools > Marker Browser) to see every marker.")
    return res.done("fail", "%d DRC violation(s) of %d rule(s): %s"
                    % (r["total"], len(rules), ", ".join(v["rule"] for v in rules[:6])), msgs)
