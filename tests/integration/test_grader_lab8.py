#!/usr/bin/python3
"""Lab 8, the row-cell level shifter (issue 22): its reference graded with full marks beside
the library's apstep_lsup_1 (built from its source now) and the kit's LevelUp, and the cases
that must fail, each at its stage with its words.

    /usr/bin/python3 tests/integration/test_grader_lab8.py [-v]

Cases, made from the reference (build/gds/apstep_ls_row.gds, built from
labs/lab8_row_shifter/cells/apstep_ls_row/apstep_ls_row.symlay when missing) into
build/grader_lab8_test/ by tests/cases/grader/row_damage.py and
tests/cases/damage/remove_layer_over_device.py, graded in one batch:

  reference_copy  -> 100 points; abuts among kit cells and matches the lab's LEF; the
                     report has the columns of apstep_lsup_1 and sg13g2_LevelUp and the area
  rail_short      the VDD rail stops 0.1 um before the right edge -> DRC (cell alone clean):
                     M1.b only among the kit's cells [APS-ABT-013], and the rail no longer
                     matches the LEF [APS-ABT-020]
  well_near_edge  the IOVDD NWell widened to 1.2 um from the right edge, 0.9 um from where a
                     neighbour's VDD well may be -> DRC (cell alone clean): [APS-ABT-014]
                     NW.b1 (measured: the kit's DRC of the row arrangement passes it)
  thin_oxide      ThickGateOx removed over the whole cell (every 3.3 V device thin) -> LVS:
                     the devices are sg13_lv_* where the schematic says sg13_hv_*
and, with no tool run, the pin X moved 1.08 um: the LEF check names it; the committed LEF is
what the project's LEF writer (apstep-views) makes of the reference's source.

Cost: the kit DRC of each damaged cell alone and among the kit cells (about 35 + 50 s of
CPU each, cached by the layout's bytes), one LVS each; the reference, apstep_lsup_1 and the
kit's cell measured once (cached under build/grader/cache, shared with make reports).
"""
import json
import os
import shutil
import subprocess
import sys
import unittest

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)
from flow import kit  # noqa: E402
PY = "/usr/bin/python3"
APSTEP = os.path.join(REPO, "apstep")
LAB = "lab8_row_shifter"
WORK = os.path.join(REPO, "build", "grader_lab8_test")
CASES = os.path.join(WORK, "cases")
OUT = os.path.join(WORK, "out")
ROW_DAMAGE = os.path.join(REPO, "tests", "cases", "grader", "row_damage.py")
REMOVE = os.path.join(REPO, "tests", "cases", "damage", "remove_layer_over_device.py")
STATE = {}


def run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, cwd=REPO, **kw)


def setUpModule():
    from grader import lab as labmod, reference
    lab = labmod.load(LAB)
    STATE["lab"] = lab
    ref = reference.ensure_gds(lab, progress=True)
    STATE["ref"] = ref
    if os.path.isdir(WORK):
        shutil.rmtree(WORK)
    os.makedirs(CASES)
    shutil.copyfile(ref, os.path.join(CASES, "reference_copy.gds"))
    import klayout.db as db
    ly = db.Layout()
    ly.read(ref)
    b = ly.cell(lab.cell).dbbox_per_layer(ly.find_layer(*kit.layer("prBoundary.boundary")))
    recipes = {
        "rail_short": [ROW_DAMAGE, "--mode", "rail_short", "--rail-y", "%g" % kit.site()[1], "--gap", "0.1"],
        "well_near_edge": [ROW_DAMAGE, "--mode", "well_near_edge", "--to-edge", "1.2"],
        "thin_oxide": [REMOVE, "--layer", "ThickGateOx", "--box", "%g,%g,%g,%g" % (b.left, b.bottom, b.right, b.top)],
    }
    for name, r in recipes.items():
        p = run([PY, r[0], ref, os.path.join(CASES, name + ".gds"), "--cell", lab.cell] + r[1:])
        if p.returncode != 0:
            raise RuntimeError("recipe %s failed: %s" % (name, p.stderr))
    p = run([PY, ROW_DAMAGE, ref, os.path.join(WORK, "pin_moved.gds"), "--cell", lab.cell, "--mode", "pin_moved"])
    if p.returncode != 0:
        raise RuntimeError("pin_moved failed: %s" % p.stderr)
    STATE["batch"] = run([PY, APSTEP, "grade", LAB, CASES, "-j", "2", "--out", OUT], timeout=2400)


