#!/usr/bin/python3
"""The README's two commands install what is missing themselves (issue 13).

    /usr/bin/python3 tests/integration/test_make_deps.py [-v]

  * `make` and `make test` run the dependency step (.ci/deps) before anything is built
    (read from `make -n` in an empty build folder: nothing is built);
  * the step runs once: a second `make` of the stamp does not run it again; a changed
    package list does;
  * a missing optional package is said on the console, once, and does not stop make; a
    missing required one stops it (exit 1) with what to install.
Uses the real .ci/deps with DEPS_NO_INSTALL=1 (checks, installs nothing) on package
lists in tests/cases/make/ that name a package no machine has. About 2 s.
"""
import os
import shutil
import subprocess
import time
import unittest

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CASES = os.path.join(REPO, "tests", "cases", "make")
WORK = os.path.join(REPO, "build", "make_deps_test")
PKG = "apstep-test-no-such-package"


def make(*args, env=None):
    e = dict(os.environ, DEPS_NO_INSTALL="1", MAKEFLAGS="")
    e.update(env or {})
    return subprocess.run(["make", "--no-print-directory", "-C", REPO] + list(args), capture_output=True,
                          text=True, env=e)


def fresh(name):
    d = os.path.join(WORK, name)
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    return d


class TwoCommands(unittest.TestCase):
    def dry(self, target):
        b = fresh("dry_" + (target or "all"))
        p = make("-n", "BUILD=" + b, *([target] if target else []))
        self.assertEqual(p.returncode, 0, p.stderr)
        lines = p.stdout.splitlines()
        deps = [i for i, ln in enumerate(lines) if ".ci/deps" in ln]
        cmake = [i for i, ln in enumerate(lines) if ln.startswith("cmake ")]
        self.assertTrue(deps, "make %s does not run .ci/deps:\n%s" % (target or "", p.stdout[:2000]))
        self.assertTrue(cmake, p.stdout[:2000])
        self.assertLess(deps[0], cmake[0], "the dependency step must come before the build")

    def test_make_runs_deps(self):
        self.dry(None)

    def test_make_test_runs_deps(self):
        self.dry("test")


class Once(unittest.TestCase):
    def test_optional_missing_said_once(self):
        b = fresh("once")
        lst = os.path.join(b, "packages.txt")
        shutil.copyfile(os.path.join(CASES, "optional_missing.txt"), lst)
        stamp = os.path.join(b, "deps.stamp")
        first = make("BUILD=" + b, "DEPS_LIST=" + lst, stamp)
        self.assertEqual(first.returncode, 0, first.stdout + first.stderr)
        said = (first.stdout + first.stderr).count("optional %s is missing" % PKG)
        self.assertEqual(said, 1, first.stdout + first.stderr)
        self.assertIn("the test's optional piece", first.stderr)
        self.assertTrue(os.path.isfile(stamp))
        again = make("BUILD=" + b, "DEPS_LIST=" + lst, stamp)
        self.assertEqual(again.returncode, 0, again.stderr)
        self.assertNotIn(PKG, again.stdout + again.stderr, "said a second time")
        # a changed list runs the step again
        t = time.time() + 5
        os.utime(lst, (t, t))
        third = make("BUILD=" + b, "DEPS_LIST=" + lst, stamp)
        self.assertIn("optional %s is missing" % PKG, third.stderr)

    def test_required_missing_stops_make(self):
        b = fresh("required")
        stamp = os.path.join(b, "deps.stamp")
        p = make("BUILD=" + b, "DEPS_LIST=" + os.path.join(CASES, "required_missing.txt"), stamp)
        self.assertNotEqual(p.returncode, 0, p.stdout + p.stderr)
        self.assertIn("apt-get install %s" % PKG, p.stderr)
        self.assertFalse(os.path.exists(stamp), "no stamp when a required package is missing")


if __name__ == "__main__":
    unittest.main()
