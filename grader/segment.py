"""Lab 6 (grading.json kind "pad_segment"): grade a student's pad-ring segment.

    apstep grade lab6_pad_segment segment.gds

The assignment is data, labs/lab6_pad_segment/segment.json (the pads in order, the slice on
each, which slice drives which signal pad); the student draws the segment, with the kit's
pads instanced from the kit's GDS. Stages, in order (a failed stage stops the later ones):

  input       one top cell; the kit pads instanced directly in it, unchanged (the XOR
              with the kit's cell of the same name is empty), in the assignment's order at
              x = i * pitch, y = 0, upright; one cell instance (the slice) above each pad
  drc         the kit's DRC of the segment and of the same pads alone (the baseline, made
              from the student's own pad placements), compared marker by marker: no
              marker added, none missing (flow/klayout/pad_segment_check.drc_stage)
  lvs         the kit's LVS (deep) against the lab's hand-written netlist, the pads' insides
              from the kit's own extraction of the pads alone (lab README: why)
  simulation  the slice above the signal pad, cut out and extracted by Magic with its
              parasitic C, with the kit's pad SPICE, at the lab's corners
              (flow/klayout/pad_segment_sim.py); delays beside the reference segment's

The reference segment is built from segment.json and graded the same way once; its result
is kept in build/grader/cache/<lab>/<fingerprint of its sources>/.

Output (default build/grader/lab6_pad_segment/<student>/): submitted.gds, grade.json,
report.md, work/; an earlier grade.json and report.md are kept as NAME.~N~ (never
overwritten), an earlier different submitted.gds as submitted.gds.~N~."""
import datetime
import hashlib
import json
import os
import time
from concurrent.futures import ThreadPoolExecutor

from . import VERSION, paths
from .errors import ConfigError, GraderError, InputError, ToolError, coded
from .fsutil import atomic_copy, atomic_write_json, atomic_write_text, fresh_dir, sha256_file, student_folder, \
    student_of
from .report import keep_previous_set
from .stages import StageResult, skipped

from .stages import ORDER_OF

STAGES = ORDER_OF["pad_segment"]
PLACE_TOL_UM = 0.001


def _flow():
    """The lab's tool glue (flow/klayout), imported in place."""
    from flow.klayout import pad_segment as ps
    from flow.klayout import pad_segment_check as psc
    from flow.klayout import pad_segment_sim as pss
    return ps, psc, pss


def validate(data, where, folder):
    """grading.json of a pad_segment lab: cell, assignment, schematic_cdl, simulation, policy."""
    for key, typ in (("cell", str), ("assignment", str), ("schematic_cdl", str), ("simulation", dict),
                     ("policy", dict)):
        if not isinstance(data.get(key), typ):
            raise ConfigError("%s: %r must be given as %s" % (where, key, typ.__name__))
    for rel in (data["assignment"], data["schematic_cdl"]):
        if not os.path.isfile(os.path.join(folder, rel)):
            raise ConfigError("%s: %s does not exist" % (where, os.path.join(folder, rel)))
    pts = data["policy"].get("stage_points")
    if not isinstance(pts, dict) or set(pts) != set(STAGES):
        raise ConfigError("%s: policy.stage_points must give points for exactly %s" % (where, ", ".join(STAGES)))
    from flow.spice import ls_bench     # flow/spice, on the path through grader.paths
    for c in data["simulation"].get("corners", []):
        if c not in ls_bench.CORNERS:
            raise ConfigError("%s: simulation corner %r is not in flow/spice/ls_bench.CORNERS" % (where, c))


def _spec(lab):
    ps, _, _ = _flow()
    return ps.load_spec(os.path.join(lab.folder, lab.data["assignment"]))


