"""`apstep grade`: the command line.

  apstep grade LAB FILE.gds [--cell NAME] [--out DIR] [--json PATH] [--study vddl] [--study mc [--mc-runs N]]
  apstep grade LAB DIR/ [-j N] [--csv grades.csv] [--out DIR]
  apstep grade --kit [LAB ...]
  apstep grade LAB --reference-gds OUT.gds      the lab's reference layout, to try the grader on

LAB is a level-shifter lab (labs 1-5: stages input, drc, lvs, extraction, simulation) or a
current-mode lab (grading.json "kind": "current_mode", lab 7: input, drc, lvs, extraction,
swing, dc, restore, delay_power, on flow/spice/stscl.py); the stages come from the kind
(grader/stages ORDER_OF). --kit and --study are for level-shifter labs.

Exit status: 0 every stage passed (batch: every submission), 1 a submission failed a
stage, 2 usage or input error (unreadable file, no such lab, no or ambiguous top cell),
or a tool that did not finish (the kit's DRC and LVS are run again after a KLayout crash or
hang first: flow/klayout/drc.py, lvs.py). A batch exits with the worst of its submissions.

grade.json (schema apstep-grade/1):
  lab, kind (level_shifter|current_mode), graded_at, grader_version, status (pass|fail|error),
  exit_code, stopped_at, reason,
  submission {student, path, copy, sha256, bytes, cell, expected_cell},
  stages [{name: input|drc|lvs|extraction|simulation (level shifter) or input|drc|lvs|extraction|
           swing|dc|restore|delay_power (current mode), status: pass|fail|error|skipped,
           summary, messages [for the student], seconds, details {...}}],
  (the drc stage's details.abutment {width_um, count, cell_bbox_um, width_ok, rails [{rail,
   layer, y_um, left, right}], array_gds, array_only [{rule, count, first_at_um,
   nearest_edge_x_um, from_edge_um}], faults, passed}: the slice in a row of count copies;
   a row cell's {kind: row, neighbours, copies, site_um, outline_um, sites, rows, array_gds,
   array_cell, array_only [{rule, count, first_at_um}], array_total, faults, passed}: the cell
   among the kit's standard cells; details.crash_retried [cell] and retried_runs [{cell, attempt, cause, log}]
   when KLayout crashed or hung and the run was repeated)
  (a current-mode lab's bench stages' details: swing {bench, points [{corner, iss_A, floor_V,
   swing_V_stage_1_to_6, i_line_A, vbp_V, vbn_V}], violations}, dc {high_tol_V, supply_tol,
   cells, violations}, restore {drive, tolerance, points, violations}, delay_power
   {points [{corner, iss_A, tpd_s, tpd_rise_s, tpd_fall_s, vbp_V}], violations})
  metrics {corner: {tpd_rise_s, tpd_fall_s, tr_out_s, tf_out_s, duty_out, E_*_J, I_static_*_A_lo|hi,
                    rails_ok, functional, vx_dc, vx_tran}}
          current mode: {corner: {"<m>@<ISS>": value}}, m in swing_V, high_drop_V, i_line_A,
                    restore_swing5_V, tpd_s, tpd_rise_s, tpd_fall_s, power_W; ISS 300pA, 1nA, ...
  conditions {corner: {temp_C, VDD, IOVDD, load_F, input_edge_10_90_s, period_s, deck}}
          current mode: {corner: {corner, temp_C, VDD, iss_A, swing_floor_V, vsw_set_V, words}},
  checks {thick_oxide_on_3v3_side: {passed, limit_V, devices [...], violations [...]},
          and the lab's extra checks by name, e.g. body_bias_nwell (lab 4) {passed, devices
          [{device, bulk, reaches}], violations}, isolation_dc (lab 5) {passed, cases
          [{corner, case, x_max_V, iovdd_max_A, passed}], violations}},
  reference {cell, gds, sha256, metrics, cache_dir, cache}, kit_cell {cell, pins, metrics, ...}
  (null for a lab without a kit cell), comparison_kit (false: no kit column),
  comparison [{corner, metric, words, unit, student, reference, kit, ratio_to_reference}],
  grade {points, max_points, percent, full_marks, breakdown [{item, points, max, why}]},
  pictures {layout, waveform, layout_shows {box_um, layers, markers, nets}, marker_db {drc, abutment,
           abutment_gds}}, timing_s {stage: seconds, total}
  compare_cells [{cell, words, gds, source, status, metrics, cache}] (lab 8: the library's cells beside
           yours; each comparison row then has others {cell: value})
  studies (only with --study; grader/studies.py) {vddl {corners, grid_mV, student {corner: {min_mV,
           first_fail_mV, points}}, reference, kit, picture}, mc {runs_per_point, seed0, min_mV_tt, low_mV,
           points {mV: {vdd, summary {runs, failed, sim_errors, tpd_rise, tpd_fall}, runs}}, reference, picture}}
  (error, error_kind when status is error)
"""
import argparse
import os
import sys

