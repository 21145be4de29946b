#!/usr/bin/python3
"""Integration tests of the auto-grader (`apstep grade`, package grader/).

    /usr/bin/python3 tests/integration/test_grader.py [-v]

One reference build is reused (build/gds/apstep_ls_cc6t.gds; the grader builds it from
source when missing). The damaged layouts are made from it by the scripts in
tests/cases/damage/ and tests/cases/grader/ into build/grader_test/, then graded in ONE
parallel batch (`apstep grade LAB DIR -j N`, N = usable cores), which is itself under
test; the thin-oxide variant (its own schematic, hence its own lab folder) is graded at
the same time.
Each case must stop at the right stage with the right words, and none may crash the
grader. `rail_short_at_edge` (tests/cases/grader/break_abutment.py: VDD stops 0.1 um
before the right edge) is DRC clean alone and must fail the DRC stage's abutment check
(a row of 4 copies shows M1.b at each shared edge). Runtime: about 2 minutes on 8 cores with warm caches, 4 to 6 on 2 cores cold.
"""
import csv
import hashlib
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
WORK = os.path.join(REPO, "build", "grader_test")
CASES = os.path.join(WORK, "cases")
BATCH = os.path.join(WORK, "batch")
CSV = os.path.join(WORK, "grades.csv")
DAMAGE = os.path.join(REPO, "tests", "cases", "damage")
GRADER_CASES = os.path.join(REPO, "tests", "cases", "grader")
JOBS = max(2, len(os.sched_getaffinity(0)))

# case -> (recipe argv after the script's IN OUT, expected exit, stage that must stop it)
# None as the script means: a copy of the reference.
RECIPES = {
    "reference_copy": (None, [], 0, None),
    "spacing_m1": (os.path.join(DAMAGE, "spacing_cut.py"), ["--layer", "Metal1"], 1, "drc"),
    "thick_oxide_removed_one_device": (os.path.join(DAMAGE, "remove_layer_over_device.py"),
                                       ["--near", "41,12"], 1, "drc"),
    "contact_removed": (os.path.join(DAMAGE, "remove_contact.py"), [], 1, "lvs"),
    "inner_node_cut": (os.path.join(GRADER_CASES, "cut_wire.py"), ["--layer", "Metal2", "--at", "40,9.5"], 1, "lvs"),
    "label_x_missing": (os.path.join(DAMAGE, "label_remove.py"), ["--label", "X"], 1, "lvs"),
    "two_tops": (os.path.join(DAMAGE, "two_tops.py"), [], 2, "input"),
    "truncated": (os.path.join(DAMAGE, "truncate.py"), [], 2, "input"),
    "empty_zero_bytes": (os.path.join(DAMAGE, "empty.py"), ["--mode", "zero"], 2, "input"),
    "empty_no_cells": (os.path.join(DAMAGE, "empty.py"), ["--mode", "nocells"], 2, "input"),
    "cross_gates_swapped": ("swap", [], 1, "lvs"),
    "rail_short_at_edge": (os.path.join(GRADER_CASES, "break_abutment.py"),
                           ["--rail", "VDD", "--edge", "right", "--gap", "0.1"], 1, "drc"),
}
STATE = {}


def run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, cwd=REPO, **kw)


