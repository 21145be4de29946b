"""One submission: copy it into its output folder (the record of what was graded), run
the stages, compare with the reference and the kit's cell, score, write the report.

Output folder (default build/grader/<lab>/<student>/):
  submitted.gds   the bytes that were graded (the student's file is never modified)
  grade.json      everything (shape: see docs in grader/cli.py)
  report.md       for the student, with layout.png and waveform.png beside it
  work/           tool run folders (scratch, emptied at the start of each run)
A previous grade.json / report.md / submitted.gds is renamed NAME.~N~, never overwritten;
the previous layout.png / waveform.png go with their report as layout.~N~.png /
waveform.~N~.png (report.md.~N~ and grade.json.~N~ point at those), so a kept report
never shows the new run's picture."""
import datetime
import json
import os
import re
import sys
import time

from . import VERSION, compare_cells, kitcell, paths, pipeline, reference, report, scoring
from .errors import ConfigError, GraderError, InputError, ToolError
from .fsutil import atomic_copy, atomic_write_json, atomic_write_text, fresh_dir, sha256_file, student_folder, student_of


def default_out(lab, student):
    return os.path.join(paths.GRADER_BUILD, lab.name, student_folder(student))


def _renamed_cdl(cdl, old, new, dst):
    with open(cdl) as f:
        text = f.read()
    text = re.sub(r"(?im)^(\.subckt\s+)%s\b" % re.escape(old), r"\g<1>%s" % new, text)
    text = re.sub(r"(?im)^(\.ends\s+)%s\b" % re.escape(old), r"\g<1>%s" % new, text)
    with open(dst, "w") as f:
        f.write(text)
    return dst


def _name_the_student_file(g, gds_path):
    """Messages were made on the copy (out/submitted.gds); say the student's file."""
    copy = g["submission"].get("copy")
    if not copy or copy == gds_path:
        return
    a, b = json.dumps(copy)[1:-1], json.dumps(gds_path)[1:-1]
    for key in ("stages", "reason", "error"):
        if g.get(key) is not None:
            g[key] = json.loads(json.dumps(g[key]).replace(a, b))