# ------------------------------------------------------------------ stages
def stage_input(gds, cell, lab, spec, work):
    """The file, its top cell and its pads; returns (StageResult, facts)."""
    from .stages import inputs
    ps, _, _ = _flow()
    r0, _ = inputs.check(gds, cell, lab.cell)
    r = StageResult("input")
    r.details = dict(r0.details)
    seg = ps.read_segment(gds, cell)
    r.details["pads"], r.details["instances"] = seg["pads"], seg["others"]
    pitch = float(spec["pitch"])
    want = [p["pad"] for p in spec["pads"]]
    msgs = []
    if seg["pads_below_top"]:
        msgs.append(coded("APS-SEG-101", "the kit pads %s sit inside a cell of yours: instance every pad directly "
                          "in %s (the lab grades the pads as the kit's own cells placed in the top)"
                          % (", ".join(seg["pads_below_top"]), cell)))
    got = [p["pad"] for p in seg["pads"]]
    if got != want and not msgs:
        msgs.append(coded("APS-SEG-102", "the pads, left to right, are %s; the assignment (%s) asks for %s"
                          % (", ".join(got) or "none", lab.data["assignment"], ", ".join(want))))
    if not msgs:
        for i, p in enumerate(seg["pads"]):
            off = (p["x"] - i * pitch, p["y"])
            if abs(off[0]) > PLACE_TOL_UM or abs(off[1]) > PLACE_TOL_UM or p["rot"] or p["mirror"] or p["array"]:
                msgs.append(coded("APS-SEG-103", "pad %d (%s) is at (%.3f, %.3f) um%s%s; it belongs at (%.1f, 0) um, "
                                  "upright (the 80 um pad pitch, bond pads at y = 0)"
                                  % (i, p["pad"], p["x"], p["y"], ", rotated %g deg" % p["rot"] if p["rot"] else "",
                                     ", mirrored" if p["mirror"] else "", i * pitch)))
    if not msgs:
        diffs = ps.kit_pad_diffs(gds, sorted(set(got)))
        for name, d in sorted(diffs.items()):
            if d:
                msgs.append(coded("APS-SEG-104", "your cell %s is not the kit's %s: %s. Instance the kit's pad "
                                  "unchanged (read it from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds)"
                                  % (name, name, d)))
        r.details["kit_pad_xor"] = diffs
    if msgs:
        return r.done("fail", msgs[0].split("] ", 1)[-1].split(":")[0], msgs), seg
    return r.done("pass", "%d kit pads in order on the %g um pitch, each the kit's own cell; %d other instance(s)"
                  % (len(got), pitch, len(seg["others"]))), seg


def _netlists(lab, spec, pads_gds, pads_cell, out):
    """The LVS netlists for this placement of the pads: the kit LVS's extraction of the pads
    alone + the slices' CDLs + the hand-written top (graded), and the kit CDL's pads
    (reported). Kept in the cache by the placement and the sources."""
    ps, _, _ = _flow()
    slices = ps.build_slices(spec, paths.BUILDER, os.path.join(out, "slices"))
    top = os.path.join(lab.folder, lab.data["schematic_cdl"])
    kit_cdl = ps.write_lvs_netlist(spec, slices, top, os.path.join(out, spec["cell"] + ".lvs.cdl"))
    pl, ports = ps.kit_pad_netlist(pads_gds, pads_cell, os.path.join(out, "pads_net_only"))
    kitx = ps.write_kitx_netlist(spec, slices, top, pl, ports, os.path.join(out, spec["cell"] + ".kitx.cdl"))
    return {"lvs_netlist": kit_cdl, "lvs_netlist_kitx": kitx}


def _fingerprint(*parts):
    h = hashlib.sha256()
    for p in parts:
        h.update(json.dumps(p, sort_keys=True).encode() if not isinstance(p, bytes) else p)
    return h.hexdigest()[:16]


def _sources_fingerprint(lab, spec):
    """The files that decide the reference segment and the netlists."""
    files = [os.path.join(lab.folder, lab.data["assignment"]), os.path.join(lab.folder, lab.data["schematic_cdl"]),
             os.path.join(paths.TEMPLATES, "slice80.tmpl"), paths.BUILDER]
    for p in spec["pads"]:
        src = os.path.join(paths.LABS, p["slice"])
        files += [src, os.path.splitext(src)[0] + ".cdl"]
    code = [os.path.join(paths.FLOW_KLAYOUT, f) for f in ("pad_segment.py", "pad_segment_check.py",
                                                          "pad_segment_sim.py")]
    code.append(os.path.join(paths.FLOW_SPICE, "kit_errata.py"))
    return _fingerprint([(os.path.relpath(f, paths.REPO), sha256_file(f) if os.path.isfile(f) else None)
                         for f in sorted(set(files + code))], lab.data.get("simulation"), paths.pdk_root())


