#!/usr/bin/python3
"""Check lab 6's pad-ring segment: build it from segment.json, then
  drc  the kit DRC (drc.py: run_drc.py --no_density, extra rules on) of the segment and of
       the same pads alone (the baseline), both at once; every marker is compared by rule and
       place: the segment passes when each of its markers is one of the baseline's (same
       rule, same geometry) and so none is added. The baseline is reported by rule and pad.
  lvs  the kit LVS (deep mode) of the segment against the hand-written netlist, the pads'
       insides taken from the kit's own extraction of the pads alone (pad_segment.py
       explains why the kit CDL's pad subcircuits cannot match); and, reported only, the
       same LVS against the kit CDL's pad subcircuits.

    pad_segment_check.py --spec segment.json --builder apstep-build --out-dir D
                         [--set KEY=JSON ...] [--stages drc,lvs] [--expect-fail STAGE]

Prints a JSON report (and writes it to D/report.json); exit 0 when every stage passed (or,
with --expect-fail STAGE, when that stage failed and the report says why), 1 otherwise, 2
when a stage could not run (the kit crashed or hung on every try, a build failed): then no
report.json but D/report.error.json with the cause and the log, so `make` runs it again
(flow/summary.py --segment prints the main job's line from either).
"""
import argparse
import json
import os
import re
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
from flow.klayout import pad_segment as ps  # noqa: E402
from flow.klayout.drc import run_drc  # noqa: E402
from flow.klayout.lvs import run_lvs  # noqa: E402
from flow.klayout.kitglue import GlueError, write_failure, write_verdict  # noqa: E402
from flow.errors import FlowError  # noqa: E402


def markers(lyrdb_paths):
    """(rule, cell, geometry text normalised) for every item."""
    out = []
    for p in lyrdb_paths:
        root = ET.parse(p).getroot()
        items = root.find("items")
        for it in (items.findall("item") if items is not None else []):
            rule = (it.findtext("category") or "").replace("'", "").strip()
            cell = (it.findtext("cell") or "").strip()
            vals = it.find("values")
            geo = " ".join((v.text or "").strip() for v in vals.findall("value")) if vals is not None else ""
            out.append((rule, cell, geo))
    return out