def grade(lab, gds_path, cell=None, out_dir=None, json_path=None, progress=True, with_kit=True, student=None,
          studies=(), mc_runs=None):
    """Returns (exit status, grade dict). studies: any of grader.studies.STUDIES (vddl, mc),
    added to grade.json "studies" and the report; they earn no points."""
    t_start = time.monotonic()
    gds_path = os.path.abspath(gds_path)
    student = student or student_of(gds_path)          # the whole file name, as it is
    out_dir = os.path.abspath(out_dir or default_out(lab, student))
    report.keep_previous_set(out_dir)     # the last grade, report and its pictures, kept together
    cell = cell or lab.cell
    g = {"schema": "apstep-grade/1", "grader_version": VERSION, "lab": lab.name, "kind": lab.kind,
         "graded_at": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
         "submission": {"student": student, "path": gds_path, "cell": cell, "expected_cell": lab.cell},
         "out_dir": out_dir, "status": None, "exit_code": None, "stopped_at": None, "reason": None,
         "stages": [], "metrics": {}, "checks": {}, "comparison": [], "reference": None, "kit_cell": None,
         "grade": None, "pictures": {}, "timing_s": {}}
    try:
        if os.path.isdir(gds_path):
            raise InputError("%s is a folder: give one .gds file" % gds_path)
        if not os.path.exists(gds_path):
            raise InputError("%s: no such file" % gds_path)
        os.makedirs(out_dir, exist_ok=True)
        copy = os.path.join(out_dir, "submitted.gds")
        try:
            same = os.path.exists(copy) and (os.path.samefile(copy, gds_path) or
                                             sha256_file(copy) == sha256_file(gds_path))
            if not same:      # a different earlier submission is kept as submitted.gds.~N~
                atomic_copy(gds_path, copy)
        except OSError as e:
            raise InputError("cannot read %s: %s" % (gds_path, e.strerror or e))
        g["submission"]["copy"] = copy
        g["submission"]["bytes"] = os.path.getsize(copy)
        g["submission"]["sha256"] = sha256_file(copy)
        work = fresh_dir(os.path.join(out_dir, "work"))
        cdl = lab.cdl
        if cell != lab.cell:
            cdl = _renamed_cdl(lab.cdl, lab.cell, cell, os.path.join(work, os.path.basename(lab.cdl)))
        subject = lab.subject()

        input_ok = []
        res = pipeline.run_stages(copy, cell, lab.cell, cdl, subject, lab, work, progress,
                                  on_input_ok=lambda: input_ok.append(True), shown_as=gds_path)
        if input_ok:      # the picture shows what the stages found: DRC markers, the nets LVS names
            t = time.monotonic()
            report.fault_picture(g, lab, copy, cell, out_dir, res["stages"])
            g["timing_s"]["layout picture"] = round(time.monotonic() - t, 2)
        g["stages"] = res["stages"]
        for s in res["stages"]:
            g["timing_s"][s["name"]] = s["seconds"]
        if res["error"]:
            err = res["error"]
            raise {"input error": InputError, "tool error": ToolError}[err["kind"]](err["message"])
        g["stopped_at"], g["reason"] = res["stopped_at"], res["reason"]
        g["metrics"], g["checks"], g["conditions"] = res["metrics"], res["checks"], res["conditions"]

        t = time.monotonic()
        ref = reference.ensure(lab, progress)
        g["timing_s"]["reference (%s)" % ref.get("cache")] = round(time.monotonic() - t, 2)
        g["reference"] = {k: ref.get(k) for k in ("cell", "gds", "sha256", "source", "metrics", "cache_dir", "cache")}
        kit = {}
        g["comparison_kit"] = bool(lab.kit_cell)       # a column for the kit's cell in the report
        if with_kit and lab.kit_cell:
            t = time.monotonic()
            kit = kitcell.ensure(lab, progress)
            g["timing_s"]["kit cell (%s)" % kit.get("cache", "n/a")] = round(time.monotonic() - t, 2)
            g["kit_cell"] = {k: kit.get(k) for k in ("cell", "gds", "source", "pins", "status", "metrics",
                                                      "cache_dir", "cache", "error")}
        others = []
        for spec in lab.compare_cells:     # the library's own cells beside yours (lab 8), built and measured now
            t = time.monotonic()
            o = compare_cells.ensure(lab, spec, progress)
            g["timing_s"]["%s (%s)" % (spec["cell"], o.get("cache", "n/a"))] = round(time.monotonic() - t, 2)
            others.append(o)
        g["compare_cells"] = [{k: o.get(k) for k in ("cell", "words", "gds", "source", "status", "stopped_at", "error",
                                                      "cache", "cache_dir", "metrics")} for o in others]
        g["comparison"] = scoring.compare_lab(lab, res["metrics"], ref["metrics"], kit.get("metrics"))
        for row in g["comparison"]:
            row["others"] = {o["cell"]: ((o.get("metrics") or {}).get(row["corner"]) or {}).get(row["metric"])
                             for o in others}
        g["grade"] = scoring.grade(lab.policy, pipeline.stage_status(res), res["metrics"], ref["metrics"])
        g["status"] = res["status"]
        g["exit_code"] = 0 if res["status"] == "pass" else 1

        wc = lab.bench.get("waveform_corner")
        g["pictures"]["waveform_corner"] = wc
        mine = os.path.join(work, "simulation", "waves_%s.csv" % wc)
        curves = [("%s (yours)" % student, mine if os.path.isfile(mine) else None, "-"),
                  ("reference %s" % lab.cell, ref.get("waves_csv"), "--")]
        if kit.get("waves_csv"):
            curves.append(("kit %s" % kit.get("cell"), kit["waves_csv"], ":"))
        if not wc:          # a bench without a waveform (a current-mode lab's line: DC and delay runs)
            g["pictures"]["waveform_error"] = "this lab's bench (%s) draws no waveform" % lab.bench.get(
                "script", "its bench")
        elif not os.path.isfile(mine):
            g["pictures"]["waveform_error"] = "your cell was not simulated (stopped at %s)" % g["stopped_at"]
        else:
            wpng = os.path.join(out_dir, "waveform.png")
            t = time.monotonic()
            err = report.plot_waves(wpng, curves, "%s, %s corner: X of your cell, the reference and the kit's"
                                    % (lab.name, wc))
            g["pictures"]["waveform" if not err else "waveform_error"] = wpng if not err else err
            g["timing_s"]["waveform plot"] = round(time.monotonic() - t, 2)
        if studies:
            from . import studies as studymod
            t = time.monotonic()
            g["studies"] = studymod.run(studies, g, lab, cell, os.path.join(work, "extraction", cell + ".sim.spice"),
                                        out_dir, ref, kit, mc_runs or studymod.MC_RUNS, progress=progress)
            g["timing_s"]["studies (%s)" % ", ".join(studies)] = round(time.monotonic() - t, 2)
    except Exception as e:   # noqa: BLE001  a grader bug must still leave a grade file
        if not isinstance(e, (InputError, ToolError, ConfigError)):
            import traceback
            g["traceback"] = traceback.format_exc()
            e = GraderError("internal error of the grader (please report): %s: %s" % (type(e).__name__, e))
        g["status"] = "error"
        g["exit_code"] = 2
        g["error_kind"] = {InputError: "input error", ToolError: "tool error",
                           ConfigError: "grader configuration error"}.get(type(e), "internal grader error")
        g["error"] = str(e)
        g["stopped_at"] = next((s["name"] for s in g["stages"] if s["status"] == "error"),
                               "input" if isinstance(e, InputError) else None)
        g["reason"] = str(e).splitlines()[0]
        if not g["stages"]:
            g["stages"] = [{"name": "input", "status": "error" if isinstance(e, InputError) else "skipped",
                            "summary": str(e).splitlines()[0], "messages": str(e).splitlines()[1:],
                            "seconds": 0.0, "details": {}}]
        copy = g["submission"].get("copy")
        pipeline.say(progress, "apstep grade: %s: %s" % (g["error_kind"], str(e).replace(copy, gds_path)
                                                         if copy else e))
    g["timing_s"]["total"] = round(time.monotonic() - t_start, 2)
    _name_the_student_file(g, gds_path)
    try:
        os.makedirs(out_dir, exist_ok=True)
        atomic_write_json(os.path.join(out_dir, "grade.json"), g)
        atomic_write_text(os.path.join(out_dir, "report.md"), report.markdown(g))
        g_path = json_path and os.path.abspath(json_path)
        if g_path:
            atomic_write_json(g_path, g)
    except OSError as e:
        print("apstep grade: cannot write the report into %s: %s" % (out_dir, e), file=sys.stderr)
        return 2, g
    if progress:
        if g["status"] == "error":
            print("%s: NOT GRADED (%s): %s" % (student, g["error_kind"], g["reason"]))
        else:
            gr = g["grade"]
            print("%s: %s  %.2f / %.0f  (%s)  report %s" % (
                student, "PASS" if g["status"] == "pass" else "FAIL at " + g["stopped_at"],
                gr["points"], gr["max_points"], "all stages passed" if g["status"] == "pass" else g["reason"],
                paths.rel(os.path.join(out_dir, "report.md"))))
    return g["exit_code"], g

