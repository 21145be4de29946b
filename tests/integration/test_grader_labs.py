#!/usr/bin/python3
"""Integration tests of the auto-grader on every lab (labs 1-5) and of `make reports`.

    /usr/bin/python3 tests/integration/test_grader_labs.py [-v]

What it proves:
  * every lab's reference slice, graded as a student's submission by `apstep grade`,
    passes every stage, switches and reaches the rails in the extracted netlist at tt
    and ss, passes the lab's extra checks, and gets full marks;
  * lab 4 with its body-bias NWell cut from the divider (tests/cases/grader/
    cut_well_tie.py) and lab 5 with its clamp MNC removed (tests/cases/grader/
    remove_device.py) pass DRC and are stopped by LVS; and each lab's extra check, run
    by itself on Magic's extraction of the damaged layout (no LVS involved), fails too
    (lab 4: MPI's bulk is a net of its own that reaches no divider device; lab 5: with
    ISO asserted X is no longer held low), while it passes on the reference;
  * grader/labs_report.py (`make reports`) writes the five labs and the kit's cell, and
    its README section update is idempotent and touches nothing else;
  * the lab-specific policy (duty relative to the reference) and config checks.

Cost: one reference measurement per lab (grader/reference.py, cached and shared by
every case of the lab and by the report), one kit measurement (shared by all labs),
the 5 reference copies and 2 damaged layouts graded at once (at most as many at a time
as there are usable cores). Measured: 2 min cold on 2 cores (taskset), 1 min warm on 8.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time
import unittest

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)
from flow import kit  # noqa: E402
PY = "/usr/bin/python3"
APSTEP = os.path.join(REPO, "apstep")
WORK = os.path.join(REPO, "build", "grader_labs_test")
GRADER_CASES = os.path.join(REPO, "tests", "cases", "grader")
JOBS = max(2, len(os.sched_getaffinity(0)))
LABS = ["lab1_cross_coupled", "lab2_diode_pullup", "lab3_wilson_mirror", "lab4_body_bias", "lab5_isolation_clamp"]
STATE = {}


def run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, cwd=REPO, **kw)


def symlay_position_um(symlay, device):
    """(x, y) um of `device NAME ... at COL ROW` in a .symlay (0.5 um routing grid)."""
    with open(symlay) as f:
        for ln in f:
            m = re.match(r"\s*device\s+%s\s+\S+\s+at\s+(\d+)\s+(\d+)" % re.escape(device), ln)
            if m:
                return int(m.group(1)) * 0.5, int(m.group(2)) * 0.5
    raise RuntimeError("device %s not in %s" % (device, symlay))


def damage(script, ref, out, cell, args):
    p = run([PY, os.path.join(GRADER_CASES, script), ref, out, "--cell", cell] + args)
    if p.returncode != 0:
        raise RuntimeError("%s failed: %s" % (script, p.stderr))
    return json.loads(p.stdout.strip().splitlines()[-1])


def setUpModule():
    from grader import lab as labmod, reference
    t0 = time.monotonic()
    if os.path.isdir(WORK):
        shutil.rmtree(WORK)
    os.makedirs(WORK)
    labs = {n: labmod.load(n) for n in LABS}
    STATE["labs"] = labs
    jobs = []          # (key, lab, gds, extra args)
    for n, lab in labs.items():
        ref = reference.ensure_gds(lab, progress=True)       # builds from source when missing or stale
        copy = os.path.join(WORK, "cases", n, lab.cell + ".gds")
        os.makedirs(os.path.dirname(copy))
        shutil.copyfile(ref, copy)
        jobs.append(("ref_" + n, n, copy, []))
    l4, l5 = labs["lab4_body_bias"], labs["lab5_isolation_clamp"]
    d4 = os.path.join(WORK, "cases", "damaged", "lab4_well_cut.gds")
    STATE["d4"] = damage("cut_well_tie.py", l4.reference_gds(), d4, l4.cell, [])
    d5 = os.path.join(WORK, "cases", "damaged", "lab5_no_clamp.gds")
    x, y = symlay_position_um(l5.reference_source(), "MNC")
    STATE["d5"] = damage("remove_device.py", l5.reference_gds(), d5, l5.cell, ["--near", "%g,%g" % (x, y)])
    jobs += [("lab4_well_cut", "lab4_body_bias", d4, ["--no-kit"]),
             ("lab5_no_clamp", "lab5_isolation_clamp", d5, ["--no-kit"])]
    # Grade everything at once, at most JOBS at a time; the first grade of a lab measures
    # its reference (under a lock), the others find it in the cache.
    pending, running, done = list(jobs), {}, {}
    while pending or running:
        while pending and len(running) < JOBS:
            key, n, gds, extra = pending.pop(0)
            out = os.path.join(WORK, "out", key)
            cmd = [PY, APSTEP, "grade", n, gds, "--out", out, "--quiet"] + extra
            running[key] = (subprocess.Popen(cmd, cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                              text=True), out, time.monotonic())
        time.sleep(0.5)
        for key in list(running):
            p, out, t = running[key]
            if p.poll() is not None:
                so, se = p.communicate()
                done[key] = {"rc": p.returncode, "out": out, "stderr": se, "seconds": round(time.monotonic() - t, 1)}
                del running[key]
    STATE["runs"] = done
    # The damaged layouts, extracted by the grader's own extraction stage, for the checks by themselves.
    from grader.stages import extraction
    for key, n, gds in (("lab4_well_cut", "lab4_body_bias", d4), ("lab5_no_clamp", "lab5_isolation_clamp", d5)):
        d = os.path.join(WORK, "extract", key)
        r = extraction.run(gds, labs[n].cell, d, 120)
        assert r.status == "pass", r.summary
        STATE["netlist_" + key] = os.path.join(d, labs[n].cell + ".sim.spice")
    STATE["setup_s"] = round(time.monotonic() - t0, 1)
    print("setup: %.1f s; per grade: %s" % (STATE["setup_s"], {k: v["seconds"] for k, v in done.items()}),
          file=sys.stderr)


def grade(key):
    with open(os.path.join(STATE["runs"][key]["out"], "grade.json")) as f:
        return json.load(f)


def stage(g, name):
    return next(s for s in g["stages"] if s["name"] == name)


def words(g):
    return json.dumps([g.get("reason"), g.get("error"), [s["summary"] for s in g["stages"]],
                       [s["messages"] for s in g["stages"]]])


class References(unittest.TestCase):
    def test_every_reference_gets_full_marks(self):
        for n in LABS:
            with self.subTest(lab=n):
                r = STATE["runs"]["ref_" + n]
                self.assertEqual(r["rc"], 0, r["stderr"][-2000:])
                g = grade("ref_" + n)
                self.assertEqual(g["status"], "pass", words(g))
                self.assertEqual([s["status"] for s in g["stages"]], ["pass"] * 5)
                self.assertTrue(g["grade"]["full_marks"], json.dumps(g["grade"]["breakdown"]))
                self.assertEqual(g["grade"]["points"], 100)
                self.assertEqual(g["kit_cell"]["cell"], "sg13g2_LevelUp")

    def test_every_reference_switches_and_reaches_the_rails_at_tt_and_ss(self):
        for n in LABS:
            g = grade("ref_" + n)
            for corner in ("tt", "ss"):
                with self.subTest(lab=n, corner=corner):
                    m = g["metrics"][corner]
                    self.assertTrue(m["functional"] and m["rails_ok"], m)
                    vio = g["conditions"][corner]["IOVDD"]
                    self.assertGreater(m["vx_tran"]["high_min"], 0.95 * vio)
                    self.assertLess(m["vx_tran"]["low_max"], 0.05 * vio)
                    self.assertTrue(0 < m["tpd_rise_s"] < 5e-9 and 0 < m["tpd_fall_s"] < 5e-9, m)
            self.assertEqual(g["conditions"]["ss"]["temp_C"], 125.0)

    def test_extra_checks_pass_on_the_references(self):
        want = {"lab4_body_bias": "body_bias_nwell", "lab5_isolation_clamp": "isolation_dc"}
        for n in LABS:
            g = grade("ref_" + n)
            with self.subTest(lab=n):
                self.assertTrue(g["checks"]["thick_oxide_on_3v3_side"]["passed"])
                if n in want:
                    c = g["checks"][want[n]]
                    self.assertTrue(c["passed"], c)
                    self.assertIn("check %s passed" % want[n], stage(g, "simulation")["summary"])
        bulk = grade("ref_lab4_body_bias")["checks"]["body_bias_nwell"]["devices"]
        self.assertEqual(len(bulk), 1)
        self.assertNotIn(bulk[0]["bulk"].upper(), ("VDD", "IOVDD", "VSS"))
        self.assertEqual(len(bulk[0]["reaches"][0]["devices"]), 1, "MB1 found on the bias net")
        iso = grade("ref_lab5_isolation_clamp")["checks"]["isolation_dc"]
        self.assertEqual({(c["corner"], c["case"]) for c in iso["cases"]},
                         {(c, k) for c in ("tt", "ss") for k in ("iso_vdd0", "iso_vdd0_a", "iso_float", "iso_ramp",
                                                                 "run_a0", "run_a1")})
        for c in iso["cases"]:
            if c["case"] == "iso_vdd0":
                self.assertLess(c["x_max_V"], 0.05 * 3.0)
                self.assertLess(c["iovdd_max_A"], 1e-9)


class Lab4WellCut(unittest.TestCase):
    def test_damage_is_what_it_says(self):
        d = STATE["d4"]
        self.assertEqual(len(d["via1_removed_um"]), 1)
        self.assertTrue(d["well_um"][2] - d["well_um"][0] < 10, "the small NB well, not the IOVDD one")

    def test_drc_clean_lvs_stops_it_at_mpi_bulk(self):
        g = grade("lab4_well_cut")
        self.assertEqual(g["exit_code"], 1, words(g))
        self.assertEqual(stage(g, "drc")["status"], "pass", words(g))
        self.assertEqual(g["stopped_at"], "lvs", words(g))
        msgs = " ".join(stage(g, "lvs")["messages"]) + stage(g, "lvs")["summary"]
        self.assertIn("MPI", msgs)
        self.assertIn("bulk", msgs)
        self.assertEqual(stage(g, "simulation")["status"], "skipped")

    def test_check_by_itself_fails_on_the_extracted_netlist(self):
        from grader import checks
        lab = STATE["labs"]["lab4_body_bias"]
        (c,) = [c for c in lab.extra_checks if c["kind"] == "bulk_net"]
        r = checks.bulk_net(c, STATE["netlist_lab4_well_cut"], lab.cell, lab.subject())
        self.assertFalse(r["passed"])
        self.assertEqual(len(r["devices"]), 1)
        self.assertNotIn(r["devices"][0]["bulk"].upper(), ("VDD", "IOVDD", "VSS"), "still a well of its own")
        self.assertEqual(r["devices"][0]["reaches"][0]["devices"], [], "but it reaches no divider device")
        self.assertIn("does not reach", r["violations"][0])

    def test_check_catches_a_well_on_vdd(self):
        """The other half of the check: a bulk on a supply (netlist edited, not layout)."""
        from grader import checks
        lab = STATE["labs"]["lab4_body_bias"]
        (c,) = lab.extra_checks
        src = STATE["netlist_lab4_well_cut"]
        bulk = checks.bulk_net(c, src, lab.cell, lab.subject())["devices"][0]
        dst = os.path.join(WORK, "extract", "lab4_bulk_on_vdd.spice")
        with open(src) as f, open(dst, "w") as g:
            for ln in f:
                t = ln.split()
                if t and t[0] == bulk["device"]:
                    t[4] = "VDD"
                    ln = " ".join(t) + "\n"
                g.write(ln)
        r = checks.bulk_net(c, dst, lab.cell, lab.subject())
        self.assertFalse(r["passed"])
        self.assertIn("on VDD", r["violations"][0])


class Lab5ClampRemoved(unittest.TestCase):
    def test_damage_removed_one_device(self):
        d = STATE["d5"]
        self.assertEqual(d["removed"]["Activ"], 1)
        self.assertGreaterEqual(d["removed"]["Cont"], 2)

    def test_drc_clean_lvs_counts_the_missing_device(self):
        g = grade("lab5_no_clamp")
        self.assertEqual(g["exit_code"], 1, words(g))
        self.assertEqual(stage(g, "drc")["status"], "pass", words(g))
        self.assertEqual(g["stopped_at"], "lvs", words(g))
        msgs = " ".join(stage(g, "lvs")["messages"]) + stage(g, "lvs")["summary"]
        self.assertRegex(msgs, r"2 sg13_hv_nmos, the schematic 3")

    def test_iso_dc_check_by_itself_fails_on_the_extracted_netlist(self):
        from grader import checks
        lab = STATE["labs"]["lab5_isolation_clamp"]
        (c,) = lab.extra_checks
        r = checks.iso_dc(c, STATE["netlist_lab5_no_clamp"], lab.cell, lab.subject(),
                          os.path.join(WORK, "extract", "lab5_iso_dc"), 300)
        self.assertFalse(r["passed"])
        by = {(x["corner"], x["case"]): x for x in r["cases"]}
        for corner, vio in (("tt", 3.3), ("ss", 3.0)):
            self.assertFalse(by[(corner, "iso_vdd0_a")]["passed"])
            self.assertGreater(by[(corner, "iso_vdd0_a")]["x_max_V"], 0.05 * vio, "X not held low any more")
            self.assertTrue(by[(corner, "run_a0")]["passed"] and by[(corner, "run_a1")]["passed"],
                            "normal operation still works: only the clamp is gone")


class Report(unittest.TestCase):
    def test_labs_report(self):
        out = os.path.join(WORK, "labs.md")
        js = os.path.join(WORK, "labs.json")
        ext = os.path.join(WORK, "extractors.md")
        p = run([PY, "-m", "grader.labs_report", "--out", out, "--json", js, "--extractors-out", ext], timeout=900)
        self.assertEqual(p.returncode, 0, p.stderr[-2000:])
        with open(out) as f:
            md = f.read()
        from grader import lab as labmod
        every = labmod.all_labs()         # every level-shifter lab (lab 8's row cell too), the list is data
        for n in every:
            self.assertIn("`%s`" % labmod.load(n).cell, md)
        self.assertIn("kit `sg13g2_LevelUp`", md)
        self.assertEqual(md.count("| tt |"), len(every) + 1)
        self.assertEqual(md.count("| ss |"), len(every) + 1)
        self.assertEqual(md.count("| ff |"), len(every) + 1, "ff is a graded corner of every lab (grading.json)")
        self.assertTrue(os.path.exists(ext), "the delays by extractor have their own report")
        self.assertLess(len(md.splitlines()), 40, "short")
        with open(js) as f:
            data = json.load(f)
        for r in data["labs"]:
            if r["lab"] not in LABS:        # a row-cell lab (lab 8): its outline, a whole number of sites by rows
                w, h = r["area"]["extent_um"]
                site_w, site_h = kit.site()
                self.assertAlmostEqual(w / site_w, round(w / site_w), places=6)
                self.assertAlmostEqual(h / site_h, round(h / site_h), places=6)
                continue
            self.assertEqual(r["area"]["extent_um"], [80.0, 18.0])
            self.assertGreater(r["area"]["device_um2"], 5)
            # the very numbers the student's grades are compared with
            g = grade("ref_" + r["lab"])
            self.assertEqual(r["reference"]["metrics"]["tt"]["tpd_rise_s"],
                             g["reference"]["metrics"]["tt"]["tpd_rise_s"])
        self.assertEqual(data["kit"]["area"]["extent_um"], [4.75, 20.04])

    def test_readme_section_update(self):
        from grader import labs_report as lr
        p = os.path.join(WORK, "README.md")
        head = "# Lab\n\nText that is not ours.\n\n## Files\n\n* a\n"
        with open(p, "w") as f:
            f.write(head)
        os.chmod(p, 0o644)
        sec = lr.HEAD + "\n\n" + lr.BEGIN + "\n\nfirst\n\n" + lr.END
        self.assertTrue(lr.update_readme(p, sec))
        self.assertFalse(lr.update_readme(p, sec), "idempotent")
        with open(p) as f:
            text = f.read()
        self.assertTrue(text.startswith(head))
        with open(p, "a") as f:
            f.write("\n## After\n\nmore\n")
        self.assertTrue(lr.update_readme(p, sec.replace("first", "second")))
        with open(p) as f:
            text = f.read()
        self.assertTrue(text.startswith(head))
        self.assertIn("second", text)
        self.assertNotIn("first", text)
        self.assertTrue(text.endswith("## After\n\nmore\n"))
        self.assertEqual(text.count(lr.HEAD), 1)
        self.assertEqual(os.stat(p).st_mode & 0o777, 0o644, "a committed file keeps its mode")


class Policy(unittest.TestCase):
    def test_duty_relative_to_reference(self):
        from grader import scoring
        rule = {"better": "closer", "target": 0.5, "full_within": 0.02, "zero_at": 0.10,
                "relative_to_reference": True}
        self.assertEqual(scoring.score_metric(rule, 0.566, 0.566)[0], 1.0)
        self.assertEqual(scoring.score_metric(rule, 0.52, 0.566)[0], 1.0)
        self.assertAlmostEqual(scoring.score_metric(rule, 0.626, 0.566)[0], 0.5)
        self.assertEqual(scoring.score_metric(dict(rule, relative_to_reference=False), 0.566, 0.566)[0] < 1, True)

    def test_bad_extra_check_is_a_config_error(self):
        from grader import lab as labmod
        from grader.errors import ConfigError
        d = os.path.join(WORK, "badlab")
        shutil.copytree(STATE["labs"]["lab4_body_bias"].folder, d)
        p = os.path.join(d, "grading.json")
        with open(p) as f:
            data = json.load(f)
        data["extra_checks"][0]["kind"] = "magic"
        with open(p, "w") as f:
            json.dump(data, f)
        with self.assertRaises(ConfigError):
            labmod.load(d)


if __name__ == "__main__":
    unittest.main(verbosity=2)