from . import lab as labmod
from .errors import GraderError


def _parser():
    ap = argparse.ArgumentParser(prog="apstep grade", description="Grade level-shifter layouts (GDS) of a lab.",
                                 formatter_class=argparse.RawDescriptionHelpFormatter,
                                 epilog="Exit 0 all stages passed, 1 a stage failed, 2 usage/input/tool error.")
    ap.add_argument("lab", nargs="?", help="the lab's folder name under labs/ (or a folder with a grading.json)")
    ap.add_argument("path", nargs="?", help="a .gds file, or a folder of .gds files (batch)")
    ap.add_argument("--cell", help="the top cell to grade (default: the lab's cell name)")
    ap.add_argument("--out", help="output folder (default build/grader/LAB/STUDENT, or for a batch "
                                  "build/grader/LAB/FOLDER with one sub-folder per student)")
    ap.add_argument("--json", help="also write the grade JSON here (single file only)")
    ap.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)),
                    help="batch: submissions graded at once (default: the cores this process may use; each "
                         "submission runs one tool at a time)")
    ap.add_argument("--csv", help="batch: the grades table (default OUT/grades.csv)")
    ap.add_argument("--kit", action="store_true", help="measure the kit's own cell (sg13g2_LevelUp) on the "
                                                       "lab's bench: LAB optional (default every lab that names one)")
    ap.add_argument("--reference-gds", metavar="OUT.gds",
                    help="write the lab's reference layout (built from its own source in labs/LAB) to OUT.gds "
                         "and stop: a layout that passes, to try the grader on (and to damage, to see it fail)")
    ap.add_argument("--no-kit", action="store_true", help="leave the kit cell's column out of the report")
    ap.add_argument("--student", help=argparse.SUPPRESS)
    ap.add_argument("--timeout", type=int, default=1800, help="batch: seconds per submission (default 1800)")
    ap.add_argument("--quiet", action="store_true", help="no progress lines")
    ap.add_argument("--study", action="append", choices=("vddl", "mc"), default=[],
                    help="one file: add a study to the report (no points): vddl = the VDDL sweep (min working VDD "
                         "at tt/ss/ff, beside the reference and the kit's cell), mc = the Monte Carlo delay spread "
                         "(kit statistical models, fixed seeds); may be given twice")
    ap.add_argument("--mc-runs", type=int, default=200, help="--study mc: runs per VDD (default 200)")
    ap.add_argument("--extractor", choices=("magic", "kpex"),
                    help="parasitic extraction: magic (default) or kpex (klayout-pex 2.5D, from the venv that "
                         "`make kpex` makes); the reference and the kit cell are measured with the same one")
    return ap