def grade_of(name):
    with open(os.path.join(OUT, name + ".gds", "grade.json")) as f:
        return json.load(f)


def stage(g, name):
    return next(s for s in g["stages"] if s["name"] == name)


def text(g):
    return json.dumps([g.get("reason"), [s["summary"] for s in g["stages"]], [s["messages"] for s in g["stages"]]])


class Reference(unittest.TestCase):
    def test_batch(self):
        p = STATE["batch"]
        self.assertEqual(p.returncode, 1, "the damaged copies fail a stage\n" + p.stderr[-3000:])
        self.assertNotIn("Traceback", p.stderr)

    def test_full_marks_on_the_row(self):
        g = grade_of("reference_copy")
        self.assertEqual(g["status"], "pass", text(g))
        self.assertEqual(g["grade"]["points"], 100)
        ab = stage(g, "drc")["details"]["abutment"]
        self.assertEqual(ab["kind"], "row")
        self.assertTrue(ab["passed"], ab["faults"])
        self.assertTrue(ab["lef"]["checks"] and all(c["passed"] for c in ab["lef"]["checks"]), ab["lef"])
        self.assertEqual(ab["sites"], 22)

    def test_beside_the_library_cell_and_the_kit_cell(self):
        """apstep_lsup_1 is built from its source and measured now: its numbers are read back
        from its own measurement, never written here; the area is each cell's outline."""
        import klayout.db as db
        g = grade_of("reference_copy")
        other = {o["cell"]: o for o in g["compare_cells"]}
        lsup = other["apstep_lsup_1"]
        self.assertIsNone(lsup.get("error"))
        self.assertEqual(lsup["status"], "pass", lsup.get("stopped_at"))
        rows = {(r["corner"], r["metric"]): r for r in g["comparison"]}
        for corner in ("tt", "ss", "ff"):
            for m in ("tpd_rise_s", "tpd_fall_s", "E_rise_total_J", "E_fall_total_J", "area_um2"):
                r = rows[(corner, m)]
                self.assertEqual(r["others"]["apstep_lsup_1"], lsup["metrics"][corner][m])
                self.assertIsNotNone(r["kit"], (corner, m))
        ly = db.Layout()
        ly.read(os.path.join(REPO, lsup["gds"]))
        b = ly.cell("apstep_lsup_1").dbbox_per_layer(ly.find_layer(*kit.layer("prBoundary.boundary")))
        self.assertAlmostEqual(rows[("tt", "area_um2")]["others"]["apstep_lsup_1"], b.width() * b.height(), places=3)
        self.assertAlmostEqual(rows[("tt", "area_um2")]["student"], 22 * kit.site()[0] * 2 * kit.site()[1], places=3)
        with open(os.path.join(OUT, "reference_copy.gds", "report.md")) as f:
            md = f.read()
        self.assertIn("| apstep_lsup_1 | yours vs apstep_lsup_1 |", md)
        self.assertIn("sg13g2_LevelUp", md)
        self.assertIn("cell area", md)
        self.assertIn("matches the lab's LEF", md)

    def test_lef_is_the_writers(self):
        """The committed LEF is what apstep-views writes from the reference's source."""
        from grader import reference
        views = os.path.join(os.path.dirname(reference.ensure_builder()), "apstep-views")
        if not os.path.isfile(views):
            p = run(["cmake", "--build", os.path.dirname(views), "--target", "apstep-views"])
            self.assertEqual(p.returncode, 0, p.stderr[-2000:])
        lab = STATE["lab"]
        out = os.path.join(WORK, "written.lef")
        p = run([views, lab.reference_source(), "--templates", os.path.join(REPO, "templates"), "--lef", out])
        self.assertEqual(p.returncode, 0, p.stderr)
        with open(out) as f, open(lab.abutment["lef"]) as g:
            self.assertEqual(f.read(), g.read())