def sha(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


def setUpModule():
    from grader import lab as labmod, reference
    lab = labmod.load(LAB)
    ref = reference.ensure_gds(lab, progress=True)       # builds from source when missing
    if os.path.isdir(WORK):
        shutil.rmtree(WORK)
    os.makedirs(CASES)
    for name, (script, args, _, _) in RECIPES.items():
        out = os.path.join(CASES, name + ".gds")
        if script is None:
            shutil.copyfile(ref, out)
            continue
        if script == "swap":
            cmd = [PY, os.path.join(GRADER_CASES, "swap_cross_gates.py"), lab.reference_source(),
                   os.path.join(WORK, "swap", name + ".gds")]
        else:
            cmd = [PY, script, ref, out, "--cell", CELL] + args
        p = run(cmd)
        if p.returncode != 0:
            raise RuntimeError("damage recipe for %s failed: %s\n%s" % (name, " ".join(cmd), p.stderr))
        if script == "swap":
            shutil.copyfile(os.path.join(WORK, "swap", name + ".gds"), out)
    variant = os.path.join(WORK, "lab1_thin_oxide_variant")
    p = run([PY, os.path.join(GRADER_CASES, "thin_oxide_variant.py"), ref, lab.folder, variant, "--cell", CELL])
    if p.returncode != 0:
        raise RuntimeError("thin_oxide_variant.py failed: %s" % p.stderr)
    STATE["variant_lab"] = variant
    STATE["before"] = {f: sha(os.path.join(CASES, f)) for f in os.listdir(CASES)}
    # Batch and variant run at once; whichever comes first measures the reference and the
    # kit cell (under a lock), the other then finds them in the cache.
    batch = subprocess.Popen([PY, APSTEP, "grade", LAB, CASES, "-j", str(JOBS), "--csv", CSV, "--out", BATCH],
                             cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    vout = os.path.join(WORK, "variant_out")
    var = subprocess.Popen([PY, APSTEP, "grade", variant, os.path.join(variant, CELL + ".gds"), "--out", vout,
                            "--json", os.path.join(WORK, "variant.json")],
                           cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    out, err = batch.communicate(timeout=1500)
    STATE["batch"] = (batch.returncode, out, err)
    out, err = var.communicate(timeout=900)
    STATE["variant"] = (var.returncode, out, err)


def grade_of(name):
    # a batch's student is the whole file name, and so is its folder (grader/batch.py)
    with open(os.path.join(BATCH, name + ".gds", "grade.json")) as f:
        return json.load(f)


def stage(g, name):
    return next(s for s in g["stages"] if s["name"] == name)


def text_of(g):
    return json.dumps([g.get("reason"), g.get("error"), [s["summary"] for s in g["stages"]],
                       [s["messages"] for s in g["stages"]]])


class Batch(unittest.TestCase):
    def test_batch_exit_and_rows(self):
        rc, out, err = STATE["batch"]
        self.assertEqual(rc, 2, "worst submission is an input error -> 2\n" + err[-2000:])
        with open(CSV) as f:
            rows = list(csv.DictReader(f))
        self.assertEqual([r["student"] for r in rows], sorted(n + ".gds" for n in RECIPES))
        for r in rows:
            self.assertEqual(int(r["exit_code"]), RECIPES[r["student"][:-len(".gds")]][2], r)
        self.assertNotIn("Traceback", err)

    def test_submissions_untouched(self):
        after = {f: sha(os.path.join(CASES, f)) for f in os.listdir(CASES)}
        self.assertEqual(after, STATE["before"])

    def test_each_case_stops_at_its_stage(self):
        for name, (_, _, code, where) in RECIPES.items():
            with self.subTest(case=name):
                g = grade_of(name)
                self.assertEqual(g["exit_code"], code, text_of(g))
                self.assertEqual(g["stopped_at"], where, text_of(g))
                names = [s["name"] for s in g["stages"]]
                self.assertEqual(names, ["input", "drc", "lvs", "extraction", "simulation"])
                if where:
                    after = names[names.index(where) + 1:]
                    self.assertTrue(all(stage(g, n)["status"] == "skipped" for n in after), text_of(g))
                    self.assertTrue(os.path.isfile(os.path.join(BATCH, name + ".gds", "report.md")))

    def test_every_stage_timed(self):
        # each stage's time is reported (a number); what it is depends on the machine and on
        # the caches, so no value is asserted (time belongs in benchmarks)
        g = grade_of("reference_copy")
        for n in ("input", "drc", "lvs", "extraction", "simulation", "total"):
            self.assertIn(n, g["timing_s"])
            self.assertIsInstance(g["timing_s"][n], (int, float))


class Reference(unittest.TestCase):
    def test_reference_gets_full_marks(self):
        g = grade_of("reference_copy")
        self.assertEqual(g["status"], "pass")
        self.assertTrue(g["grade"]["full_marks"])
        self.assertEqual(g["grade"]["points"], g["grade"]["max_points"])
        self.assertEqual(g["grade"]["max_points"], 100)

    def test_reference_abuts(self):
        d = stage(grade_of("reference_copy"), "drc")
        ab = d["details"]["abutment"]
        self.assertTrue(ab["passed"], ab["faults"])
        self.assertEqual(ab["cell_width_um"], 80.0)
        self.assertEqual(ab["shared_edges_x_um"], [80.0, 160.0, 240.0])
        self.assertEqual([r["rail"] for r in ab["rails"]], ["VSS", "VDD", "IOVDD"])
        self.assertEqual((ab["array_total"], ab["array_only"]), (0, []))
        self.assertIn("abuts", d["summary"])

    def test_metrics_compared_with_reference_and_kit(self):
        g = grade_of("reference_copy")
        for corner in ("tt", "ss"):
            m = g["metrics"][corner]
            self.assertTrue(m["functional"] and m["rails_ok"])
            for k in ("tpd_rise_s", "tpd_fall_s", "E_rise_total_J", "E_fall_total_J", "duty_out",
                      "I_static_VDD_A_lo", "I_static_VDD_A_hi", "I_static_IOVDD_A_lo", "I_static_IOVDD_A_hi"):
                self.assertIsNotNone(m[k], (corner, k))
            self.assertTrue(50e-12 < m["tpd_rise_s"] < 5e-9)
        rows = {(r["corner"], r["metric"]): r for r in g["comparison"]}
        r = rows[("tt", "tpd_rise_s")]
        self.assertAlmostEqual(r["ratio_to_reference"], 1.0, places=9)
        self.assertIsNotNone(r["kit"], "the kit's LevelUp column is measured")
        self.assertGreater(abs(r["kit"] / r["reference"] - 1), 0.05, "a different cell, measured on its own")
        self.assertEqual(g["kit_cell"]["cell"], "sg13g2_LevelUp")
        self.assertEqual(g["conditions"]["ss"]["temp_C"], 125.0)
        self.assertEqual(g["conditions"]["ss"]["VDD"], 1.08)

    def test_report_has_pictures_and_extractor(self):
        d = os.path.join(BATCH, "reference_copy.gds")
        with open(os.path.join(d, "report.md")) as f:
            md = f.read()
        self.assertIn("![layout](layout.png)", md)
        self.assertIn("![waveform](waveform.png)", md)
        for png in ("layout.png", "waveform.png"):
            with open(os.path.join(d, png), "rb") as f:
                self.assertEqual(f.read(8), b"\x89PNG\r\n\x1a\n")
        self.assertIn("Magic", md)
        self.assertIn("cthresh 0", md)
        ox = grade_of("reference_copy")["checks"]["thick_oxide_on_3v3_side"]
        self.assertTrue(ox["passed"])
        self.assertEqual(len(ox["devices"]), 8)


class Damaged(unittest.TestCase):
    def test_spacing_names_rule_and_place(self):
        g = grade_of("spacing_m1")
        rules = {r["rule"]: r for r in stage(g, "drc")["details"]["rules"]}
        self.assertIn("M1.b", rules)
        self.assertEqual(len(rules["M1.b"]["first_at_um"]), 2)
        self.assertIn("M1.b", text_of(g))
        self.assertEqual(g["grade"]["points"], 0)

    def test_rail_short_at_edge_fails_abutment_only(self):
        """VDD stops 0.1 um before the right edge: the cell alone is DRC clean, the row of
        copies is not (M1.b across the shared edge), and the rail check names the rail."""
        g = grade_of("rail_short_at_edge")
        d = stage(g, "drc")
        self.assertEqual(d["status"], "fail", text_of(g))
        self.assertEqual(d["details"]["total"], 0, "single-cell DRC stays clean")
        ab = d["details"]["abutment"]
        self.assertFalse(ab["passed"])
        self.assertEqual((ab["width_um"], ab["count"]), (80.0, 4))
        vdd = next(r for r in ab["rails"] if r["rail"] == "VDD")
        self.assertEqual((vdd["left"], vdd["right"], vdd["right_gap_um"]), (True, False, 0.1))
        self.assertTrue(all(r["left"] and r["right"] for r in ab["rails"] if r["rail"] != "VDD"))
        only = {x["rule"]: x for x in ab["array_only"]}
        self.assertIn("M1.b", only, ab["array_only"])
        self.assertEqual(only["M1.b"]["count"], ab["count"] - 1, "one per shared edge")
        self.assertEqual(only["M1.b"]["nearest_edge_x_um"], 80.0)
        self.assertAlmostEqual(only["M1.b"]["from_edge_um"], -0.05)
        msgs = " ".join(d["messages"])
        self.assertIn("rail VDD on Metal1 does not continue across the right edge", msgs)
        self.assertIn("ends 0.100 um before the edge", msgs)
        self.assertRegex(msgs, r"abutment: rule M1\.b.*shared edge x = 80\.000 um")
        self.assertIn("does not abut", d["summary"])
        self.assertEqual(g["grade"]["points"], 0)

    def test_wrong_width_cannot_abut(self):
        """Width and rails are checked before any DRC (klayout.db only, milliseconds)."""
        import klayout.db as db
        from grader import lab as labmod
        from grader.stages import abutment
        from flow import kit
        ly = db.Layout()
        ly.read(os.path.join(CASES, "reference_copy.gds"))
        ly.cell(CELL).shapes(ly.layer(*kit.layer("Metal2"))).insert(db.Box(80000, 5000, 80500, 6000))   # Metal2 past the edge
        wide = os.path.join(WORK, "abut_wide", "wide.gds")
        os.makedirs(os.path.dirname(wide), exist_ok=True)
        ly.write(wide)
        p = abutment.prepare(wide, CELL, os.path.dirname(wide), labmod.load(LAB).abutment)
        self.assertFalse(p["width_ok"])
        self.assertIsNone(p["array_gds"], "no array of a cell that cannot sit on the pitch")
        self.assertEqual(len(p["faults"]), 1, p["faults"])
        self.assertIn("80.500 um wide", p["faults"][0])
        self.assertIn("overlap by 0.500 um", p["faults"][0])

    def test_thick_oxide_removed_fails_drc_tgo(self):
        g = grade_of("thick_oxide_removed_one_device")
        rules = [r["rule"] for r in stage(g, "drc")["details"]["rules"]]
        self.assertTrue(any(r.startswith("TGO") for r in rules), rules)
        # TGO.d reports the merged ThickGateOx, which in the row spans every copy: still the cell's own
        self.assertTrue(stage(g, "drc")["details"]["abutment"]["passed"], text_of(g))

    def test_missing_label_is_named(self):
        g = grade_of("label_x_missing")
        msgs = " ".join(stage(g, "lvs")["messages"])
        self.assertIn("pin X", msgs)
        self.assertIn("label", msgs)

    def test_removed_contact_floats_a_gate(self):
        msgs = " ".join(stage(grade_of("contact_removed"), "lvs")["messages"])
        self.assertIn("MN0", msgs)
        self.assertIn("gate", msgs)

    def test_inner_node_cut(self):
        msgs = " ".join(stage(grade_of("inner_node_cut"), "lvs")["messages"])
        self.assertIn("MN2", msgs)      # AB is cut: MN2's gate is left on a piece of its own

    def test_swapped_cross_coupled_gates(self):
        g = grade_of("cross_gates_swapped")
        self.assertEqual(stage(g, "drc")["status"], "pass")
        msgs = " ".join(stage(g, "lvs")["messages"])
        self.assertRegex(msgs, r"MP1 .*should have gate X\b")
        self.assertRegex(msgs, r"MP2 .*should have gate XB\b")

    def test_input_errors_name_file_and_fault(self):
        words = {"two_tops": "2 top cells", "truncated": "is truncated", "empty_zero_bytes": "empty (0 bytes)",
                 "empty_no_cells": "no cells"}
        for name, w in words.items():
            with self.subTest(case=name):
                g = grade_of(name)
                self.assertEqual(g["status"], "error")
                self.assertEqual(g["error_kind"], "input error")
                self.assertIn(w, g["error"])
                self.assertIn(os.path.join(CASES, name + ".gds"), g["error"], "names the student's file")
                self.assertNotIn("submitted.gds", g["error"])

    def test_thin_oxide_variant_fails_own_check(self):
        rc, out, err = STATE["variant"]
        self.assertEqual(rc, 1, err[-2000:])
        with open(os.path.join(WORK, "variant.json")) as f:
            g = json.load(f)
        for n in ("input", "drc", "lvs", "extraction"):
            self.assertEqual(stage(g, n)["status"], "pass", (n, text_of(g)))
        self.assertEqual(g["stopped_at"], "simulation")
        ox = g["checks"]["thick_oxide_on_3v3_side"]
        self.assertFalse(ox["passed"])
        bad = [d for d in ox["devices"] if d["thin_oxide"] and d["worst_V"] > ox["limit_V"]]
        self.assertEqual(len(bad), 6, "the four pull-downs/loads as six fingers+devices on 3.3 V")
        self.assertAlmostEqual(ox["limit_V"], 1.32)
        self.assertIn("thick_oxide_on_3v3_side", stage(g, "simulation")["messages"][0])
        perf = [b for b in g["grade"]["breakdown"] if not b["item"].startswith("stage")]
        self.assertTrue(all(b["points"] == 0 for b in perf))


class Cli(unittest.TestCase):
    def test_usage_errors_exit_2(self):
        p = run([PY, APSTEP, "grade", "no_such_lab", os.path.join(CASES, "truncated.gds")])
        self.assertEqual(p.returncode, 2)
        self.assertIn("no such lab", p.stderr)
        p = run([PY, APSTEP, "grade", LAB, os.path.join(WORK, "nothing_here.gds"), "--out", os.path.join(WORK, "x")])
        self.assertEqual(p.returncode, 2)
        self.assertIn("no such file", p.stdout + p.stderr)
        p = run([PY, APSTEP, "frobnicate"])
        self.assertEqual(p.returncode, 2)
        p = run([PY, APSTEP, "grade", LAB])
        self.assertEqual(p.returncode, 2)

    def test_wrong_cell_name(self):
        p = run([PY, APSTEP, "grade", LAB, os.path.join(CASES, "reference_copy.gds"), "--cell", "nope",
                 "--out", os.path.join(WORK, "wrongcell")])
        self.assertEqual(p.returncode, 2)
        self.assertIn("'nope'", p.stdout + p.stderr)

    def test_single_json_and_previous_grade_kept(self):
        out = os.path.join(WORK, "twice")
        js = os.path.join(WORK, "twice.json")
        for _ in range(2):
            p = run([PY, APSTEP, "grade", LAB, os.path.join(CASES, "two_tops.gds"), "--out", out, "--json", js])
            self.assertEqual(p.returncode, 2)
        with open(js) as f:
            self.assertEqual(json.load(f)["stopped_at"], "input")
        self.assertTrue(os.path.isfile(os.path.join(out, "grade.json.~1~")), "previous grade kept")
        self.assertTrue(os.path.isfile(js + ".~1~"))

    def test_kit_command(self):
        p = run([PY, APSTEP, "grade", "--kit", LAB, "--out", os.path.join(WORK, "kit")], timeout=600)
        self.assertEqual(p.returncode, 0, p.stderr[-2000:])
        self.assertIn("sg13g2_LevelUp PASS", p.stdout)
        with open(os.path.join(WORK, "kit", "kit.json")) as f:
            k = json.load(f)
        self.assertGreater(k["kit_cell"]["metrics"]["tt"]["tpd_rise_s"], 0)


class Policy(unittest.TestCase):
    def test_scores(self):
        from grader import scoring
        rule = {"better": "lower", "full_at_ratio": 1.1, "zero_at_ratio": 2.0}
        self.assertEqual(scoring.score_metric(rule, 1.0, 1.0)[0], 1.0)
        self.assertEqual(scoring.score_metric(rule, 2.5, 1.0)[0], 0.0)
        self.assertAlmostEqual(scoring.score_metric(rule, 1.55, 1.0)[0], 0.5)
        self.assertEqual(scoring.score_metric(rule, None, 1.0)[0], 0.0)
        floor = dict(rule, floor=1e-9)
        self.assertEqual(scoring.score_metric(floor, 5e-10, 1e-11)[0], 1.0)
        duty = {"better": "closer", "target": 0.5, "full_within": 0.02, "zero_at": 0.1}
        self.assertAlmostEqual(scoring.score_metric(duty, 0.44, None)[0], 0.5)

    def test_abutment_is_data(self):
        from grader import lab as labmod
        from grader.errors import ConfigError
        self.assertEqual(labmod.load(LAB).abutment, {"template": "slice80", "count": 4})
        d = os.path.join(WORK, "badabut")
        shutil.copytree(labmod.load(LAB).folder, d)
        p = os.path.join(d, "grading.json")
        with open(p) as f:
            data = json.load(f)
        data["abutment"] = {"count": 1}
        with open(p, "w") as f:
            json.dump(data, f)
        with self.assertRaises(ConfigError):
            labmod.load(d)
        data.pop("abutment")
        with open(p, "w") as f:
            json.dump(data, f)
        self.assertEqual(labmod.load(d).abutment["count"], 4, "default")

    def test_policy_is_data(self):
        from grader import lab as labmod
        lab = labmod.load(LAB)
        total = sum(lab.policy["stage_points"].values()) + sum(m["weight"] for m in lab.policy["metrics"])
        self.assertEqual(total, 100)
        self.assertEqual(lab.kit_cell["pins"]["A"], "i")


if __name__ == "__main__":
    unittest.main(verbosity=2)
