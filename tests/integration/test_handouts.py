#!/usr/bin/python3
"""Every lab's handout (labs/<lab>/README.md) against its grading.json (issue 22).

    /usr/bin/python3 tests/integration/test_handouts.py [-v]

Every handout has the same sections in the same order (grader/handout.py SECTIONS), is
scored out of 100, holds no path into the project's shared folder or of one machine, and
its generated blocks (the pins; the corners, stage points and metrics, total, how to
submit, where the grade lands, how to get a reference) are what grading.json gives now.
Each check is shown to catch its fault on a damaged copy of a lab folder (a point moved
in grading.json, a corner dropped, a section removed, a path of one machine, a lab out
of 50). No tool runs: under a second.
"""
import json
import os
import re
import shutil
import sys
import tempfile
import unittest

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)

from grader import handout, lab as labmod  # noqa: E402


class EveryLab(unittest.TestCase):
    def test_every_lab_has_a_handout_that_agrees(self):
        labs = handout.labs()
        self.assertGreaterEqual(len(labs), 7)
        for lab in labs:
            with self.subTest(lab=lab.name):
                self.assertEqual(handout.problems(lab), [])
                self.assertEqual(handout.total_points(lab), 100)

    def test_policy_block_says_corners_and_points(self):
        """The generated block, read back from the README as a student reads it."""
        for lab in handout.labs():
            with open(os.path.join(lab.folder, "README.md")) as f:
                text = f.read()
            block = text[text.index(handout.BLOCKS["policy"][0]):text.index(handout.BLOCKS["policy"][1])]
            with self.subTest(lab=lab.name):
                self.assertIn("**100 points in all**", block)
                corners = (lab.data.get("bench") or lab.data.get("simulation"))["corners"]
                rows = re.findall(r"^\| (\w+) \| -?\d+ C \|", block, re.M)
                self.assertEqual(rows, corners, "every graded corner, and no other")
                for stage, pts in lab.data["policy"]["stage_points"].items():
                    if stage != "input":
                        self.assertRegex(block, r"\| %s \| %g \|" % (stage, pts))
                for m in lab.data["policy"].get("metrics", []):
                    self.assertIn("| %s | %g |" % (m["corner"], m["weight"]), block)
                self.assertIn("./apstep grade %s --reference-gds try.gds" % lab.name, block)

    def test_lab7_asks_only_for_what_is_graded(self):
        lab = labmod.load("lab7_current_mode", kinds=labmod.KINDS)
        with open(os.path.join(lab.folder, "README.md")) as f:
            text = f.read()
        task = text[text.index("## The task"):text.index("## The pins")]
        self.assertIn(lab.cell, task)
        self.assertNotIn("apstep_stscl_dly", task.replace("The delay cell\n> `apstep_stscl_dly`", ""))
        self.assertIn("not graded", text[:text.index("## The task")])

    def test_lab6_reads_as_a_task(self):
        with open(os.path.join(REPO, "labs", "lab6_pad_segment", "README.md")) as f:
            text = f.read()
        for log in ("## The LVS decision", "Kit model erratum", "Bisected", "## Must fail"):
            self.assertNotIn(log, text)
        self.assertTrue(os.path.isfile(os.path.join(REPO, "docs", "lab6-pad-segment.md")))


class Damaged(unittest.TestCase):
    """A copy of lab 1's folder, damaged one way at a time: problems() must name the fault."""

    def setUp(self):
        self.tmp = tempfile.mkdtemp(prefix="handout-")
        self.folder = os.path.join(self.tmp, "lab1_cross_coupled")
        shutil.copytree(os.path.join(REPO, "labs", "lab1_cross_coupled"), self.folder)
        self.assertEqual(handout.problems(self.lab()), [], "the undamaged copy is clean")

    def tearDown(self):
        shutil.rmtree(self.tmp, ignore_errors=True)

    def lab(self):
        return labmod.load(self.folder, kinds=labmod.KINDS)

    def edit_json(self, fn):
        p = os.path.join(self.folder, "grading.json")
        with open(p) as f:
            d = json.load(f)
        fn(d)
        with open(p, "w") as f:
            json.dump(d, f)

    def edit_readme(self, fn):
        p = os.path.join(self.folder, "README.md")
        with open(p) as f:
            t = f.read()
        with open(p, "w") as f:
            f.write(fn(t))

    def assertProblem(self, words):
        probs = handout.problems(self.lab())
        self.assertTrue(any(words in p for p in probs), probs)

    def test_points_moved_in_policy(self):
        def move(d):
            d["policy"]["stage_points"]["drc"] += 5
            d["policy"]["stage_points"]["lvs"] -= 5
        self.edit_json(move)
        self.assertProblem("a generated block differs from grading.json")

    def test_corner_dropped_from_bench(self):
        def drop(d):
            d["bench"]["corners"] = ["tt", "ss"]
        self.edit_json(drop)
        self.assertProblem("a generated block differs from grading.json")

    def test_total_not_100(self):
        def half(d):
            for m in d["policy"]["metrics"]:
                m["weight"] = 0
        self.edit_json(half)
        self.assertProblem("scored out of 50 points, not 100")

    def test_section_missing(self):
        self.edit_readme(lambda t: t.replace("## Pass criteria", "## What is checked"))
        self.assertProblem("must come in this order")

    def test_path_of_one_machine(self):
        self.edit_readme(lambda t: t.replace("## What you learn", "See /work/shared/notes/kit-tools.md.\n\n"
                                                                   "## What you learn"))
        self.assertProblem("a path into the shared folder or of one machine")

    def test_block_edited_by_hand(self):
        # the tt row's points, 35 -> 40 (whatever its conditions: they are the registry's)
        self.edit_readme(lambda t: re.sub(r"^(\| tt \|[^\n]*\| yes \| )35 \|$", r"\g<1>40 |", t, count=1,
                                          flags=re.M))
        self.assertProblem("a generated block differs from grading.json")


if __name__ == "__main__":
    unittest.main(verbosity=2)
