#!/usr/bin/python3
"""What a student reads and sees (issue 22): the wording of five faults and the picture
that points at them, on damaged copies of the lab 1 reference.

    /usr/bin/python3 tests/integration/test_grader_course.py [-v]

Cases, made here from build/gds/apstep_ls_cc6t.gds (built from source when missing) by the
project's damage recipes into build/grader_course_test/, graded in one batch:

  labels_swapped  the texts A and X exchanged (tests/cases/grader/swap_labels.py)
                  -> LVS: [APS-LVS-011] "the labels A and X are swapped", never "carries no
                     label"; layout.png highlights the two nets
  spacing_m1      a Metal1 gap cut below the rule (tests/cases/damage/spacing_cut.py)
                  -> DRC fails; the abutment line never says the copies "are DRC clean";
                     layout.png draws each marker numbered as the report lists the rules, and
                     differs from the reference's picture; drc.lyrdb beside the report, and
                     the report says how to open it in KLayout; graded again, the DRC result
                     is said to come from the cache
  truncated       the file cut in half -> input: [APS-INP-004] "is truncated"
  empty_cell      the cell with no shapes -> input: [APS-INP-013]
  two_tops        a second top cell -> input: [APS-INP-012]
  contact_removed MN0's gate contact removed (tests/cases/damage/remove_contact.py) -> LVS;
                  layout.png frames the device the messages place and colours the nets
                  they name (the floating gate's $N, A)

No case is simulated: the kit DRC (cached by the layout's bytes: the same recipes make the
same bytes as integration.grader's) and one LVS are the cost, about 30 s on 2 cores cold.
"""
import json
import os
import shutil
import subprocess
import sys
import unittest

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)
PY = "/usr/bin/python3"
APSTEP = os.path.join(REPO, "apstep")
LAB = "lab1_cross_coupled"
CELL = "apstep_ls_cc6t"
WORK = os.path.join(REPO, "build", "grader_course_test")
CASES = os.path.join(WORK, "cases")
OUT = os.path.join(WORK, "out")
DAMAGE = os.path.join(REPO, "tests", "cases", "damage")
GRADER_CASES = os.path.join(REPO, "tests", "cases", "grader")
RECIPES = {
    "labels_swapped": (os.path.join(GRADER_CASES, "swap_labels.py"), ["--labels", "A,X"]),
    "spacing_m1": (os.path.join(DAMAGE, "spacing_cut.py"), ["--layer", "Metal1"]),
    "truncated": (os.path.join(DAMAGE, "truncate.py"), []),
    "empty_cell": (os.path.join(DAMAGE, "empty.py"), ["--mode", "emptycell"]),
    "two_tops": (os.path.join(DAMAGE, "two_tops.py"), []),
    "contact_removed": (os.path.join(DAMAGE, "remove_contact.py"), []),
}
STATE = {}


def run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, cwd=REPO, **kw)


def setUpModule():
    from grader import lab as labmod, reference
    lab = labmod.load(LAB)
    ref = reference.ensure_gds(lab, progress=True)
    if os.path.isdir(WORK):
        shutil.rmtree(WORK)
    os.makedirs(CASES)
    for name, (script, args) in RECIPES.items():
        p = run([PY, script, ref, os.path.join(CASES, name + ".gds"), "--cell", CELL] + args)
        if p.returncode != 0:
            raise RuntimeError("recipe %s failed: %s" % (name, p.stderr))
    p = run([PY, APSTEP, "grade", LAB, CASES, "-j", "2", "--out", OUT], timeout=1500)
    STATE["batch"] = p
    # the same file graded again into its folder: the DRC result now comes from the cache,
    # and the first grade, its picture and its marker database are kept beside the new ones
    again = os.path.join(OUT, "spacing_m1.gds")
    STATE["again"] = run([PY, APSTEP, "grade", LAB, os.path.join(CASES, "spacing_m1.gds"), "--out", again],
                         timeout=900)
    STATE["ref_png"] = os.path.join(WORK, "reference_layout.png")
    from grader import picture
    err, _ = picture.layout_picture(ref, CELL, STATE["ref_png"], keep_in_view=("A", "X"))
    if err:
        raise RuntimeError(err)


def grade_of(name):
    with open(os.path.join(OUT, name + ".gds", "grade.json")) as f:
        return json.load(f)


def report_of(name):
    with open(os.path.join(OUT, name + ".gds", "report.md")) as f:
        return f.read()


def stage(g, name):
    return next(s for s in g["stages"] if s["name"] == name)


def red_pixels(png):
    """Pixels of the markers' pure red (#ff0000; no kit layer colour is that red)."""
    import matplotlib.image as mpimg
    a = mpimg.imread(png)
    r, g, b = a[..., 0], a[..., 1], a[..., 2]
    return int(((r > 0.97) & (g < 0.03) & (b < 0.03)).sum())