class MustFail(unittest.TestCase):
    def test_rail_not_abutting(self):
        g = grade_of("rail_short")
        self.assertEqual(g["stopped_at"], "drc", text(g))
        d = stage(g, "drc")["details"]
        self.assertEqual(d["total"], 0, "the cell alone is clean: only the row shows the fault")
        ab = d["abutment"]
        self.assertFalse(ab["passed"])
        self.assertIn("M1.b", [x["rule"] for x in ab["array_only"]])
        self.assertTrue(any(f.startswith("[APS-ABT-013]") and "M1.b" in f for f in ab["faults"]), ab["faults"])
        self.assertTrue(any(f.startswith("[APS-ABT-020]") and "VDD on Metal1" in f for f in ab["faults"]),
                        ab["faults"])

    def test_iovdd_well_near_the_neighbours_vdd_well(self):
        g = grade_of("well_near_edge")
        self.assertEqual(g["stopped_at"], "drc", text(g))
        d = stage(g, "drc")["details"]
        self.assertEqual(d["total"], 0, "the cell alone is clean: only the row shows the fault")
        ab = d["abutment"]
        self.assertFalse(ab["passed"])
        iovdd = [w for w in ab["wells"]["wells"] if w["net"] == "IOVDD"]
        self.assertEqual(len(iovdd), 1, ab["wells"])
        self.assertAlmostEqual(iovdd[0]["to_vdd_band_um"], 0.9, places=3)
        f = [x for x in ab["faults"] if x.startswith("[APS-ABT-014]")]
        self.assertEqual(len(f), 1, ab["faults"])
        self.assertIn("NWell on net IOVDD", f[0])
        self.assertIn("NW.b1 = 1.80 um", f[0])
        self.assertIn("NWell on IOVDD 0.90 um", stage(g, "drc")["summary"])

    def test_well_check_passes_every_library_row_cell(self):
        """The same check on the library's row cells (built from source, no kit run): none is flagged."""
        import glob
        import klayout.db as db
        from grader import reference
        from grader.stages import abutment
        for src in sorted(glob.glob(os.path.join(REPO, "cells", "*", "*.symlay"))):
            cell = os.path.basename(src)[:-len(".symlay")]
            gds = os.path.join(WORK, "rowcells", cell + ".gds")
            os.makedirs(os.path.dirname(gds), exist_ok=True)
            p = run([reference.ensure_builder(), src, "--templates", os.path.join(REPO, "templates"), "--gds", gds])
            self.assertEqual(p.returncode, 0, p.stderr)
            ly = db.Layout()
            ly.read(gds)
            box = ly.cell(cell).dbbox_per_layer(ly.find_layer(*kit.layer("prBoundary.boundary")))
            with self.subTest(cell=cell):
                r = abutment.neighbour_wells(gds, cell, box, os.path.join(REPO, "templates", "row.tmpl"))
                self.assertEqual(r["faults"], [])
                self.assertIn("VDD", [w["net"] for w in r["wells"]])

    def test_thin_oxide_on_the_3v3_side(self):
        g = grade_of("thin_oxide")
        self.assertEqual(g["stopped_at"], "lvs", text(g))
        self.assertIn("sg13_lv", text(g))
        self.assertEqual(g["grade"]["points"], 10, "DRC passed, nothing after")

    def test_pin_moved_fails_the_lef(self):
        from grader.stages import abutment
        lab = STATE["lab"]
        r = abutment.lef_match(os.path.join(WORK, "pin_moved.gds"), lab.cell, lab.abutment["lef"], lab.cdl)
        self.assertTrue(r["faults"])
        self.assertIn("X on Metal1 at (", r["faults"][0])
        ok = abutment.lef_match(STATE["ref"], lab.cell, lab.abutment["lef"], lab.cdl)
        self.assertEqual(ok["faults"], [])


if __name__ == "__main__":
    unittest.main(verbosity=2)
