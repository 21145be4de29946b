#!/usr/bin/python3
"""Batches a course can trust (grader/batch.py, fsutil.py, report.py), on the grader's
cheap path: every submission here is tests/cases/grader/batch/not_a_gds.txt (a text
file) under another name, so each child `apstep grade` stops at the input stage in well
under a second and no kit tool runs. The batch itself is run in this process
(grader.batch.run) with the reference's measurement replaced by a stub: the children
never reach it (they stop at input), and the rows, folders, CSV and files are what is
under test, not the reference.

    /usr/bin/python3 tests/integration/test_grader_batch.py [-v]

  * identity: the student is the whole file name, Unicode and extension kept
    (`Müller.gds` and `M_ller.gds`, `x y.gds`, `x_y.gds`, `x_y-2.gds`, `a.gds` and
    `a.GDS` are all different students, each with its own row and folder);
  * re-run: a second batch with one more file never leaves one student's earlier grade
    in another's folder; a folder holding another student's grade is moved aside whole;
  * failed rows: points 0, max_points, percent 0, stopped_at = the failing stage;
  * modes: grade.json, report.md, submitted.gds and the CSV are 0644 under umask 022 and
    0640 under umask 027 (not mkstemp's 0600);
  * report backups: grading again keeps report.md.~1~ with its own picture
    (layout.~1~.png), never pointing at a picture of the new run.
"""
import csv
import glob
import json
import os
import shutil
import stat
import subprocess
import sys
import unittest

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)
PY = "/usr/bin/python3"
LAB = "lab1_cross_coupled"
BAD = os.path.join(REPO, "tests", "cases", "grader", "batch", "not_a_gds.txt")
WORK = os.path.join(REPO, "build", "grader_test_batch")
NAMES = ["Müller.gds", "M_ller.gds", "x y.gds", "x_y.gds", "x_y-2.gds", "a.gds", "a.GDS", "Zoë Ångström.gds"]


def fresh(name):
    """WORK/<case>/in emptied, and the case's earlier outputs removed."""
    case = os.path.join(WORK, name.split("/")[0])
    if os.path.isdir(case):
        shutil.rmtree(case)
    d = os.path.join(WORK, name)
    os.makedirs(d)
    return d


def put(folder, names):
    for n in names:
        shutil.copyfile(BAD, os.path.join(folder, n))


def run_batch(folder, out, jobs=4):
    """grader.batch.run on folder, the reference stubbed (the children stop at input)."""
    from grader import batch, lab as labmod
    lab = labmod.load(LAB)
    saved = batch.reference.ensure
    batch.reference.ensure = lambda lab, progress=None: {}
    try:
        code, csv_path = batch.run(lab, LAB, folder, jobs, os.path.join(out, "grades.csv"), out, with_kit=False)
    finally:
        batch.reference.ensure = saved
    with open(csv_path, encoding="utf-8") as f:
        return code, list(csv.DictReader(f))


def grades_in(folder):
    """Every grade.json and grade.json.~N~ in folder, loaded."""
    out = []
    for p in sorted(glob.glob(os.path.join(folder, "grade.json*"))):
        with open(p) as f:
            out.append(json.load(f))
    return out


