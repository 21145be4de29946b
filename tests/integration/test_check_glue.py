#!/usr/bin/python3
"""Integration test of the DRC/LVS glue (flow/klayout/drc.py, lvs.py) and the damage
scripts (tests/cases/damage/) on the kit's own sg13g2_LevelUp, cut out of the kit at
run time into build/test_check_glue/ (never committed).

    /usr/bin/python3 tests/integration/test_check_glue.py [-v]

Needs the IHP kit in $PDK_ROOT (default /opt/pdk) and $PYTHON_EXE (default
/opt/eda/bin/python) for the kit's scripts; takes about 2 to 3 minutes (each kit DRC
run is 15 to 18 s, each LVS run 4 to 5 s).

Facts this relies on (measured, kit 0.3.0): the kit's LevelUp is DRC clean with
--no_density and the extra rules; it does NOT match its own CDL subcircuit as shipped
(the tap line "XR0 vss sub! / ptap1 ..." is dropped by the kit's reader while the
layout extracts a ptap1), and matches once that line is a resistor element with the
layout's tie area and perimeter (flow/klayout/kit_levelup.py writes both netlists).
"""
import glob
import json
import os
import re
import subprocess
import sys
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
PY = "/usr/bin/python3" if os.path.exists("/usr/bin/python3") else sys.executable
DMG = os.path.join(ROOT, "tests", "cases", "damage")
OUT = os.path.join(ROOT, "build", "test_check_glue")
CELL = "sg13g2_LevelUp"


def run(args, env=None, timeout=900):
    e = dict(os.environ)
    if env:
        e.update(env)
    p = subprocess.run([PY] + args, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                       timeout=timeout, env=e, cwd=ROOT)
    return p.returncode, p.stdout, p.stderr


def damage(script, out_name, *params):
    out = os.path.join(OUT, "damaged", out_name)
    rc, so, se = run([os.path.join(DMG, script), GDS, out, "--cell", CELL] + list(params))
    if rc != 0:
        raise AssertionError("%s failed (%d): %s %s" % (script, rc, so, se))
    return out, json.loads(so.strip().splitlines()[-1])


def drc(gds, tag, env=None):
    j = os.path.join(OUT, tag + ".drc.json")
    if os.path.exists(j):
        os.remove(j)
    rc, so, se = run(["-m", "flow.klayout.drc", "--gds", gds, "--cell", CELL,
                      "--run-dir", os.path.join(OUT, "runs", tag, "drc"), "--json", j], env=env)
    res = load_json(j)
    return rc, res, so + se


def lvs(gds, tag, netlist=None):
    j = os.path.join(OUT, tag + ".lvs.json")
    if os.path.exists(j):
        os.remove(j)
    rc, so, se = run(["-m", "flow.klayout.lvs", "--gds", gds, "--cell", CELL,
                      "--netlist", netlist or CDL, "--run-dir", os.path.join(OUT, "runs", tag, "lvs"),
                      "--json", j])
    res = load_json(j)
    return rc, res, so + se


def load_json(path):
    if not os.path.exists(path):
        return None
    with open(path) as f:
        return json.load(f)


def lyrdb_items(paths):
    n = 0
    for p in paths:
        with open(p, errors="replace") as f:
            n += len(re.findall(r"<item>", f.read()))
    return n


GDS = CDL = KIT_CDL = None


def setUpModule():
    global GDS, CDL, KIT_CDL
    os.makedirs(OUT, exist_ok=True)
    rc, so, se = run(["-m", "flow.klayout.kit_levelup", "--out-dir", os.path.join(OUT, "kit")])
    if rc != 0:
        # a test that cannot run fails: never skipped
        raise RuntimeError("cannot cut the kit's LevelUp (kit missing?): %s" % se)
    info = json.loads(so)
    GDS, CDL, KIT_CDL = info["gds"], info["cdl"], info["kit_cdl"]


class DrcGlue(unittest.TestCase):

    def test_pristine_count_equals_lyrdb_items(self):
        rc, res, txt = drc(GDS, "pristine")
        self.assertIn(rc, (0, 1), txt)
        self.assertEqual(res["total"], lyrdb_items(res["lyrdb"]), txt)
        self.assertEqual(res["total"], sum(r["count"] for r in res["rules"].values()))
        self.assertEqual(len(res["lyrdb"]), 1, "expected the kit's merged *_full.lyrdb only")
        self.assertTrue(res["lyrdb"][0].endswith("_full.lyrdb"))
        self.assertNotIn("--disable_extra_rules", res["kit_command"])
        # the maximal deck really ran (its log is there)
        self.assertTrue(glob.glob(os.path.join(res["run_dir"], "*_sg13g2_maximal.log")))
        # measured fact: the kit's own cell is clean
        self.assertEqual(rc, 0, txt)

    def test_spacing_cut_is_caught(self):
        gds, what = damage("spacing_cut.py", "spacing_cut.gds")
        self.assertLess(what["new_gap_um"], what["rule_um"])
        rc, res, txt = drc(gds, "spacing_cut")
        self.assertEqual(rc, 1, txt)
        self.assertIn(what["expected_drc_rule"], res["rules"], txt)
        self.assertEqual(res["total"], lyrdb_items(res["lyrdb"]))
        # the location points at the cut
        x, y = res["rules"][what["expected_drc_rule"]]["first_um"]
        px = what["patch_um"]
        self.assertTrue(px[0] - 0.5 <= x <= px[2] + 0.5 and px[1] - 0.5 <= y <= px[3] + 0.5, (x, y, px))

    def test_thick_oxide_hole_is_caught_by_extra_rules(self):
        gds, _ = damage("remove_layer_over_device.py", "no_tgo.gds", "--near", "0.67,2.68")
        rc, res, txt = drc(gds, "no_tgo")
        self.assertEqual(rc, 1, txt)
        self.assertTrue(any(k.startswith("TGO.") for k in res["rules"]), txt)
        rc, res, txt = lvs(gds, "no_tgo")
        self.assertEqual(rc, 1, txt)
        self.assertIn("sg13_lv_pmos", txt)
        self.assertIn("ThickGateOx", txt)


