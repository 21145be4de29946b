"""Stage 2, LVS: the kit's KLayout LVS (run_lvs.py, flat mode) against the lab's
hand-written CDL, through flow/klayout/lvs.py, which reads the verdict from the cross
reference and the kit's log (the kit's exit status is 0 either way) and describes the
differences. Here those descriptions are sorted and worded for a student."""
import glob
import os
import re

from .. import paths
from ..errors import ToolError
from . import StageResult, lvs_fallback

MAX_NET_LINES = 4


def explain(r):
    """Student-facing lines from lvs.py's result, most useful first."""
    out = []
    for p in r.get("unmatched_pins", []):
        line = p
        if "has no layout pin" in p or "carries no label" in p:
            line += (" - put a text label with exactly the pin's name on the pin's metal "
                     "(layer <metal>/25 text, e.g. Metal2 10/25) over the wire of that net")
        out.append("Pin: " + line)
    for p in r.get("problems", []):
        if "internal error in its netlist compare" in p:
            continue      # a note about the tool, not about the layout (kept in details)
        out.append(p)
    for k, v in r.get("device_counts", {}).items():
        if v["layout"] != v["schematic"]:
            out.append("Device count: the layout has %d %s, the schematic %d"
                       % (v["layout"], k, v["schematic"]))
    for h in r.get("hints", []):
        if not h.startswith("device count"):
            out.append("Hint: " + h)
    for d in r.get("device_mismatches", []):
        out.append("Device: " + d)
    for d in r.get("unmatched_devices", []):
        out.append("Device: " + d)
    nets = r.get("unmatched_nets", [])
    for n in nets[:MAX_NET_LINES]:
        out.append("Net: " + n)
    if len(nets) > MAX_NET_LINES:
        out.append("... %d more net difference(s) (see the JSON)" % (len(nets) - MAX_NET_LINES))
    if any(re.search(r"\$\d", line) for line in out):
        out.append("(Names like $4 are the extractor's numbers for layout nets and devices that carry no "
                   "label; '$4(=MP0)' is the layout device paired with schematic device MP0.)")
    return out


def _kit_comparison_crashed(run_dir):
    for p in glob.glob(os.path.join(run_dir, "*.log")):
        with open(p, errors="replace") as f:
            t = f.read()
        if "Internal error" in t and "LayoutVsSchematic::compare" in t:
            m = re.search(r"Internal error: ([^\n]*)", t)
            return m.group(1).strip() if m else "internal error in LayoutVsSchematic::compare"
    return None


def run(gds, cell, cdl, run_dir, timeout):
    from kitglue import GlueError
    from lvs import run_lvs
    res = StageResult("lvs")
    stem = os.path.splitext(os.path.basename(gds))[0]
    extracted = os.path.join(run_dir, stem + "_extracted.cir")
    try:
        r = run_lvs(gds, cell, cdl, run_dir, "flat", timeout=timeout)
    except GlueError as e:
        crash = _kit_comparison_crashed(run_dir)
        if crash and os.path.isfile(extracted):
            return _fallback(res, cdl, extracted, cell, crash, str(e))
        raise ToolError("LVS of %s (cell %s) could not run: %s" % (gds, cell, e))
    engine = r.get("engine", "klayout")
    res.details = {k: r.get(k) for k in ("match", "engine", "kit_verdict", "device_counts", "unmatched_pins",
                                          "unmatched_devices", "device_mismatches", "unmatched_nets",
                                          "hints", "problems", "warnings")}
    res.details.update({"deck": "kit run_lvs.py (KLayout), flat mode, strict ports",
                        "schematic": paths.rel(cdl), "lvsdb": paths.rel(r["lvsdb"]) if r.get("lvsdb") else None,
                        "netgen_report": paths.rel(r["netgen_report"]) if r.get("netgen_report") else None,
                        "kit_seconds": r.get("seconds")})
    if engine != "klayout":
        res.details["deck"] = ("kit run_lvs.py (KLayout) stopped with an internal error; verdict from "
                               "flow/klayout/lvs.py's second route: %s" % engine)
    if r["match"]:
        return res.done("pass", "layout matches the schematic %s%s"
                        % (os.path.basename(cdl), "" if engine == "klayout" else " (verdict by %s)" % engine))
    msgs = explain(r)
    if engine != "klayout" and os.path.isfile(extracted):
        # The second route says only "do not match": name the devices from the kit's
        # extracted netlist, which KLayout wrote before its comparison stopped.
        try:
            c = lvs_fallback.compare(cdl, extracted, cell)
            res.details["device_comparison"] = c
            msgs = ["Device: " + m for m in c["messages"]] + msgs
        except (SystemExit, OSError, ValueError) as e:
            res.details["device_comparison_error"] = str(e)
    if not msgs:
        msgs = ["the kit reports a mismatch without naming a difference; open %s in KLayout's "
                "netlist browser" % (res.details["lvsdb"] or run_dir)]
    first = msgs[0] if len(msgs[0]) < 140 else msgs[0][:137] + "..."
    return res.done("fail", "layout does not match the schematic: " + first, msgs)


def _fallback(res, cdl, extracted, cell, crash, why):
    try:
        c = lvs_fallback.compare(cdl, extracted, cell)
    except (SystemExit, OSError, ValueError) as e:
        raise ToolError("the kit's LVS comparison crashed (%s) and the extracted netlist %s could "
                        "not be compared: %s" % (crash, extracted, e))
    res.details = {"deck": "kit run_lvs.py (KLayout) extraction; comparison by the grader",
                   "kit_comparison_crash": crash, "schematic": paths.rel(cdl),
                   "extracted": paths.rel(extracted), "fallback": c}
    if c["equal"]:
        raise ToolError("the kit's LVS comparison crashed (%s) although the extracted netlist %s "
                        "equals the schematic device by device: cannot give an LVS verdict (%s)"
                        % (crash, extracted, why))
    msgs = ["(The kit's KLayout comparison stopped with an internal error on this layout; the "
            "grader compared the kit's extracted netlist with the schematic itself.)"]
    msgs += ["Device: " + m for m in c["messages"]]
    return res.done("fail", "layout does not match the schematic: %d device difference(s)"
                    % len(c["messages"]), msgs)