def run_stages(gds, cell, lab, spec, work, progress=None, label="", checks=("drc", "lvs")):
    """The four stages on one segment layout (checks: which of drc and lvs to run; the
    reference's are tested elsewhere). Returns {stages, status, stopped_at, reason,
    simulation} (JSON-ready); a tool crash is an 'error' stage."""
    ps, psc, pss = _flow()
    out = {"stage_objs": [], "stopped_at": None, "reason": None, "error": None, "simulation": None}
    tag = ("%s: " % label) if label else ""

    def record(r):
        out["stage_objs"].append(r)
        if progress:
            import sys
            print("apstep grade: %s[%-10s] %-4s %6.1f s  %s" % (tag, r.name, r.status, r.seconds, r.summary),
                  file=sys.stderr, flush=True)
        if r.status != "pass" and out["stopped_at"] is None:
            out["stopped_at"], out["reason"] = r.name, r.summary
        return r.status == "pass"

    def guarded(name, fn):
        from flow.errors import FlowError
        from flow.klayout.kitglue import GlueError
        try:
            return fn()
        except (InputError, ToolError, FlowError, GlueError) as e:
            r = StageResult(name)
            lines = str(e).splitlines()
            r.done("error", lines[0], lines[1:])
            kind = "input error" if isinstance(e, InputError) else "tool error"
            out["error"] = {"kind": kind, "stage": name, "message": str(e)}
            return r

    got = guarded("input", lambda: stage_input(gds, cell, lab, spec, work))
    if isinstance(got, StageResult):          # bad input or a tool crash
        record(got)
        return _finish(out)
    r, seg = got
    if not record(r):
        return _finish(out)

    if not checks:
        return _simulate_and_finish(out, gds, cell, lab, spec, seg, work, guarded, record)
    # the baseline (the kit pads alone where the student put them) and the netlists:
    # both depend only on the placement and the sources, so a batch makes them once
    cache = os.path.join(paths.CACHE, lab.name, _fingerprint(_sources_fingerprint(lab, spec), seg["pads"]))

    def baseline():
        done = os.path.join(cache, "baseline.json")
        if os.path.isfile(done):
            with open(done) as f:
                return json.load(f)
        tmp = fresh_dir(cache + ".tmp.%d" % os.getpid())
        b = ps.build_baseline(seg["pads"], tmp, cell + "_pads")
        from flow.klayout.drc import run_drc
        with ThreadPoolExecutor(max_workers=2) as ex:      # the kit DRC and LVS of the pads alone
            fd = ex.submit(run_drc, b["gds"], b["cell"], os.path.join(tmp, "drc_pads"))
            fn = ex.submit(_netlists, lab, spec, b["gds"], b["cell"], tmp)
            d, nets = fd.result(), fn.result()
        b.update(nets)
        b["drc"] = {"lyrdb": [os.path.relpath(x, tmp) for x in d["lyrdb"]], "total": d["total"],
                    "rules": d["rules"], "seconds": d["seconds"]}
        rel = {k: os.path.relpath(v, tmp) if isinstance(v, str) and v.startswith(tmp) else v for k, v in b.items()}
        with open(os.path.join(tmp, "baseline.json"), "w") as f:
            json.dump(rel, f)
        try:
            os.rename(tmp, cache)
        except OSError:          # another grader made it first: use that one
            import shutil
            shutil.rmtree(tmp, ignore_errors=True)
        with open(done) as f:
            rel = json.load(f)
        return rel
    t0 = time.monotonic()
    try:
        base = baseline()
    except Exception as e:  # noqa: BLE001  the kit LVS or KLayout on the kit's own pads
        r = StageResult("drc")
        r.done("error", "could not make the pads' baseline: %s" % str(e).splitlines()[0])
        out["error"] = {"kind": "tool error", "stage": "drc", "message": str(e)}
        record(r)
        return _finish(out)
    base = {k: os.path.join(cache, v) if k in ("gds", "lvs_netlist", "lvs_netlist_kitx") else v
            for k, v in base.items()}
    base["drc"]["lyrdb"] = [os.path.join(cache, x) for x in base["drc"]["lyrdb"]]
    baseline_s = round(time.monotonic() - t0, 1)

    def drc():
        r = StageResult("drc")
        d = psc.drc_stage({"gds": gds, "cell": cell}, {"gds": base["gds"], "cell": base["cell"]}, spec,
                          os.path.join(work, "drc"), baseline=base["drc"])
        d["baseline_seconds"] = baseline_s
        r.details = d
        if d["passed"]:
            return r.done("pass", "%d markers, all of them the kit pads' own (baseline %d: %s); 0 added"
                          % (d["segment_total"], d["baseline_total"],
                             ", ".join("%s %d" % kv for kv in sorted(d["baseline_rules"].items()))))
        msgs = []
        for i, a in enumerate(d["added"][:10]):      # numbered as layout.png numbers them (_picture)
            msgs.append(coded("APS-SEG-201", "(%d) %s at (%.3f, %.3f) um (cell %s): a marker the kit pads alone do "
                              "not have, so your geometry makes it" % (i + 1, a["rule"], a["at_um"][0], a["at_um"][1],
                                                                        a["cell"]) if a["at_um"] else
                              "%s (cell %s): a marker the kit pads alone do not have" % (a["rule"], a["cell"])))
        if d["baseline_markers_missing_in_segment"]:
            msgs.append(coded("APS-SEG-202", "%d of the kit pads' own markers are gone in your segment: something "
                              "of yours covers or changes the pads" % d["baseline_markers_missing_in_segment"]))
        return r.done("fail", "%d marker(s) added to the kit pads' own, %d of theirs missing"
                      % (d["added_count"], d["baseline_markers_missing_in_segment"]), msgs)
    r = guarded("drc", drc)
    if not record(r):
        return _finish(out)

    def lvs():
        r = StageResult("lvs")
        d = psc.lvs_stage({"gds": gds, "cell": cell}, base, os.path.join(work, "lvs"))
        r.details = {k: v for k, v in d.items() if k != "report"}
        lines = [ln for ln in (d.get("report") or "").splitlines() if ln.strip()]
        if d["passed"]:
            return r.done("pass", "the segment matches %s (pads from the kit's extraction; against the kit CDL's "
                          "pads: %s, reported only)" % (lab.data["schematic_cdl"],
                                                        "match" if d["kit_cdl_pads_match"] else "mismatch"))
        return r.done("fail", "the segment does not match %s" % lab.data["schematic_cdl"],
                      [coded("APS-SEG-301", "the kit's LVS finds your segment's nets differ from the netlist: "
                             "check that every slice's VDD, VSS and IOVDD reach the pads' rails, that the slices "
                             "abut on the pitch, and that the signal slice's output reaches its pad")] + lines[:20])
    r = guarded("lvs", lvs)
    if not record(r):
        return _finish(out)
    return _simulate_and_finish(out, gds, cell, lab, spec, seg, work, guarded, record)