def main(argv):
    ap = _parser()
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        return 0 if not e.code else 2
    try:
        _extractor(a.extractor)
        if a.kit:
            return _kit(a)
        if a.lab and a.reference_gds and not a.path:
            return _reference_gds(labmod.load(a.lab, kinds=labmod.KINDS), a.reference_gds)
        if not a.lab or not a.path:
            ap.print_usage(sys.stderr)
            print("apstep grade: error: need LAB and a .gds file or folder (or --kit)%s"
                  % _which_lab_hint(a.lab), file=sys.stderr)
            return 2
        try:
            lab = labmod.load(a.lab, kinds=labmod.KINDS)
            if a.study and lab.kind != labmod.KIND_LS:
                print("apstep grade: error: --study is for level-shifter labs (ls_bench.py); %s is a %s lab"
                      % (a.lab, lab.kind.replace("_", "-")), file=sys.stderr)
                return 2
        except GraderError as e:
            hint = _which_lab_hint(a.lab, a.path)
            if hint:
                raise GraderError(str(e) + hint)
            raise
        if lab.kind == labmod.KIND_SEG:
            return _segment(a, lab)
        if os.path.isdir(a.path):
            if a.json:
                print("apstep grade: error: --json is for one file; a batch writes --csv", file=sys.stderr)
                return 2
            if a.study:
                print("apstep grade: error: --study is for one file, not a folder", file=sys.stderr)
                return 2
            from . import batch
            code, _ = batch.run(lab, a.lab, a.path, a.jobs, a.csv, a.out, a.cell, a.timeout, not a.no_kit)
            return code
        from . import submission
        code, _ = submission.grade(lab, a.path, a.cell, a.out, a.json, progress=not a.quiet,
                                   with_kit=not a.no_kit, student=a.student,
                                   studies=tuple(dict.fromkeys(a.study)), mc_runs=a.mc_runs)
        return code
    except GraderError as e:
        print("apstep grade: error: %s" % e, file=sys.stderr)
        return 2


def _reference_gds(lab, out):
    """The lab's reference, built from its source as the grader builds it, copied to out."""
    import shutil
    from . import paths
    if lab.kind == labmod.KIND_SEG:
        from . import segment
        ps, _, _ = segment._flow()
        from .fsutil import fresh_dir
        b = ps.build(segment._spec(lab), paths.BUILDER, fresh_dir(os.path.join(paths.GRADER_BUILD, lab.name,
                                                                                "reference-build")))
        src = b["gds"]
    else:
        from . import reference
        src = reference.ensure_gds(lab, progress=True)
    out = os.path.abspath(out)
    if os.path.isdir(out):
        out = os.path.join(out, lab.cell + ".gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    if os.path.exists(out):
        print("apstep grade: error: %s exists: give a new file name" % out, file=sys.stderr)
        return 2
    shutil.copyfile(src, out)
    print("%s: the reference layout of %s (cell %s, built from labs/%s); grade it with `apstep grade %s %s`"
          % (paths.rel(out), lab.name, lab.cell, lab.name, lab.name, paths.rel(out)))
    return 0


def _segment(a, lab):
    """Lab 6: one segment layout (grader/segment.py); a folder is graded file by file."""
    from . import segment
    from .fsutil import student_folder, student_of
    if a.study or a.kit:
        print("apstep grade: error: %s grades a pad-ring segment: no --study or --kit" % lab.name, file=sys.stderr)
        return 2
    if not os.path.isdir(a.path):
        return segment.grade(lab, a.path, a.cell, a.out, a.json, progress=not a.quiet, student=a.student)[0]
    if a.json:
        print("apstep grade: error: --json is for one file", file=sys.stderr)
        return 2
    import csv
    import io
    from . import paths
    from .fsutil import atomic_write_text
    worst = 0
    files = sorted(f for f in os.listdir(a.path) if f.lower().endswith(".gds"))
    if not files:
        print("apstep grade: error: %s holds no .gds file" % a.path, file=sys.stderr)
        return 2
    base = os.path.abspath(a.out or os.path.join(paths.GRADER_BUILD, lab.name,
                                                 os.path.basename(os.path.abspath(a.path))))
    rows = []
    for f in files:           # one after another: each runs the kit's DRC on every core
        st = student_of(f)
        code, g = segment.grade(lab, os.path.join(a.path, f), a.cell, os.path.join(base, student_folder(st)), None,
                                progress=not a.quiet, student=st)
        rows.append(segment.csv_row(g, os.path.join(a.path, f)))
        worst = max(worst, code)
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=segment.CSV_COLUMNS)
    w.writeheader()
    w.writerows(rows)
    table = os.path.abspath(a.csv or os.path.join(base, "grades.csv"))
    atomic_write_text(table, buf.getvalue())      # an earlier table is kept as NAME.~N~
    print("grades of %d submission(s): %s" % (len(rows), paths.rel(table)))
    return worst


