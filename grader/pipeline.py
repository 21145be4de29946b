"""Runs the stages in order on one layout. Used alike for a student's submission, the
lab's reference cell and the kit's cell, so all three are measured the same way."""
import os
import sys

from .errors import InputError, ToolError
from .stages import FRONT, StageResult, inputs, drc, lvs, extraction, simulation, skipped


def say(progress, text):
    if progress:
        print(text, file=sys.stderr, flush=True)


def run_stages(gds, cell, expected_cell, cdl, subject, lab, work, progress=None, stop_on_fail=True,
               label="", on_input_ok=None, shown_as=None):
    """Returns a dict with the stage results ('stages', JSON-ready). Bad input or a tool
    crash ends the run with that stage marked 'error' and out['error'] set (exit 2)."""
    t = lab.timeouts
    out = {"stage_objs": [], "stopped_at": None, "reason": None, "error": None, "order": lab.stages}
    tag = ("%s: " % label) if label else ""

    def record(r):
        out["stage_objs"].append(r)
        text = r.summary.replace(gds, shown_as) if shown_as else r.summary
        say(progress, "apstep grade: %s[%-10s] %-4s %6.1f s  %s" % (tag, r.name, r.status, r.seconds, text))
        if r.status != "pass" and out["stopped_at"] is None:
            out["stopped_at"] = r.name
            out["reason"] = r.summary
        return r.status == "pass" or not stop_on_fail

    def guarded(name, fn):
        """Runs a stage; a tool crash or bad input becomes an 'error' stage (exit 2)."""
        try:
            return fn()
        except (InputError, ToolError) as e:
            r = StageResult(name)
            lines = str(e).splitlines()
            r.done("error", lines[0], lines[1:])
            out["error"] = {"kind": "input error" if isinstance(e, InputError) else "tool error",
                            "stage": name, "message": str(e)}
            return r

    r = guarded("input", lambda: inputs.check(gds, cell, expected_cell)[0])
    if not record(r) or r.status != "pass":
        return _finish(out, "input")
    out["outline_um"], out["area_um2"] = inputs.outline(gds, cell)
    if on_input_ok:
        on_input_ok()
    r = guarded("drc", lambda: drc.run(gds, cell, os.path.join(work, "drc"), t["drc"],
                                            abutment=(subject or {}).get("abutment")))
    if not record(r) or r.status == "error":
        return _finish(out, "drc")
    r = guarded("lvs", lambda: lvs.run(gds, cell, cdl, os.path.join(work, "lvs"), t["lvs"]))
    if not record(r) or r.status == "error":
        return _finish(out, "lvs")
    r = guarded("extraction", lambda: extraction.run(gds, cell, os.path.join(work, "extraction"), t["extraction"]))
    record(r)
    if r.status != "pass":
        return _finish(out, "extraction")
    netlist = os.path.join(work, "extraction", cell + ".sim.spice")
    bench = bench_stages(lab, netlist, cell, subject, work)
    for name in lab.stages[len(FRONT):]:
        r = guarded(name, lambda: next(bench))
        if r.name != name:
            raise RuntimeError("bench of kind %s gave stage %s where %s was due" % (lab.kind, r.name, name))
        if not record(r) or r.status == "error":
            bench.close()
            return _finish(out, name)
    return _finish(out, None)


def bench_jobs():
    """ngspice runs at once in a current-mode bench: $APSTEP_BENCH_JOBS (a batch sets it so
    that its submissions share the cores), else the cores this process may use (at most 4)."""
    try:
        n = int(os.environ.get("APSTEP_BENCH_JOBS", "0"))
    except ValueError:
        n = 0
    return n if n > 0 else max(1, min(4, len(os.sched_getaffinity(0))))


def bench_stages(lab, netlist, cell, subject, work):
    """The stages after extraction, one at a time (a generator): what they are is the lab's
    kind (grading.json "kind", stages ORDER_OF), never the lab's name."""
    t = lab.timeouts
    if lab.kind == "level_shifter":
        yield simulation.run(netlist, cell, subject, lab.bench, lab.oxide, os.path.join(work, "simulation"),
                             t["simulation"])
    elif lab.kind == "current_mode":
        from .stages import current_mode
        yield from current_mode.run(netlist, cell, lab.bench, os.path.join(work, "bench"), jobs=bench_jobs())
    else:
        raise RuntimeError("no bench for lab kind %r" % lab.kind)


def _finish(out, last):
    """Stages that did not run are listed as skipped, with the reason. What the bench
    stages measured (details metrics, conditions, checks) is gathered from all of them."""
    names = [r.name for r in out["stage_objs"]]
    why = "stage %s failed" % out["stopped_at"] if out["stopped_at"] else ""
    for name in out["order"]:
        if name not in names:
            out["stage_objs"].append(skipped(name, why or "an earlier stage stopped the run"))
    out["stages"] = [r.to_json() for r in out["stage_objs"]]
    out["status"] = "error" if out.get("error") else ("pass" if out["stopped_at"] is None else "fail")
    out["metrics"], out["conditions"], out["checks"], out["waves_csv"] = {}, {}, {}, None
    for r in out["stage_objs"]:
        det = r.details or {}
        for key in ("metrics", "conditions"):
            for corner, vals in (det.get(key) or {}).items():
                out[key].setdefault(corner, {}).update(vals)
        out["checks"].update(det.get("checks") or {})
        out["waves_csv"] = out["waves_csv"] or det.get("waves_csv")
    if out.get("area_um2") is not None:      # the cell's area, a metric like the others (a policy may score it)
        for vals in out["metrics"].values():
            vals["area_um2"] = out["area_um2"]
    return out


def stage_status(result):
    return {s["name"]: s["status"] for s in result["stages"]}


def timing(result):
    return {s["name"]: s["seconds"] for s in result["stages"]}