def _simulate_and_finish(out, gds, cell, lab, spec, seg, work, guarded, record):
    ps, _, pss = _flow()

    def simulation():
        r = StageResult("simulation")
        sim = lab.data["simulation"]
        pad_name = sim.get("pad", "sg13g2_IOPadAnalog")
        idx = [i for i, p in enumerate(spec["pads"]) if p.get("output_to")]
        if len(idx) != 1:
            raise ConfigError("%s: exactly one pad of the assignment must have output_to" % lab.data["assignment"])
        i = idx[0]
        pitch = float(spec["pitch"])
        pad_top = ps.PAD_H        # the pads' core side: a slice sits above it
        above = [o for o in seg["others"] if i * pitch <= (o["bbox"][0] + o["bbox"][2]) / 2 < (i + 1) * pitch
                 and o["bbox"][1] >= pad_top]
        if len(above) != 1:
            return r.done("fail", "no single slice cell above pad %d (%s)" % (i, pad_name), [coded(
                "APS-SEG-401", "the bench extracts the slice above pad %d (%s) as a cell of its own: %s. Place "
                "each slice as one cell instance on the core side of its pad" % (
                    i, pad_name, "found none" if not above else "found %d (%s)" % (
                        len(above), ", ".join(o["cell"] for o in above))))])
        scell = above[0]["cell"]
        sdir = os.path.join(work, "simulation")
        sgds = ps.cut_cell(gds, scell, os.path.join(sdir, scell + ".gds"))
        res = pss.run(sgds, scell, pad_name, sdir, sim.get("corners", ["tt", "ss"]), 0.0)
        r.details = {"slice_cell": scell, "pad": pad_name, **res}
        out["simulation"] = res
        bad = [c for c, v in res["corners"].items() if not v["functional"]]
        desc = ", ".join("%s %s/%s ns" % (c, _ns(v.get("tpd_rise_s")), _ns(v.get("tpd_fall_s")))
                         for c, v in res["corners"].items())
        if not bad:
            return r.done("pass", "slice %s drives the %s node rail to rail: delay rise/fall %s"
                          % (scell, pad_name, desc))
        msgs = []
        for c in bad:
            v = res["corners"][c]
            if v.get("error"):
                msgs.append(coded("APS-SEG-402", "%s: ngspice gave no result (%s)" % (c, v["error"])))
            elif not v.get("errata_hold"):
                msgs.append(coded("APS-SEG-403", "%s: a pad diode is forward biased (pad %.3f..%.3f V, padres "
                                  "%.3f..%.3f V): the pad node leaves the rails" % (
                                      c, v["pad_min_V"], v["pad_max_V"], v["padres_min_V"], v["padres_max_V"])))
            else:
                msgs.append(coded("APS-SEG-404", "%s: the pad node reaches %s V high and %s V low (need 95 %% and "
                                  "5 %% of IOVDD %.2f V), delays %s/%s ns (need under %.0f ns)" % (
                                      c, _v(v.get("pad_hi_V")), _v(v.get("pad_lo_V")), v["iovdd_V"],
                                      _ns(v.get("tpd_rise_s")), _ns(v.get("tpd_fall_s")), pss.PERIOD / 4 * 1e9)))
        return r.done("fail", "the pad node does not follow the input at %s" % ", ".join(bad), msgs)
    r = guarded("simulation", simulation)
    record(r)
    return _finish(out)


