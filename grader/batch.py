"""A folder of submissions, graded in parallel, one CSV row per student.

Each submission is graded by its own child process (`apstep grade LAB FILE --out ...`),
so a crash, a hang (per-submission timeout) or a broken file touches only that row.
The reference and the kit's cell are measured once before the children start (they
then find them in the cache). The CSV is written atomically; an existing one is kept
as NAME.~N~. Rows are in file-name order whatever order the children finish in.

A student is the whole file name (`Müller.gds`, `a b.gds`: Unicode and extension kept),
never a cleaned stem that two files could share; the output folder is
fsutil.student_folder(name), one per name and the same on every run. A folder that
holds another student's earlier grade (a batch written by an older grader into the same
--out) is moved aside to FOLDER.~N~ first, so grades of two students never sit together.
A row that did not pass still carries numbers: points 0 (or what the stages earned),
max_points, percent, and stopped_at the stage that failed (`input` for a file that
could not be read; `timeout` / `crash` when the grader itself did not finish)."""
import concurrent.futures as cf
import csv
import io
import json
import os
import signal
import subprocess
import sys
import time

from . import kitcell, paths, reference, scoring
from .errors import GraderError
from .fsutil import atomic_write_text, keep_previous, safe_name, student_folder, student_of

def _columns(lab=None):
    """The CSV's columns: one per stage of the lab's kind; a level shifter's then the
    thick-oxide check and a delay pair for every corner of the registry (_corners()); a
    current-mode lab's the smallest swing at each of its corners and the delay per stage
    at 1 nA (when the lab's tail currents hold it)."""
    from .stages import ORDER_OF
    kind = lab.kind if lab is not None else "level_shifter"
    head = ("student", "file", "sha256", "status", "exit_code", "stopped_at", "points", "max_points", "percent")
    return head + ORDER_OF[kind][1:] + tuple(c for c, _ in _measured(lab, None)) + ("reason", "report", "seconds")


def _measured(lab, g):
    """[(column, value)] of the kind's measured columns (values '' without g)."""
    m = (g or {}).get("metrics") or {}
    out = []
    if lab is None or lab.kind == "level_shifter":
        ox = ((g or {}).get("checks") or {}).get("thick_oxide_on_3v3_side")
        out.append(("thick_oxide_check", "" if not ox else "pass" if ox["passed"] else "fail"))
        for c in _corners():
            for e in ("rise", "fall"):
                v = (m.get(c) or {}).get("tpd_%s_s" % e)
                out.append(("%s_tpd_%s_ps" % (c, e), "" if v is None else "%.1f" % (v * 1e12)))
        return out
    from .stages.current_mode import iss_tag
    corners, points = lab.bench["corners"], lab.bench["iss_A"]
    for c in corners:
        sw = [(m.get(c) or {}).get("swing_V@" + iss_tag(i)) for i in points]
        sw = [v for v in sw if v is not None]
        out.append(("%s_swing_min_mV" % c, "%.1f" % (min(sw) * 1e3) if len(sw) == len(points) else ""))
    if 1e-9 in points:
        for c in corners:
            v = (m.get(c) or {}).get("tpd_s@1nA")
            out.append(("%s_tpd_1nA_ns" % c, "" if v is None else "%.1f" % (v * 1e9)))
    return out


def find_submissions(folder):
    """[(student, path, folder name)] in file-name order; student = the whole file name."""
    subs = sorted(f for f in os.listdir(folder)
                  if f.lower().endswith(".gds") and os.path.isfile(os.path.join(folder, f)))
    named = [(student_of(f), os.path.join(folder, f), student_folder(student_of(f))) for f in subs]
    dirs = [d for _, _, d in named]
    if len(set(dirs)) != len(dirs):       # only on a sha256 prefix collision: refuse, never merge
        raise GraderError("two submissions map to one output folder: %s" % sorted(
            d for d in dirs if dirs.count(d) > 1))
    return named


def _max_points(lab):
    return scoring.grade(lab.policy, {}, None, None)["max_points"]


def _row(student, path, g, secs, err=None, max_points=None, stopped="crash", lab=None):
    row = {k: "" for k in _columns(lab)}
    row.update(student=student, file=path, seconds="%.1f" % secs)
    none = {"points": 0, "max_points": "" if max_points is None else max_points, "percent": 0.0}
    if g is None:
        row.update(status="error", exit_code=2, reason=err or "the grader wrote no grade", stopped_at=stopped,
                   **none)
        return row
    st = {s["name"]: s["status"] for s in g.get("stages", [])}
    row.update(sha256=(g["submission"].get("sha256") or ""), status=g["status"], exit_code=g["exit_code"],
               stopped_at=g.get("stopped_at") or "", reason=(g.get("reason") or "").replace("\n", " "),
               report=os.path.join(g["out_dir"], "report.md"))
    from .stages import ORDER_OF
    for name in ORDER_OF[lab.kind if lab is not None else "level_shifter"][1:]:
        row[name] = st.get(name, "")
    if g.get("grade"):
        row.update(points=g["grade"]["points"], max_points=g["grade"]["max_points"], percent=g["grade"]["percent"])
    else:                 # not graded (bad input, tool error): no points, and the stage it stopped at
        row.update(**none)
        if not row["stopped_at"]:
            row["stopped_at"] = next((s["name"] for s in g.get("stages", []) if s["status"] == "error"), stopped)
    row.update(_measured(lab, g))
    return row