class LvsGlue(unittest.TestCase):

    def test_pristine_matches_with_fixed_tap_line(self):
        rc, res, txt = lvs(GDS, "pristine")
        self.assertEqual(rc, 0, txt)
        self.assertTrue(res["match"])
        self.assertEqual(res["kit_verdict"], "match")

    def test_kit_cdl_as_shipped_does_not_match(self):
        rc, res, txt = lvs(GDS, "kit_cdl", KIT_CDL)
        self.assertEqual(rc, 1, txt)
        self.assertTrue(any("ptap1" in w for w in res["warnings"]), txt)

    def test_swap_gates_is_caught_and_drc_stays_clean(self):
        gds, what = damage("swap_gates.py", "swap_gates.gds")
        self.assertTrue(what["clean_exchange"])
        rc, res, txt = lvs(gds, "swap_gates")
        self.assertEqual(rc, 1, txt)
        gate_lines = [s for s in res["device_mismatches"] if " gate: " in s]
        self.assertEqual(len(gate_lines), 2, txt)
        rc, res, txt = drc(gds, "swap_gates")
        self.assertEqual(rc, 0, txt)

    def test_remove_contact_is_caught(self):
        gds, what = damage("remove_contact.py", "remove_contact.gds", "--near", "0.67,3.1")
        self.assertEqual(len(what["removed_cont"]), 1)
        rc, res, txt = lvs(gds, "remove_contact")
        self.assertEqual(rc, 1, txt)
        self.assertFalse(res["match"])

    def test_label_remove_is_caught(self):
        gds, _ = damage("label_remove.py", "no_label_o.gds", "--label", "o")
        rc, res, txt = lvs(gds, "no_label_o")
        self.assertEqual(rc, 1, txt)
        self.assertTrue(any(" O " in s or "pin O" in s for s in res["unmatched_pins"]), txt)


class UsageErrors(unittest.TestCase):

    def _both(self, gds, cell=CELL, netlist=None):
        out = []
        for tool, extra in (("drc", []), ("lvs", ["--netlist", netlist or CDL])):
            rc, so, se = run(["-m", "flow.klayout." + tool, "--gds", gds, "--cell", cell,
                              "--run-dir", os.path.join(OUT, "runs", "usage")] + extra)
            self.assertEqual(rc, 2, "%s: %s %s" % (tool, so, se))
            out.append(se)
        return out

    def test_missing_gds(self):
        for se in self._both(os.path.join(OUT, "does_not_exist.gds")):
            self.assertIn("not found", se)

    def test_wrong_top_cell(self):
        for se in self._both(GDS, cell="no_such_cell"):
            self.assertIn("cells found: %s" % CELL, se)

    def test_truncated(self):
        gds, _ = damage("truncate.py", "truncated.gds")
        for se in self._both(gds):
            self.assertIn("unreadable", se)

    def test_empty_files(self):
        for mode, msg in (("zero", "0 bytes"), ("nocells", "no cells"), ("emptycell", "empty")):
            gds, _ = damage("empty.py", "empty_%s.gds" % mode, "--mode", mode)
            for se in self._both(gds):
                self.assertIn(msg, se)

    def test_two_tops(self):
        gds, _ = damage("two_tops.py", "two_tops.gds")
        for se in self._both(gds):
            self.assertIn("2 top cells", se)

    def test_missing_netlist_and_missing_subckt(self):
        rc, so, se = run(["-m", "flow.klayout.lvs", "--gds", GDS, "--cell", CELL, "--netlist",
                          os.path.join(OUT, "nope.cdl"), "--run-dir", os.path.join(OUT, "runs", "usage")])
        self.assertEqual(rc, 2, se)
        other = os.path.join(OUT, "other.cdl")
        with open(other, "w") as f:
            f.write(".SUBCKT something a b\n.ENDS\n")
        rc, so, se = run(["-m", "flow.klayout.lvs", "--gds", GDS, "--cell", CELL, "--netlist", other,
                          "--run-dir", os.path.join(OUT, "runs", "usage")])
        self.assertEqual(rc, 2, se)
        self.assertIn("something", se)

    def test_missing_arguments(self):
        rc, so, se = run(["-m", "flow.klayout.drc", "--gds", GDS])
        self.assertEqual(rc, 2)
        rc, so, se = run(["-m", "flow.klayout.lvs", "--gds", GDS, "--cell", CELL])
        self.assertEqual(rc, 2)

    def test_kit_script_crash_is_reported(self):
        # a stand-in kit whose run_drc.py dies: drc.py must say so and show its log. Its
        # folder has another name, so this also checks that drc.py finds the kit where
        # flow/kit.py says ($PDK_ROOT/$APSTEP_PDK).
        fake = os.path.join(OUT, "fake_pdk")
        d = os.path.join(fake, "stand_in_kit", "libs.tech", "klayout", "tech", "drc")
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "run_drc.py"), "w") as f:
            f.write("print('stand-in kit starting')\nraise RuntimeError('stand-in crash')\n")
        rc, res, txt = drc(GDS, "crash", env={"PDK_ROOT": fake, "APSTEP_PDK": "stand_in_kit"})
        self.assertEqual(rc, 2, txt)
        self.assertIn("stand-in crash", txt)
        self.assertIn("no report database", txt)


if __name__ == "__main__":
    unittest.main()