def where(geo):
    nums = [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?", geo)]
    xs, ys = nums[0::2], nums[1::2]
    return [round((min(xs) + max(xs)) / 2, 3), round((min(ys) + max(ys)) / 2, 3)] if xs else None


def drc_stage(seg, pads, spec, out, baseline=None):
    """The segment's DRC against the pads' own markers. baseline: an earlier run_drc()
    result of the same pads at the same places (the grader keeps one per placement);
    without it the pads alone are checked here, at the same time as the segment."""
    if baseline is None:
        with ThreadPoolExecutor(max_workers=2) as ex:
            fs = ex.submit(run_drc, seg["gds"], seg["cell"], os.path.join(out, "drc_segment"))
            fp = ex.submit(run_drc, pads["gds"], pads["cell"], os.path.join(out, "drc_pads"))
            rs, rp = fs.result(), fp.result()
    else:
        rs, rp = run_drc(seg["gds"], seg["cell"], os.path.join(out, "drc_segment")), baseline
    ms, mp = markers(rs["lyrdb"]), markers(rp["lyrdb"])
    # a marker is identified by rule and geometry; the cell names differ only in the top
    key = lambda m: (m[0], m[1] if m[1] not in (seg["cell"], pads["cell"]) else "<top>", m[2])  # noqa: E731
    base = {}
    for m in mp:
        base[key(m)] = base.get(key(m), 0) + 1
    added = []
    for m in ms:
        k = key(m)
        if base.get(k, 0) > 0:
            base[k] -= 1
        else:
            added.append({"rule": m[0], "cell": m[1], "at_um": where(m[2])})
    gone = sum(v for v in base.values() if v > 0)
    pitch = float(spec["pitch"])
    by_pad = {}
    for m in mp:
        c = where(m[2])
        name = m[1]
        if name == pads["cell"] and c:
            i = int(c[0] // pitch)
            name = spec["pads"][i]["pad"] if 0 <= i < len(spec["pads"]) else "outside"
        by_pad.setdefault(name, {}).setdefault(m[0], 0)
        by_pad[name][m[0]] += 1
    return {"passed": not added and gone == 0,
            "segment_total": rs["total"], "segment_rules": {k: v["count"] for k, v in rs["rules"].items()},
            "baseline_total": rp["total"], "baseline_rules": {k: v["count"] for k, v in rp["rules"].items()},
            "baseline_by_pad": by_pad, "added": added[:50], "added_count": len(added),
            "baseline_markers_missing_in_segment": gone,
            "seconds": [rs["seconds"], rp["seconds"]]}


def lvs_stage(seg, res, out):
    r = run_lvs(seg["gds"], seg["cell"], res["lvs_netlist_kitx"], os.path.join(out, "lvs"), run_mode="deep")
    kit = run_lvs(seg["gds"], seg["cell"], res["lvs_netlist"], os.path.join(out, "lvs_kit_cdl"), run_mode="deep")
    return {"passed": bool(r.get("match")), "match": r.get("match"), "report": ps_format(r),
            "kit_cdl_pads_match": kit.get("match"),
            "kit_cdl_pads_note": "reported only: the kit's LVS does not extract the kit pads as the kit CDL says"}


def ps_format(r):
    from flow.klayout.lvs import format_report
    try:
        return format_report(r)
    except Exception:  # noqa: BLE001
        return str(r.get("match"))


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--spec", required=True)
    ap.add_argument("--builder", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--set", action="append", default=[])
    ap.add_argument("--stages", default="drc,lvs")
    ap.add_argument("--expect-fail")
    a = ap.parse_args(argv)
    out = os.path.abspath(a.out_dir)
    os.makedirs(out, exist_ok=True)
    report_path = os.path.join(out, "report.json")
    try:
        report = check(a, out)
    except (GlueError, FlowError) as e:
        print("pad_segment_check: %s" % e, file=sys.stderr)
        write_failure(report_path, "segment", e)
        return 2
    write_verdict(report_path, report)
    ok = all(s["passed"] for s in report["stages"].values())
    print(json.dumps(report, indent=1))
    if a.expect_fail:
        st = report["stages"].get(a.expect_fail)
        caught = st is not None and not st["passed"]
        print("expected %s to fail: %s" % (a.expect_fail, "caught" if caught else "NOT caught"))
        return 0 if caught else 1
    return 0 if ok else 1


def check(a, out):
    spec = ps.load_spec(a.spec, a.set)
    seg = ps.build(spec, a.builder, out)
    pads = ps.build(spec, a.builder, out, pads_only=True)
    res = dict(seg)
    slices = ps.build_slices(spec, a.builder, os.path.join(out, "slices"))
    top = os.path.join(os.path.dirname(os.path.abspath(a.spec)), spec["cell"] + ".cdl")
    res["lvs_netlist"] = ps.write_lvs_netlist(spec, slices, top, os.path.join(out, spec["cell"] + ".lvs.cdl"))
    stages = a.stages.split(",")
    report = {"spec": a.spec, "set": a.set, "cell": spec["cell"], "stages": {}}
    if "lvs" in stages:
        pl, ports = ps.kit_pad_netlist(pads["gds"], pads["cell"], os.path.join(out, "pads_net_only"))
        res["lvs_netlist_kitx"] = ps.write_kitx_netlist(spec, slices, top, pl, ports,
                                                        os.path.join(out, spec["cell"] + ".kitx.cdl"))
        report["stages"]["lvs"] = lvs_stage(seg, res, out)
    if "drc" in stages:
        report["stages"]["drc"] = drc_stage(seg, pads, spec, out)
    return report


if __name__ == "__main__":
    sys.exit(main())
