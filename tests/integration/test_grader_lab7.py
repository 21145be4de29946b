#!/usr/bin/python3
"""`apstep grade lab7_current_mode` (issue 12): the current-mode lab graded like labs 1-5.

    test_grader_lab7.py --case reference|damage --builder BUILD/apstep-build --out DIR

reference  the lab's reference cell (built from its .symlay), graded as a student's
           submission: exit 0, every stage of the kind (input, drc with the row abutment
           among the kit's cells, lvs, extraction, swing, dc, restore, delay_power) passes,
           full points from policy.stage_points, grade.json and report.md in --out, the
           reference measured and cached (grader/reference.py) and the student's numbers
           equal to the reference's (same layout, same bench). The one full bench run of
           these tests (twice: the submission and the cached reference).
damage     from the reference source, in a temporary folder under --out (nothing committed):
           load MP2 with its bulk on VDD (tests/cases/grader/stscl_damage.py bulk_vdd), the
           tail removed (no_tail), and the reference drawn 0.3 um left inside its outline
           (check_row_cell.shift_drawing): graded as one batch, each stops at the stage that
           catches it (lvs: bulk net of MP2; lvs: MNT1..6 missing; drc: the row abutment,
           the cell alone being clean), exit 1, CSV rows with points and stopped_at;
           the bench stage catches bulk_vdd by itself (no LVS): the grader's extraction of
           the damaged layout into stages/current_mode.run's swing stage fails, 4 n kT/q not
           met; bad input (wrong top cell) exits 2 naming the file, and its re-grade keeps
           the earlier grade as grade.json.~1~; the students' files are not written to.
Needs the reference cached: ctest runs `reference` first (fixture stscl_grader_ref).
Prints PASS/FAIL lines; exit 1 on any failure.
"""
import argparse
import csv
import hashlib
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time

sys.dont_write_bytecode = True
REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)
sys.path.insert(0, os.path.join(REPO, "tests", "integration"))
sys.path.insert(0, os.path.join(REPO, "tests", "cases", "grader"))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
APSTEP = os.path.join(REPO, "apstep")
LAB7 = "lab7_current_mode"
RES = []


def rec(name, ok, why=""):
    RES.append(bool(ok))
    print("%s %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else ": " + str(why)[:2000]), flush=True)


def run(cmd, **kw):
    t = time.monotonic()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=REPO, **kw)
    print("  ran %s (%.1f s, exit %d)" % (" ".join(os.path.relpath(c, REPO) if c.startswith(REPO) else c
                                                   for c in cmd[1:4]), time.monotonic() - t, p.returncode),
          flush=True)
    return p


