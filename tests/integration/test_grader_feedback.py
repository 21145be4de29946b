#!/usr/bin/python3
"""Feedback a student can act on (issue 13): damaged copies of the lab references, graded
by `apstep grade`, and the words of the grade (grade.json messages, report.md) read back.

    /usr/bin/python3 tests/integration/test_grader_feedback.py [-v]

Each case is made here with klayout.db from a reference built by the project
(build/gds/<cell>.gds; built from source when missing) into build/grader_feedback_test/:

  label_x_on_xb      the X text moved onto XB's Metal2          -> LVS: [APS-LVS-010] the label X sits
                                                                    on the net the schematic calls XB
  nwell_lv_removed   the 1.2 V PMOS NWell deleted (DRC clean)    -> LVS: [APS-LVS-001] "VDD and VSS are
                                                                    shorted" first, where, then pin lines
  other_lab          lab 3's reference graded as lab 1           -> input: [APS-INP-010] names lab 3
  scaled_dbu         written with dbu 0.002 um (twice the size)  -> input note [APS-INP-020]; DRC stage:
                                                                    [APS-ABT-001] width, [APS-ABT-002] scaled
  stray_shape        a 1 um Metal1 square 120 um right of it     -> DRC stage: [APS-ABT-003] the stray shape
  oasis              the reference saved as OASIS (.oas)         -> input: [APS-INP-001] OASIS, save as GDS2
  (other_lab.gds given to `apstep grade` without LAB, or after it: the command names lab 3)
  shifted_0p3        every shape moved 0.3 um right              -> DRC stage: [APS-ABT-004] origin
  reference_copy     the reference itself                        -> full marks; the measurement table has
                                                                    no ratio of the negative VDD energies,
                                                                    the duty as distance from 50 %, the
                                                                    static currents as scored
The measurement table's rules for a value crossing zero are also checked on a grade dict
made here (no simulation). Runtime: about 1-2 minutes on 8 cores with warm caches.
"""
import json
import os
import shutil
import subprocess
import sys
import unittest
from concurrent.futures import ThreadPoolExecutor

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)
from flow import kit  # noqa: E402
PY = "/usr/bin/python3"
APSTEP = os.path.join(REPO, "apstep")
LAB = "lab1_cross_coupled"
CELL = "apstep_ls_cc6t"
OTHER_LAB = "lab3_wilson_mirror"
WORK = os.path.join(REPO, "build", "grader_feedback_test")
CASES = os.path.join(WORK, "cases")
OUT = os.path.join(WORK, "out")
JOBS = max(2, len(os.sched_getaffinity(0)))
STATE = {}


def _layout(path):
    import klayout.db as db
    ly = db.Layout()
    ly.read(path)
    return ly, ly.cell(CELL)


def _label(ly, top, name):
    """(layer index, shape, position DPoint) of the text `name` directly in top."""
    for li in ly.layer_indexes():
        for sh in top.shapes(li).each():
            if sh.is_text() and sh.text_string == name:
                return li, sh, sh.dtext.trans.disp
    raise RuntimeError("no label %s in %s" % (name, CELL))


def _point_on_schematic_net(ref_gds, cdl, net_name, label_name, work):
    """A point on the metal that carries label_name's text, but on the layout net the kit's
    LVS pairs with schematic net net_name (found from the reference's own LVS database:
    the layer is the one holding label_name's net at the label)."""
    import klayout.db as db
    sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
    from flow.klayout.lvs import run_lvs
    r = run_lvs(ref_gds, CELL, cdl, work, "flat", timeout=600)
    if not r["match"]:
        raise RuntimeError("reference does not pass LVS: %s" % r)
    lvs = db.LayoutVsSchematic()
    lvs.read(r["lvsdb"])
    xref = lvs.xref()
    sch = next(iter(lvs.reference.each_circuit_top_down()))
    want = xref.other_net_for(sch.net_by_name(net_name))
    have = xref.other_net_for(sch.net_by_name(label_name))
    ly, top = _layout(ref_gds)
    _, _, at = _label(ly, top, label_name)
    ily = lvs.internal_layout()
    p = db.Point(int(round(at.x / ily.dbu)), int(round(at.y / ily.dbu)))
    for i in lvs.layer_indexes():
        layer = lvs.layer_by_index(i)
        mine = lvs.shapes_of_net(have, layer, True)
        if any(q.inside(p) for q in mine.each()):
            theirs = lvs.shapes_of_net(want, layer, True).merged()
            if not theirs.is_empty():
                c = max(theirs.each(), key=lambda q: q.area()).bbox().center()
                # the centre of a bar is on it; check, then step inside if needed
                poly = max(theirs.each(), key=lambda q: q.area())
                if not poly.inside(c):
                    c = next(iter(poly.each_point_hull()))
                return c.x * ily.dbu, c.y * ily.dbu
    raise RuntimeError("no layer holds both %s's label and net %s" % (label_name, net_name))