def _ns(v):
    return "n/a" if v is None else "%.2f" % (v * 1e9)


def _v(v):
    return "n/a" if v is None else "%.3f" % v


def _finish(out):
    names = [r.name for r in out["stage_objs"]]
    why = "stage %s failed" % out["stopped_at"] if out["stopped_at"] else "not run for this layout"
    for name in STAGES:
        if name not in names:
            out["stage_objs"].append(skipped(name, why))
    out["stages"] = [r.to_json() for r in out.pop("stage_objs")]
    out["status"] = "error" if out["error"] else ("pass" if out["stopped_at"] is None else "fail")
    return out


def score(lab, stages):
    pts = lab.data["policy"]["stage_points"]
    rows, total = [], 0.0
    for s in stages:
        got = pts[s["name"]] if s["status"] == "pass" else 0
        total += got
        rows.append({"item": s["name"], "points": got, "max": pts[s["name"]], "why": s["summary"]})
    mx = float(sum(pts.values()))
    return {"points": total, "max_points": mx, "percent": round(100.0 * total / mx, 1) if mx else 0.0,
            "full_marks": total == mx, "breakdown": rows}


# ------------------------------------------------------------------ the reference
def reference(lab, spec, progress=False):
    """The reference segment, built from the assignment and graded like a submission; kept
    in the cache by the fingerprint of its sources."""
    ps, _, _ = _flow()
    d = os.path.join(paths.CACHE, lab.name, "reference-" + _sources_fingerprint(lab, spec))
    done = os.path.join(d, "reference.json")
    if os.path.isfile(done):
        with open(done) as f:
            r = json.load(f)
        r["cache"] = "hit"
        return r
    tmp = fresh_dir(d + ".tmp.%d" % os.getpid())
    b = ps.build(spec, paths.BUILDER, os.path.join(tmp, "build"))
    # input and the bench only: the reference's DRC and LVS are checked by `make` and by
    # integration.lab6.grade.reference (which grades it as a submission)
    res = run_stages(b["gds"], b["cell"], lab, spec, os.path.join(tmp, "work"), progress, label="reference",
                     checks=())
    r = {"cell": b["cell"], "status": res["status"], "stages": res["stages"], "simulation": res["simulation"],
         "reason": res["reason"]}
    if res["status"] != "pass" or not res["simulation"]:
        raise ToolError("the lab's reference segment does not pass its own grading (%s: %s): fix the reference "
                        "before grading students; see %s" % (res["stopped_at"], res["reason"], tmp))
    atomic_write_json(os.path.join(tmp, "reference.json"), r, keep=False)
    try:
        os.rename(tmp, d)
    except OSError:
        import shutil
        shutil.rmtree(tmp, ignore_errors=True)
    with open(done) as f:
        r = json.load(f)
    r["cache"] = "built"
    return r