class Identity(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.sub = fresh("identity/in")
        cls.out = os.path.join(WORK, "identity", "out")
        put(cls.sub, NAMES)
        cls.code, cls.rows = run_batch(cls.sub, cls.out)

    def test_student_is_whole_file_name(self):
        self.assertEqual(self.code, 2)
        self.assertEqual([r["student"] for r in self.rows], sorted(NAMES))
        for r in self.rows:
            self.assertEqual(r["file"], os.path.join(self.sub, r["student"]))

    def test_one_folder_per_file(self):
        dirs = [os.path.dirname(r["report"]) for r in self.rows]
        self.assertEqual(len(set(dirs)), len(NAMES), dirs)
        for r in self.rows:
            g = grades_in(os.path.dirname(r["report"]))
            self.assertEqual(len(g), 1, r)
            self.assertEqual(g[0]["submission"]["student"], r["student"])
            self.assertEqual(g[0]["submission"]["path"], r["file"])

    def test_unicode_kept_in_folder(self):
        self.assertTrue(os.path.isfile(os.path.join(self.out, "Müller.gds", "grade.json")))
        with open(os.path.join(self.out, "Müller.gds", "report.md"), encoding="utf-8") as f:
            self.assertIn("grade for Müller.gds", f.read())

    def test_failed_rows_have_zero_points_and_stage(self):
        for r in self.rows:
            self.assertEqual(r["status"], "error", r)
            self.assertEqual(r["exit_code"], "2", r)
            self.assertEqual(float(r["points"]), 0.0, r)
            self.assertEqual(float(r["max_points"]), 100.0, r)
            self.assertEqual(float(r["percent"]), 0.0, r)
            self.assertEqual(r["stopped_at"], "input", r)


class Rerun(unittest.TestCase):
    def test_rerun_keeps_students_apart(self):
        sub = fresh("rerun/in")
        out = os.path.join(WORK, "rerun", "out")
        put(sub, ["x_y.gds", "x_y-2.gds"])
        run_batch(sub, out)
        put(sub, ["x y.gds"])          # a student who hands in late
        _, rows = run_batch(sub, out)
        self.assertEqual(sorted(r["student"] for r in rows), ["x y.gds", "x_y-2.gds", "x_y.gds"])
        for r in rows:
            got = [g["submission"]["student"] for g in grades_in(os.path.dirname(r["report"]))]
            self.assertEqual(set(got), {r["student"]}, "folder of %s holds %s" % (r["student"], got))
        for d in os.listdir(out):        # no folder anywhere holds two students
            if os.path.isdir(os.path.join(out, d)):
                self.assertLessEqual(len({g["submission"]["student"] for g in grades_in(os.path.join(out, d))}),
                                     1, d)

    def test_folder_of_another_student_moved_aside(self):
        sub = fresh("foreign/in")
        out = os.path.join(WORK, "foreign", "out")
        put(sub, ["a.gds"])
        os.makedirs(os.path.join(out, "a.gds"))
        with open(os.path.join(out, "a.gds", "grade.json"), "w") as f:
            json.dump({"submission": {"student": "someone else"}}, f)
        _, rows = run_batch(sub, out)
        got = [g["submission"]["student"] for g in grades_in(os.path.join(out, "a.gds"))]
        self.assertEqual(got, ["a.gds"])
        self.assertEqual([g["submission"]["student"] for g in grades_in(os.path.join(out, "a.gds.~1~"))],
                         ["someone else"])


class Modes(unittest.TestCase):
    def check(self, umask, want):
        sub = fresh("mode%03o/in" % umask)
        out = os.path.join(WORK, "mode%03o" % umask, "out")
        put(sub, ["s.gds"])
        old = os.umask(umask)
        try:
            run_batch(sub, out, jobs=1)
        finally:
            os.umask(old)
        for f in ("grades.csv", "s.gds/grade.json", "s.gds/report.md", "s.gds/submitted.gds"):
            mode = stat.S_IMODE(os.stat(os.path.join(out, f)).st_mode)
            self.assertEqual(mode, want, "%s is %04o under umask %03o" % (f, mode, umask))

    def test_umask_022(self):
        self.check(0o022, 0o644)

    def test_umask_027(self):
        self.check(0o027, 0o640)


class ReportBackups(unittest.TestCase):
    def test_backup_keeps_its_own_picture(self):
        d = fresh("backup")
        out = os.path.join(d, "out")
        os.makedirs(out)
        # an earlier run's report with its picture (as a graded run leaves them)
        with open(os.path.join(out, "layout.png"), "wb") as f:
            f.write(b"OLD PICTURE")
        with open(os.path.join(out, "report.md"), "w") as f:
            f.write("# earlier\n\n![layout](layout.png)\n")
        with open(os.path.join(out, "grade.json"), "w") as f:
            json.dump({"submission": {"student": "s.gds"}, "pictures": {"layout": os.path.join(out, "layout.png")}}, f)
        gds = os.path.join(d, "s.gds")
        shutil.copyfile(BAD, gds)
        p = subprocess.run([PY, os.path.join(REPO, "apstep"), "grade", LAB, gds, "--out", out, "--no-kit", "--quiet"],
                           capture_output=True, text=True, cwd=REPO)
        self.assertEqual(p.returncode, 2, p.stderr)
        with open(os.path.join(out, "report.md.~1~")) as f:
            kept = f.read()
        self.assertIn("![layout](layout.~1~.png)", kept)
        with open(os.path.join(out, "layout.~1~.png"), "rb") as f:
            self.assertEqual(f.read(), b"OLD PICTURE")
        with open(os.path.join(out, "grade.json.~1~")) as f:
            self.assertEqual(json.load(f)["pictures"]["layout"], os.path.join(out, "layout.~1~.png"))
        # the new report has no picture, and no stale one is left beside it
        self.assertFalse(os.path.exists(os.path.join(out, "layout.png")))
        with open(os.path.join(out, "report.md")) as f:
            self.assertNotIn("](layout", f.read())


if __name__ == "__main__":
    unittest.main()