def make_cases(ref, other_ref, lab):
    import klayout.db as db
    os.makedirs(CASES)
    cases = {}

    def save(ly, name, ext=".gds"):
        path = os.path.join(CASES, name + ext)
        ly.write(path)
        cases[name] = path

    shutil.copyfile(ref, os.path.join(CASES, "reference_copy.gds"))
    cases["reference_copy"] = os.path.join(CASES, "reference_copy.gds")

    # the X text onto XB's metal
    x, y = _point_on_schematic_net(ref, lab.cdl, "XB", "X", os.path.join(WORK, "ref_lvs"))
    ly, top = _layout(ref)
    li, sh, _ = _label(ly, top, "X")
    t = sh.text
    t.trans = db.Trans(db.Point(int(round(x / ly.dbu)), int(round(y / ly.dbu))))
    sh.text = t
    STATE["x_label_at"] = (x, y)
    save(ly, "label_x_on_xb")

    # the 1.2 V NWell (below the thick-oxide edge of the template) deleted
    from grader import slice_template
    tmpl = slice_template.path_of("slice80")
    with open(tmpl) as f:
        edge = next(float(ln.split()[1]) for ln in f if ln.startswith("thick_oxide_edge"))
    ly, top = _layout(ref)
    nw = ly.find_layer(*kit.layer("NWell"))
    gone = 0
    for c in ly.each_cell():
        for s in [s for s in c.shapes(nw).each() if s.dbbox().top <= edge]:
            c.shapes(nw).erase(s)
            gone += 1
    if gone == 0:
        raise RuntimeError("no NWell below y = %g um in the reference" % edge)
    save(ly, "nwell_lv_removed")

    shutil.copyfile(other_ref, os.path.join(CASES, "other_lab.gds"))
    cases["other_lab"] = os.path.join(CASES, "other_lab.gds")

    ly, top = _layout(ref)
    ly.dbu = 2 * ly.dbu            # same integers, twice the size
    save(ly, "scaled_dbu")

    ly, top = _layout(ref)
    top.shapes(ly.layer(*kit.layer("Metal1"))).insert(db.DBox(200, 5, 201, 6))
    save(ly, "stray_shape")

    ly, top = _layout(ref)
    save(ly, "oasis", ".oas")

    ly, top = _layout(ref)
    top.transform(db.DTrans(0.3, 0))
    save(ly, "shifted_0p3")
    return cases


def grade(name, path):
    out = os.path.join(OUT, name)
    js = os.path.join(WORK, name + ".json")
    p = subprocess.run([PY, APSTEP, "grade", LAB, path, "--out", out, "--json", js, "--no-kit", "--quiet"],
                       capture_output=True, text=True, cwd=REPO, timeout=1500)
    g = None
    if os.path.isfile(js):
        with open(js) as f:
            g = json.load(f)
    md = None
    if os.path.isfile(os.path.join(out, "report.md")):
        with open(os.path.join(out, "report.md")) as f:
            md = f.read()
    return name, (p.returncode, p.stdout, p.stderr, g, md)


def setUpModule():
    from grader import lab as labmod, reference
    lab = labmod.load(LAB)
    ref = reference.ensure_gds(lab, progress=True)
    other = reference.ensure_gds(labmod.load(OTHER_LAB), progress=True)
    if os.path.isdir(WORK):
        shutil.rmtree(WORK)
    os.makedirs(WORK)
    cases = make_cases(ref, other, lab)
    # the reference (and its cached measurement) first, so the others find it cached
    n, r = grade("reference_copy", cases.pop("reference_copy"))
    STATE[n] = r
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        for n, r in ex.map(lambda kv: grade(*kv), cases.items()):
            STATE[n] = r