def _picture(gds, cell, lab, out_dir, stages):
    """layout.png: the student's part of the segment (the slices, straps and the pads' core
    side), the pads' rails and the pin names, each DRC marker the segment added numbered as
    the report lists them (grader/picture.py); the pads' own markers are not the student's."""
    from . import picture
    import klayout.db as db
    drc = next((s for s in stages if s["name"] == "drc"), {}).get("details") or {}
    markers = [{"number": i + 1, "rule": a["rule"], "box_um": [a["at_um"][0], a["at_um"][1]] * 2}
               for i, a in enumerate(drc.get("added", [])[:10]) if a.get("at_um")]
    ly = db.Layout()
    ly.read(gds)
    b = ly.cell(cell).dbbox()
    png = os.path.join(out_dir, "layout.png")
    err, shows = picture.layout_picture(gds, cell, png, lab.timeouts["snapshot"], markers=markers,
                                        title="%s: the slices above the pads%s" % (
                                            cell, ", %d DRC marker(s) added" % len(markers) if markers else ""),
                                        box_um=[b.left, 150.0, b.right, b.top])
    return {"layout": png, "layout_shows": shows} if not err else {"layout_error": err}


# ------------------------------------------------------------------ one submission
def grade(lab, gds_path, cell=None, out_dir=None, json_path=None, progress=True, student=None):
    """Returns (exit status, grade dict): 0 pass, 1 a stage failed, 2 bad input or a tool error."""
    t_start = time.monotonic()
    gds_path = os.path.abspath(gds_path)
    student = student or student_of(gds_path)
    out_dir = os.path.abspath(out_dir or os.path.join(paths.GRADER_BUILD, lab.name, student_folder(student)))
    keep_previous_set(out_dir)
    cell = cell or lab.cell
    g = {"schema": "apstep-grade/1", "grader_version": VERSION, "lab": lab.name, "kind": "pad_segment",
         "graded_at": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
         "submission": {"student": student, "path": gds_path, "cell": cell, "expected_cell": lab.cell},
         "out_dir": out_dir, "status": None, "exit_code": None, "stopped_at": None, "reason": None,
         "stages": [], "reference": None, "comparison": [], "grade": None, "pictures": {}, "timing_s": {}}
    try:
        if os.path.isdir(gds_path):
            raise InputError("%s is a folder: give one .gds file" % gds_path)
        if not os.path.exists(gds_path):
            raise InputError("%s: no such file" % gds_path)
        os.makedirs(out_dir, exist_ok=True)
        copy = os.path.join(out_dir, "submitted.gds")
        try:
            if not (os.path.exists(copy) and sha256_file(copy) == sha256_file(gds_path)):
                atomic_copy(gds_path, copy)
        except OSError as e:
            raise InputError("cannot read %s: %s" % (gds_path, e.strerror or e))
        g["submission"].update(copy=copy, bytes=os.path.getsize(copy), sha256=sha256_file(copy))
        spec = _spec(lab)
        work = fresh_dir(os.path.join(out_dir, "work"))
        res = run_stages(copy, cell, lab, spec, work, progress)
        if res["stages"][0]["status"] == "pass":       # a picture of what was graded
            t = time.monotonic()
            g["pictures"] = _picture(copy, cell, lab, out_dir, res["stages"])
            g["timing_s"]["layout picture"] = round(time.monotonic() - t, 2)
        g["stages"] = [_named(s, copy, gds_path) for s in res["stages"]]
        for s in res["stages"]:
            g["timing_s"][s["name"]] = s["seconds"]
        if res["error"]:
            e = res["error"]
            raise {"input error": InputError, "tool error": ToolError}[e["kind"]](e["message"].replace(copy, gds_path))
        g["stopped_at"], g["reason"] = res["stopped_at"], res["reason"]
        if res["simulation"]:          # the reference's delays beside the student's
            t = time.monotonic()
            ref = reference(lab, spec, progress)
            g["timing_s"]["reference (%s)" % ref["cache"]] = round(time.monotonic() - t, 2)
            g["reference"] = {"cell": ref["cell"], "simulation": ref["simulation"], "cache": ref["cache"]}
            g["comparison"] = compare(res["simulation"], ref["simulation"])
        g["grade"] = score(lab, g["stages"])
        g["status"] = res["status"]
        g["exit_code"] = 0 if res["status"] == "pass" else 1
    except Exception as e:  # noqa: BLE001  a grader bug must still leave a grade file
        if not isinstance(e, (InputError, ToolError, ConfigError)):
            import traceback
            g["traceback"] = traceback.format_exc()
            e = GraderError("internal error of the grader (please report): %s: %s" % (type(e).__name__, e))
        g["status"], g["exit_code"] = "error", 2
        g["error_kind"] = {InputError: "input error", ToolError: "tool error",
                           ConfigError: "grader configuration error"}.get(type(e), "internal grader error")
        g["error"] = str(e)
        g["reason"] = str(e).splitlines()[0]
        g["stopped_at"] = next((s["name"] for s in g["stages"] if s["status"] == "error"), "input")
        if not g["stages"]:
            g["stages"] = [{"name": "input", "status": "error", "summary": g["reason"],
                            "messages": str(e).splitlines()[1:], "seconds": 0.0, "details": {}}]
        if progress:
            import sys
            print("apstep grade: %s: %s" % (g["error_kind"], g["error"]), file=sys.stderr)
    g["timing_s"]["total"] = round(time.monotonic() - t_start, 2)
    try:
        atomic_write_json(os.path.join(out_dir, "grade.json"), g)
        atomic_write_text(os.path.join(out_dir, "report.md"), markdown(g))
        if json_path:
            atomic_write_json(os.path.abspath(json_path), g)
    except OSError as e:
        import sys
        print("apstep grade: cannot write the report into %s: %s" % (out_dir, e), file=sys.stderr)
        return 2, g
    if progress:
        if g["status"] == "error":
            print("%s: NOT GRADED (%s): %s" % (student, g["error_kind"], g["reason"]))
        else:
            gr = g["grade"]
            print("%s: %s  %.0f / %.0f  (%s)  report %s" % (
                student, "PASS" if g["status"] == "pass" else "FAIL at " + g["stopped_at"], gr["points"],
                gr["max_points"], "all stages passed" if g["status"] == "pass" else g["reason"],
                paths.rel(os.path.join(out_dir, "report.md"))))
    return g["exit_code"], g