def sha(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


def build(builder, symlay, gds):
    p = subprocess.run([builder, symlay, "--templates", os.path.join(REPO, "templates"), "--gds", gds],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise SystemExit("apstep-build failed on %s: %s" % (symlay, p.stdout + p.stderr))
    return gds


def case_reference(a):
    from grader import lab as labmod, reference
    from flow.spice import stscl
    lab = labmod.load(LAB7, kinds=labmod.KINDS)
    rec("grading.json's tail currents and corners are the restated range the bench tests (stscl.ISS_POINTS, CORNERS)",
        tuple(lab.bench["iss_A"]) == stscl.ISS_POINTS and tuple(lab.bench["corners"]) == stscl.CORNERS,
        "%s %s" % (lab.bench["iss_A"], lab.bench["corners"]))
    ref = reference.ensure_gds(lab, progress=True)
    sub = os.path.join(a.out, "submissions")
    os.makedirs(sub, exist_ok=True)
    gds = os.path.join(sub, "reference_copy.gds")
    shutil.copyfile(ref, gds)
    out = os.path.join(a.out, "graded", "reference_copy")
    if os.path.isdir(out):
        shutil.rmtree(out)
    p = run([sys.executable, APSTEP, "grade", LAB7, gds, "--out", out])
    rec("the reference graded exits 0", p.returncode == 0, p.stdout[-1500:] + p.stderr[-3000:])
    try:
        g = json.load(open(os.path.join(out, "grade.json")))
    except (OSError, ValueError) as e:
        rec("grade.json written", False, e)
        return
    names = [s["name"] for s in g["stages"]]
    rec("the stages are the current-mode kind's, in order", tuple(names) == lab.stages, names)
    bad = [(s["name"], s["status"], s["summary"]) for s in g["stages"] if s["status"] != "pass"]
    rec("every stage passes", not bad, bad)
    gr = g.get("grade") or {}
    rec("full points from policy.stage_points (%s)" % lab.policy["stage_points"],
        gr.get("full_marks") and gr.get("max_points") == sum(lab.policy["stage_points"].values()), gr)
    drc = next(s for s in g["stages"] if s["name"] == "drc")
    ab = drc["details"].get("abutment") or {}
    rec("the DRC stage checked the row abutment among the kit's cells", ab.get("kind") == "row" and ab.get("passed")
        and ab.get("array_total") == 0, ab)
    m = g.get("metrics") or {}
    miss = [(c, k) for c in lab.bench["corners"] for k in ("swing_V", "tpd_s", "power_W", "restore_swing5_V")
            for t in ("300pA", "1nA", "3nA", "10nA", "30nA") if (m.get(c) or {}).get("%s@%s" % (k, t)) is None]
    rec("swing, restoration, delay and power measured at every corner and tail current", not miss, miss[:6])
    floor_ok = all(m[c]["swing_V@" + t] >= stscl.swing_floor(c) for c in lab.bench["corners"]
                   for t in ("300pA", "1nA", "3nA", "10nA", "30nA")) if not miss else False
    rec("every measured swing is at least 4 n kT/q", floor_ok)
    rows = g.get("comparison") or []
    # The same layout on the same bench: the DC numbers (swing, power) come out identical; the
    # transient's delays differ in the 4th digit between two runs (ngspice's OpenMP device
    # evaluation sums in another order; measured up to 4.1e-4), so they are held to 1 %.
    cmp_ = [r for r in rows if r["metric"].startswith(("tpd_s@", "power_W@", "swing_V@"))]
    off = [(r["corner"], r["metric"], r["ratio_to_reference"]) for r in cmp_
           if r["ratio_to_reference"] is None or
           abs(r["ratio_to_reference"] - 1) > (1e-2 if r["metric"].startswith("tpd") else 1e-9)]
    rec("swing, delay and power compared with the reference's: the same layout measures the same (%d rows)"
        % len(cmp_), len(cmp_) == 3 * 5 * len(lab.bench["corners"]) and not off, off[:6])
    refd = g.get("reference") or {}
    rec("the reference was measured and cached under build/grader/cache",
        refd.get("cache") in ("measured", "hit") and os.path.isfile(os.path.join(refd.get("cache_dir", ""),
                                                                                    "result.json")), refd.get("cache"))
    rep = open(os.path.join(out, "report.md")).read()
    rec("report.md: grade, stages, bench conditions, comparison without a kit column",
        "100.00 / 100" in rep and "| delay_power | pass |" in rep and "swing floor 4 n kT/q" in rep
        and "| corner | metric | yours | reference | yours vs reference |\n" in rep, rep[:600])
    rec("the submitted file is unchanged", sha(gds) == sha(ref))
    print("  timing: %s" % json.dumps(g.get("timing_s")))


def rename_top(src, dst, name):
    import klayout.db as db
    ly = db.Layout()
    ly.read(src)
    ly.top_cell().name = name
    ly.write(dst)


def case_damage(a):
    from grader import lab as labmod, reference
    from grader.stages import extraction, current_mode
    from flow.spice import stscl
    import stscl_damage
    from check_row_cell import shift_drawing
    lab = labmod.load(LAB7, kinds=labmod.KINDS)
    ref = reference.ensure_gds(lab, progress=True)
    os.makedirs(a.out, exist_ok=True)
    for old in os.listdir(a.out):           # earlier runs' temporary folders
        if old.startswith("lab7_damage_"):
            shutil.rmtree(os.path.join(a.out, old), ignore_errors=True)
    tmp = tempfile.mkdtemp(prefix="lab7_damage_", dir=a.out)
    src = lab.reference_source()
    subs = os.path.join(tmp, "subs")
    os.makedirs(subs)
    text = open(src).read()
    for case in ("bulk_vdd", "no_tail"):
        p = os.path.join(tmp, case + ".symlay")
        with open(p, "w") as f:
            f.write(stscl_damage.damage_symlay(case, text))
        build(a.builder, p, os.path.join(subs, case + ".gds"))
    shift_drawing(ref, lab.cell, os.path.join(subs, "shifted.gds"), -0.3)
    before = {f: sha(os.path.join(subs, f)) for f in os.listdir(subs)}
    out = os.path.join(tmp, "graded")
    p = run([sys.executable, APSTEP, "grade", LAB7, subs, "--out", out, "-j", str(a.jobs)])
    rec("the batch of damaged copies exits 1 (worst: a failed stage)", p.returncode == 1, p.stderr[-3000:])
    rows = {}
    try:
        with open(os.path.join(out, "grades.csv")) as f:
            rows = {r["student"]: r for r in csv.DictReader(f)}
    except OSError as e:
        rec("grades.csv written", False, e)
    want = {"bulk_vdd.gds": "lvs", "no_tail.gds": "lvs", "shifted.gds": "drc"}
    for s, stage in want.items():
        r = rows.get(s, {})
        rec("%s stops at %s (fail, exit 1, %s of %s points)" % (s, stage, r.get("points"), r.get("max_points")),
            r.get("status") == "fail" and r.get("stopped_at") == stage and r.get("exit_code") == "1"
            and r.get("max_points") == "100.0", r)
    cols = set(next(iter(rows.values()), {}).keys())
    rec("the CSV has the current-mode stages and measured columns",
        {"swing", "dc", "restore", "delay_power", "ss_swing_min_mV", "tt_tpd_1nA_ns"} <= cols, sorted(cols))

    def stage(student, name):
        g = json.load(open(os.path.join(out, student, "grade.json")))
        return next(x for x in g["stages"] if x["name"] == name)
    try:
        lv = stage("bulk_vdd.gds", "lvs")
        rec("LVS names MP2's bulk on VDD instead of X", any("MP2" in m and "bulk" in m and "VDD" in m
                                                               for m in lv["messages"]), lv["messages"][:3])
        lv = stage("no_tail.gds", "lvs")
        rec("LVS names the missing tail devices MNT1..6", all(any("MNT%d" % k in m for m in lv["messages"])
                                                              for k in range(1, 7)), lv["messages"][:4])
        d = stage("shifted.gds", "drc")
        ab = d["details"].get("abutment") or {}
        rec("the shifted cell is DRC clean alone and fails only as a row among kit cells",
            d["details"].get("total") == 0 and ab.get("passed") is False and ab.get("array_only"),
            (d["summary"], ab.get("faults")))
    except (OSError, ValueError, StopIteration) as e:
        rec("damaged grades readable", False, e)
    rec("no submission was written to", before == {f: sha(os.path.join(subs, f)) for f in before})

    # the bench stage by itself catches the load bulk on VDD (the fault LVS caught above)
    ext_dir = os.path.join(tmp, "bench_bulk_vdd")
    t = time.monotonic()
    er = extraction.run(os.path.join(subs, "bulk_vdd.gds"), lab.cell, os.path.join(ext_dir, "extraction"), 120)
    net = os.path.join(ext_dir, "extraction", lab.cell + ".sim.spice")
    sw = next(current_mode.run(net, lab.cell, lab.bench, os.path.join(ext_dir, "bench"), jobs=a.jobs))
    low = min(min(x["swing_V_stage_1_to_6"][1:stscl.LINE]) for x in sw.details["points"])
    rec("the swing stage alone fails the bulk-on-VDD layout (smallest swing %.1f mV; %.1f s)"
        % (low * 1e3, time.monotonic() - t), er.status == "pass" and sw.name == "swing" and sw.status == "fail"
        and sw.details["violations"], sw.summary)

    # bad input: wrong top cell -> exit 2, the message names the file
    bad = os.path.join(tmp, "wrong_top.gds")
    rename_top(ref, bad, "my_buffer")
    p = run([sys.executable, APSTEP, "grade", LAB7, bad, "--out", os.path.join(tmp, "graded_bad")])
    rec("wrong top cell: exit 2 naming the file and the cell", p.returncode == 2 and bad in p.stderr + p.stdout
        and "my_buffer" in p.stderr + p.stdout, p.stderr[-1500:])

    # a re-grade keeps the earlier grade (on the file that stops at input: no kit run)
    one = os.path.join(tmp, "graded_bad")
    p = run([sys.executable, APSTEP, "grade", LAB7, bad, "--out", one, "--quiet"])
    rec("a re-grade exits 2 again and keeps the first grade as grade.json.~1~ / report.md.~1~",
        p.returncode == 2 and os.path.isfile(os.path.join(one, "grade.json.~1~"))
        and os.path.isfile(os.path.join(one, "report.md.~1~")), os.listdir(one) if os.path.isdir(one) else one)

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--case", required=True, choices=("reference", "damage"))
    ap.add_argument("--builder", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("-j", "--jobs", type=int, default=2)
    a = ap.parse_args()
    a.out = os.path.abspath(a.out)
    t = time.monotonic()
    {"reference": case_reference, "damage": case_damage}[a.case](a)
    print("%d passed, %d failed (%.0f s)" % (RES.count(True), RES.count(False), time.monotonic() - t))
    return 0 if RES and all(RES) else 1


if __name__ == "__main__":
    sys.exit(main())