def stage(g, name):
    return next(s for s in g["stages"] if s["name"] == name)


class Feedback(unittest.TestCase):
    def case(self, name, rc, stopped):
        code, out, err, g, md = STATE[name]
        self.assertNotIn("Traceback", err)
        self.assertEqual(code, rc, "%s: exit %d\n%s" % (name, code, err[-2000:]))
        self.assertIsNotNone(g, name)
        self.assertEqual(g["stopped_at"], stopped, g.get("reason"))
        return g, md

    def test_label_on_wrong_net(self):
        g, md = self.case("label_x_on_xb", 1, "lvs")
        s = stage(g, "lvs")
        self.assertIn("[APS-LVS-010]", s["summary"])
        first = s["messages"][0]
        self.assertTrue(first.startswith("[APS-LVS-010]"), first)
        self.assertIn("the label X", first)
        self.assertIn("sits on the net the schematic calls XB", first)
        self.assertIn("(%.3f, %.3f) um" % STATE["x_label_at"], first, "says where the label is")
        for m in s["messages"]:
            self.assertNotIn("pin X in schematic has no layout pin", m)
            self.assertFalse("put a text label" in m and "pin X" in m, m)
        self.assertIn("[APS-LVS-010]", md)

    def test_supply_short_said_first(self):
        g, md = self.case("nwell_lv_removed", 1, "lvs")
        s = stage(g, "lvs")
        self.assertIn("VDD and VSS are shorted", s["summary"])
        first = s["messages"][0]
        self.assertTrue(first.startswith("[APS-LVS-001]"), first)
        self.assertIn("VDD and VSS are shorted", first)
        self.assertIn("outside every NWell", first)
        self.assertRegex(first, r"Where: .*at \(\d+\.\d{3}, \d+\.\d{3}\)-\(\d+\.\d{3}, \d+\.\d{3}\) um")
        pins = [i for i, m in enumerate(s["messages"]) if "Pin:" in m]
        self.assertTrue(all(i > 0 for i in pins))
        # A's label is there: the pin lines say so (a consequence of the short), not "put a label"
        for m in s["messages"]:
            self.assertFalse("put a text label" in m and "pin A" in m, m)
        self.assertTrue(any(m.startswith("[APS-LVS-014]") and "label A" in m and "short above" in m
                            for m in s["messages"]), s["messages"])
        # the spot is where MP0 was: inside the deleted NWell's area
        spot = s["details"]["layout_facts"]["shorts"][0]["where"]["spots"][0]
        self.assertEqual(spot["net"], "VDD")
        self.assertLess(md.index("VDD and VSS are shorted"), md.index("Pin:") if "Pin:" in md else len(md))

    def test_other_labs_cell(self):
        g, md = self.case("other_lab", 2, "input")
        self.assertIn("[APS-INP-010]", g["error"])
        self.assertIn("lab3_wilson_mirror", g["error"])
        self.assertIn("apstep grade lab3_wilson_mirror", g["error"])
        self.assertIn("[APS-INP-010]", md)

    def test_scaled_layout(self):
        g, md = self.case("scaled_dbu", 1, "drc")
        self.assertIn("[APS-INP-020]", json.dumps(stage(g, "input")))
        ab = stage(g, "drc")["details"]["abutment"]
        msgs = "\n".join(ab["faults"])
        self.assertIn("[APS-ABT-001]", msgs)
        self.assertIn("[APS-ABT-002]", msgs)
        self.assertIn("scaled by 2", msgs)
        self.assertIn("database unit is 0.002 um", msgs)
        self.assertEqual(ab["likely_cause"], "scaled")

    def test_stray_shape(self):
        g, md = self.case("stray_shape", 1, "drc")
        ab = stage(g, "drc")["details"]["abutment"]
        msgs = "\n".join(ab["faults"])
        self.assertIn("[APS-ABT-003]", msgs)
        self.assertIn("stray shape on layer 8/0 at (200.000, 5.000)-(201.000, 6.000) um", msgs)
        self.assertIn("120.000 um outside the slice", msgs)
        self.assertIn("your cell is 80.000 x 18.000 um", msgs)

    def test_lab_named_from_the_file(self):
        """`apstep grade FILE` without LAB, and FILE LAB swapped: the cell's lab is named."""
        f = os.path.join(CASES, "other_lab.gds")
        for argv in ([f], [f, LAB]):
            p = subprocess.run([PY, APSTEP, "grade"] + argv, capture_output=True, text=True, cwd=REPO, timeout=120)
            self.assertEqual(p.returncode, 2)
            self.assertIn("the cell of lab3_wilson_mirror: run `apstep grade lab3_wilson_mirror %s`" % f, p.stderr)

    def test_oasis(self):
        g, md = self.case("oasis", 2, "input")
        self.assertIn("[APS-INP-001]", g["error"])
        self.assertIn("OASIS", g["error"])
        self.assertIn("GDS2", g["error"])

    def test_origin_shift_0p3(self):
        g, md = self.case("shifted_0p3", 1, "drc")
        ab = stage(g, "drc")["details"]["abutment"]
        self.assertFalse(ab["passed"])
        self.assertFalse(ab["origin_ok"])
        msgs = "\n".join(ab["faults"])
        self.assertIn("[APS-ABT-004]", msgs)
        self.assertIn("starts at x = 0.300 um", msgs)
        self.assertIn("Move every shape by -0.300 um in x", msgs)
        self.assertIn("does not abut", stage(g, "drc")["summary"])
        self.assertIn("origin at x = 0.300 um", stage(g, "drc")["summary"])

    def test_reference_table(self):
        g, md = self.case("reference_copy", 0, None)
        ab = stage(g, "drc")["details"]["abutment"]
        self.assertTrue(ab["origin_ok"])
        corners = sorted({r["corner"] for r in g["comparison"]})  # the lab's graded corners
        rows = [ln for ln in md.splitlines() if any(ln.startswith("| %s |" % c) for c in corners)]
        self.assertTrue(rows)
        for r in g["comparison"]:
            if r["metric"].startswith("E_") and r["student"] is not None and r["reference"] is not None \
                    and (r["student"] < 0 or r["reference"] < 0):
                line = next(ln for ln in rows if ln.startswith("| %s | %s |" % (r["corner"], r["words"])))
                self.assertIn("no ratio", line)
                self.assertNotRegex(line.split("|")[5], r"^\s*\d")
        vdd_rise = [r for r in g["comparison"] if r["metric"] == "E_rise_VDD_J"]
        self.assertTrue(any(r["reference"] < 0 for r in vdd_rise), "the lab 1 reference returns charge to VDD")
        self.assertIn("charge returned to VDD through the input inverter", md)
        duty = [ln for ln in rows if "duty cycle" in ln]
        self.assertTrue(duty)
        for ln in duty:
            self.assertRegex(ln, r"\d+\.\d\d % \(\d+\.\d\d (below|above|at) 50 %\)")
            self.assertIn("points from 50 %", ln)
        st = [ln for ln in rows if ln.startswith("| tt | static current")]
        self.assertEqual(len(st), 4)
        for ln in st:
            self.assertIn("as scored (below 1 nA counted as 1 nA)", ln)


class TableRules(unittest.TestCase):
    """The table's comparison cell on values made here (no simulation)."""

    def row(self, metric, s, r):
        from grader import report
        g = {"grade": {"breakdown": []}, "comparison": [
            {"corner": "tt", "metric": metric, "words": metric, "unit": "fJ", "scale": 1e15, "student": s,
             "reference": r, "kit": None, "ratio_to_reference": None}]}
        lines = report.measurement_table(g, "kit")
        return lines[2], "\n".join(lines)

    def test_crossing_zero(self):
        line, text = self.row("E_rise_VDD_J", 1e-15, -2e-15)
        self.assertIn("no ratio: opposite signs (1)", line)
        self.assertIn("charge returned to VDD", text)
        self.assertIn("-2 fJ", line)

    def test_both_positive(self):
        line, _ = self.row("E_rise_total_J", 3e-13, 2e-13)
        self.assertIn("| 1.500 |", line)

    def test_negative_other(self):
        line, text = self.row("E_rise_IOVDD_J", -1e-15, 2e-15)
        self.assertIn("no ratio: opposite signs (2)", line)
        self.assertNotIn("charge returned to VDD", text)


if __name__ == "__main__":
    unittest.main()