CSV_COLUMNS = ("student", "file", "status", "exit_code", "stopped_at", "points", "max_points", "percent",
               "input", "drc", "lvs", "simulation", "tt_tpd_rise_ns", "tt_tpd_fall_ns", "ss_tpd_rise_ns",
               "ss_tpd_fall_ns", "reason", "report")


def csv_row(g, path):
    """One row of a lab 6 batch's grades table (a failed row: 0 points and the stage)."""
    row = {k: "" for k in CSV_COLUMNS}
    gr = g.get("grade") or {}
    row.update(student=g["submission"]["student"], file=path, status=g["status"], exit_code=g["exit_code"],
               stopped_at=g.get("stopped_at") or "", points=gr.get("points", 0), max_points=gr.get("max_points", ""),
               percent=gr.get("percent", 0.0), reason=g.get("reason") or "",
               report=os.path.join(g["out_dir"], "report.md"))
    for s in g["stages"]:
        if s["name"] in row:
            row[s["name"]] = s["status"]
    sim = next((s for s in g["stages"] if s["name"] == "simulation"), {})
    for c, v in ((sim.get("details") or {}).get("corners") or {}).items():
        for e in ("rise", "fall"):
            k = "%s_tpd_%s_ns" % (c, e)
            if k in row and v.get("tpd_%s_s" % e):
                row[k] = "%.3f" % (v["tpd_%s_s" % e] * 1e9)
    return row