class Wording(unittest.TestCase):
    def test_batch_ran(self):
        p = STATE["batch"]
        self.assertEqual(p.returncode, 2, "worst case is an input error\n" + p.stderr[-2000:])
        self.assertNotIn("Traceback", p.stderr)

    def test_swapped_labels_said_swapped(self):
        g = grade_of("labels_swapped")
        self.assertEqual(g["stopped_at"], "lvs")
        msgs = stage(g, "lvs")["messages"]
        self.assertTrue(msgs[0].startswith("[APS-LVS-011]"), msgs[0])
        self.assertIn("the labels A and X are swapped", msgs[0])
        for m in msgs:
            self.assertNotIn("carries no label", m)
            self.assertNotIn("paired with layout pin", m, "the pairing lines are explained by the swap")

    def test_violations_never_called_clean(self):
        g = grade_of("spacing_m1")
        d = stage(g, "drc")
        self.assertEqual(d["status"], "fail")
        self.assertGreater(d["details"]["total"], 0)
        md = report_of("spacing_m1")
        line = next(ln for ln in md.splitlines() if ln.startswith("Abutment (DRC stage)"))
        self.assertNotIn("DRC clean", line)
        self.assertIn("add no violation of their own", line)
        self.assertIn("repeats the cell's own %d" % d["details"]["total"], line)
        self.assertNotIn("are clean", d["summary"])

    def test_input_faults_coded(self):
        for name, code, words in (("truncated", "APS-INP-004", "is truncated"),
                                  ("empty_cell", "APS-INP-013", "is empty"),
                                  ("two_tops", "APS-INP-012", "2 top cells")):
            with self.subTest(case=name):
                g = grade_of(name)
                self.assertEqual((g["status"], g["stopped_at"]), ("error", "input"))
                self.assertTrue(g["error"].startswith("[%s]" % code), g["error"])
                self.assertIn(words, g["error"])
                self.assertIn(os.path.join(CASES, name + ".gds"), g["error"])
        self.assertNotIn("unreadable", grade_of("truncated")["error"])

    def test_truncation_found_at_any_cut(self):
        """Cut at a record boundary (no ENDLIB) or inside a record: both said as truncated;
        the whole file is not."""
        from grader.stages.inputs import gds_stream_end
        ref = os.path.join(REPO, "build", "gds", CELL + ".gds")
        self.assertIsNone(gds_stream_end(ref))
        with open(ref, "rb") as f:
            data = f.read()
        cut = os.path.join(WORK, "cut.gds")
        for n in (6, 4 + int.from_bytes(data[:2], "big") + 0, len(data) // 3, len(data) - 4):
            with open(cut, "wb") as f:
                f.write(data[:n])
            self.assertIsNotNone(gds_stream_end(cut), n)

    def test_cached_drc_said_cached(self):
        p = STATE["again"]
        self.assertEqual(p.returncode, 1, p.stderr[-2000:])
        g = grade_of("spacing_m1")
        d = stage(g, "drc")
        self.assertEqual(d["details"]["cached"], ["cell", "abutment"])
        self.assertIn("reused from the cache", d["summary"])
        self.assertIn("that run took", d["summary"])
        md = report_of("spacing_m1")
        self.assertRegex(md, r"\| drc \| FAIL \| \d+\.\d s \(cached\) \|")
        self.assertIn("drc: %.1f s (kit result reused from the cache" % d["seconds"], md)


class Pictures(unittest.TestCase):
    def test_markers_drawn_and_numbered(self):
        g = grade_of("spacing_m1")
        d = stage(g, "drc")
        shows = g["pictures"]["layout_shows"]
        self.assertEqual(shows["markers"], d["details"]["total"])
        rules = [r["rule"] for r in d["details"]["rules"]]
        for i, r in enumerate(rules):
            self.assertTrue(any(m.startswith("(%d) rule %s" % (i + 1, r)) for m in d["messages"]), d["messages"])
        self.assertIn("Metal1.drawing", shows["layers"])
        # zoomed: the view is narrower than the 80 um slice and holds the devices
        x0, y0, x1, y1 = shows["box_um"]
        self.assertLess(x1 - x0, 40)

    def test_damaged_picture_differs_from_reference(self):
        png = os.path.join(OUT, "spacing_m1.gds", "layout.png")
        self.assertGreater(red_pixels(png), 200, "the markers' frames and numbers")
        self.assertEqual(red_pixels(STATE["ref_png"]), 0, "the reference has no marker")

    def test_lvs_nets_highlighted(self):
        g = grade_of("labels_swapped")
        nets = g["pictures"]["layout_shows"]["nets"]
        self.assertEqual(len(nets), 2, nets)
        self.assertTrue(any("the schematic's net A" in n for n in nets), nets)
        self.assertTrue(any("the schematic's net X" in n for n in nets), nets)
        self.assertIn("the layout nets the LVS messages name", report_of("labels_swapped"))

    def test_lvs_devices_framed_and_nets_named(self):
        g = grade_of("contact_removed")
        self.assertEqual(g["stopped_at"], "lvs")
        shows = g["pictures"]["layout_shows"]
        self.assertTrue(any("LVS device MN0" in m for m in shows["marked"]), shows)
        msgs = " ".join(stage(g, "lvs")["messages"])
        for n in shows["nets"]:
            name = n.split()[2].rstrip(":,")
            self.assertIn(name, msgs, "every highlighted net is one the messages name")
        self.assertTrue(any(n.startswith("layout net A") for n in shows["nets"]), shows["nets"])
        self.assertGreaterEqual(len(shows["nets"]), 2)
        self.assertIn("the layout devices the LVS messages place", report_of("contact_removed"))

    def test_marker_database_beside_report(self):
        import klayout.rdb as rdb
        d = os.path.join(OUT, "spacing_m1.gds")
        db = rdb.ReportDatabase("x")
        db.load(os.path.join(d, "drc.lyrdb"))
        self.assertEqual(db.num_items(), stage(grade_of("spacing_m1"), "drc")["details"]["total"])
        md = report_of("spacing_m1")
        self.assertIn("klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp submitted.gds "
                      "-m drc.lyrdb", md)
        self.assertIn("Marker Browser", md)
        # the first grade's database went with its report
        self.assertTrue(os.path.isfile(os.path.join(d, "drc.lyrdb.~1~")))
        with open(os.path.join(d, "report.md.~1~")) as f:
            self.assertIn("-m drc.lyrdb.~1~", f.read())


if __name__ == "__main__":
    unittest.main(verbosity=2)