def _corners():
    """The sign-off corners of the one registry (flow/spice/ls_bench), in its order: the CSV
    has a column for each, empty where the lab does not simulate it."""
    from flow.spice import ls_bench
    return ls_bench.SIGNOFF_CORNERS


def _owner(out_dir):
    """The student whose grade.json is in out_dir (None: none there or unreadable)."""
    try:
        with open(os.path.join(out_dir, "grade.json")) as f:
            return (json.load(f).get("submission") or {}).get("student")
    except (OSError, ValueError, AttributeError):
        return None


def _grade_child(lab_arg, student, path, out_dir, cell, timeout, with_kit, max_points=None, lab=None, env=None):
    if os.path.isdir(out_dir) and _owner(out_dir) not in (None, student):
        keep_previous(out_dir)       # another student's earlier grades: out of the way, kept whole
    cmd = [sys.executable, os.path.join(paths.REPO, "apstep"), "grade", lab_arg, path, "--out", out_dir,
           "--student", student, "--quiet"]
    if cell:
        cmd += ["--cell", cell]
    if not with_kit:
        cmd.append("--no-kit")
    t0 = time.monotonic()
    gfile = os.path.join(out_dir, "grade.json")
    tail, rc = "", None
    before = os.path.getmtime(gfile) if os.path.exists(gfile) else None
    # Own process group: on a timeout the whole tree (kit DRC, Magic, ngspice) is stopped.
    p = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                         stdin=subprocess.DEVNULL, start_new_session=True, env=env)
    try:
        _, stderr = p.communicate(timeout=timeout)
        tail, rc = " | ".join(stderr.strip().splitlines()[-4:]), p.returncode
        err = None if rc in (0, 1, 2) else "grader crashed (exit %d): %s" % (rc, tail)
    except subprocess.TimeoutExpired:
        try:
            os.killpg(p.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        p.communicate()
        err = "grading took longer than %d s and was stopped" % timeout
        rc = "timeout"
    secs = time.monotonic() - t0
    g = None
    if os.path.exists(gfile) and os.path.getmtime(gfile) != before:
        try:
            with open(gfile) as f:
                g = json.load(f)
        except (OSError, ValueError) as e:
            err = "unreadable grade file %s: %s" % (gfile, e)
    if g is None and err is None:
        err = "the grader wrote no grade (exit %s): %s" % (rc, tail)
    if err and g is not None and g.get("status") != "error":
        g = None
    return _row(student, path, g, secs, err, max_points, "timeout" if rc == "timeout" else "crash", lab)


def run(lab, lab_arg, folder, jobs, csv_path, out_root, cell=None, timeout=1800, with_kit=True):
    folder = os.path.abspath(folder)
    subs = find_submissions(folder)
    out_root = os.path.abspath(out_root or os.path.join(paths.GRADER_BUILD, lab.name, safe_name(os.path.basename(folder))))
    csv_path = os.path.abspath(csv_path or os.path.join(out_root, "grades.csv"))
    print("apstep grade: %d submission(s) in %s, %d at a time; reports under %s"
          % (len(subs), folder, jobs, paths.rel(out_root)), file=sys.stderr)
    t0 = time.monotonic()
    reference.ensure(lab, progress=True)            # once, before the children (they hit the cache)
    if with_kit and lab.kit_cell:
        kitcell.ensure(lab, progress=True)
    prep = time.monotonic() - t0
    rows = {}
    maxp = _max_points(lab)
    # the submissions share the cores: a current-mode bench's parallel ngspice runs are split
    env = dict(os.environ)
    if "APSTEP_BENCH_JOBS" not in env:
        env["APSTEP_BENCH_JOBS"] = str(max(1, len(os.sched_getaffinity(0)) // max(1, min(jobs, len(subs) or 1))))
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(_grade_child, lab_arg, s, p, os.path.join(out_root, d), cell, timeout, with_kit, maxp,
                          lab, env): s
                for s, p, d in subs}
        for fut in cf.as_completed(futs):
            s = futs[fut]
            try:
                rows[s] = fut.result()
            except Exception as e:   # never lose a row: the failure is the row
                rows[s] = _row(s, next(p for n, p, _ in subs if n == s), None, 0.0, "batch runner error: %s" % e,
                               maxp, lab=lab)
            r = rows[s]
            print("  %-24s %-5s %6s  %s %s" % (s, r["status"], r["points"], r["stopped_at"], r["reason"][:80]),
                  file=sys.stderr)
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=_columns(lab))
    w.writeheader()
    for s, _, _ in subs:
        w.writerow(rows[s])
    atomic_write_text(csv_path, buf.getvalue())
    total = time.monotonic() - t0
    print("apstep grade: %d graded in %.1f s (reference/kit %.1f s); grades in %s"
          % (len(subs), total, prep, csv_path), file=sys.stderr)
    codes = [int(rows[s]["exit_code"]) for s, _, _ in subs]
    return (max(codes) if codes else 0), csv_path