def _named(stage, copy, original):
    """Messages were made on the copy; say the student's file."""
    return json.loads(json.dumps(stage).replace(json.dumps(copy)[1:-1], json.dumps(original)[1:-1]))


def compare(mine, ref):
    rows = []
    if not mine or not ref:
        return rows
    for c, v in mine["corners"].items():
        rv = ref["corners"].get(c, {})
        for key, words in (("tpd_rise_s", "delay A rise -> pad rise"), ("tpd_fall_s", "delay A fall -> pad fall")):
            a, b = v.get(key), rv.get(key)
            rows.append({"corner": c, "metric": key, "words": words, "student": a, "reference": b,
                         "ratio_to_reference": (a / b) if a and b else None})
    return rows


def markdown(g):
    L = ["# %s: %s" % (g["lab"], g["submission"]["student"]), ""]
    if g["status"] == "error":
        L += ["**Not graded** (%s): %s" % (g.get("error_kind"), g.get("error")), ""]
    else:
        gr = g["grade"]
        L += ["**%s**, %.0f / %.0f points" % ("PASS" if g["status"] == "pass" else "FAIL at " + g["stopped_at"],
                                              gr["points"], gr["max_points"]), ""]
    pics = g.get("pictures") or {}
    if pics.get("layout"):
        L += ["![your segment](%s)" % os.path.basename(pics["layout"]), ""]
    elif pics.get("layout_error"):
        L += ["(no layout picture: %s)" % pics["layout_error"], ""]
    L += ["| stage | result | seconds | summary |", "|---|---|---|---|"]
    for s in g["stages"]:
        L.append("| %s | %s | %.1f | %s |" % (s["name"], s["status"], s["seconds"], s["summary"].replace("|", "/")))
    L.append("")
    for s in g["stages"]:
        if s["messages"]:
            L += ["## %s" % s["name"], ""] + ["- %s" % m for m in s["messages"]] + [""]
    if g.get("comparison"):
        L += ["## Through the pad, beside the reference", "",
              "| corner | what | yours (ns) | reference (ns) | ratio |", "|---|---|---|---|---|"]
        for r in g["comparison"]:
            L.append("| %s | %s | %s | %s | %s |" % (r["corner"], r["words"], _ns(r["student"]), _ns(r["reference"]),
                                                    "%.2f" % r["ratio_to_reference"] if r["ratio_to_reference"]
                                                    else "n/a"))
        L.append("")
        sim = next((s for s in g["stages"] if s["name"] == "simulation"), {})
        for e in (sim.get("details") or {}).get("errata", []):
            L += ["Kit model erratum used by the bench: `%s` (%s, .MODEL %s %s = %s instead of %s): %s. Holds when "
                  "%s, which the bench checks." % (e["name"], e["file"], e["card"], e["param"], e["value"],
                                                     e["kit_value"], e["why"], e["holds_when"]), ""]
    return "\n".join(L) + "\n"