def _extractor(name):
    """--extractor (or $APSTEP_EXTRACTOR) asked for explicitly: kpex missing is an error."""
    from .stages import extraction
    if name:
        extraction.select(name)
    if extraction.selected() == "kpex":
        why = extraction.kpex_missing()
        if why:
            raise GraderError("--extractor kpex: %s (or grade with --extractor magic)" % why)


def _which_lab_hint(maybe_file, maybe_lab=None):
    """When LAB is missing or is really a layout file: say which lab the file's top cell
    belongs to (the cells are those of labs/*/grading.json). '' when nothing to say."""
    if not maybe_file or not os.path.isfile(maybe_file):
        return ""
    try:
        import klayout.db as db
        from .stages.inputs import lab_of_cell
        ly = db.Layout()
        ly.read(maybe_file)
        tops = [c.name for c in ly.top_cells()]
    except Exception:  # noqa: BLE001  only a hint
        return ""
    owners = [lab for t in tops for lab in lab_of_cell(t)]
    if len(tops) == 1 and owners:
        return ("\n  %s holds %s, the cell of %s: run `apstep grade %s %s`%s"
                % (maybe_file, tops[0], owners[0], owners[0], maybe_file,
                   " (LAB comes first, then the file)" if maybe_lab else ""))
    return ""


def _kit(a):
    from . import kitcell, paths, reference, scoring
    from .fsutil import atomic_write_json
    names = [a.lab] if a.lab else labmod.all_labs()
    worst = 0
    for n in names:
        lab = labmod.load(n)
        if not lab.kit_cell:
            print("apstep grade --kit: %s names no kit cell" % n, file=sys.stderr)
            worst = max(worst, 2)
            continue
        k = kitcell.ensure(lab, progress=not a.quiet)
        if k.get("error"):
            print("apstep grade --kit: %s: %s" % (n, k["error"]), file=sys.stderr)
            worst = max(worst, 2)
            continue
        ref = reference.ensure(lab, progress=not a.quiet)
        rows = scoring.compare(ref["metrics"], ref["metrics"], k["metrics"], lab.bench["corners"])
        out = os.path.abspath(a.out or os.path.join(paths.GRADER_BUILD, "kit", lab.name))
        atomic_write_json(os.path.join(out, "kit.json"), {"lab": lab.name, "kit_cell": k, "reference": {
            "cell": ref["cell"], "metrics": ref["metrics"]}, "comparison": rows})
        print("%s: kit cell %s %s (cache %s); reference %s" % (n, k["cell"], k["status"].upper(), k["cache"],
                                                                ref["cell"]))
        for st in k["stages"]:
            print("  %-10s %-5s %6.1f s  %s" % (st["name"], st["status"], st["seconds"], st["summary"]))
        print("  %-4s %-40s %12s %12s" % ("", "metric", ref["cell"][:12], k["cell"][:12]))
        for r in rows:
            if r["scale"] is None or r["words"].startswith("  "):
                continue
            f = lambda v: "n/a" if v is None else "%.4g %s" % (v * r["scale"], r["unit"])  # noqa: E731
            print("  %-4s %-40s %12s %12s" % (r["corner"], r["words"], f(r["reference"]), f(r["kit"])))
        print("  written: %s" % paths.rel(os.path.join(out, "kit.json")))
        if k["status"] != "pass":
            worst = max(worst, 1)
    return worst
