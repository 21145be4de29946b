#!/usr/bin/python3
"""`make release` (flow/release.py) on a temporary clone of the repository and temporary
copies of its targets list; no tag is ever made in the repository itself:

  * one row not met: refused (exit 1), the row named, no tag, no tarball;
  * every row met: the tag vVERSION in the clone, a tarball with the sources, LEF, Liberty,
    Verilog and CDL and a MANIFEST listing them;
  * the same version again: refused (the tag exists);
  * a malformed targets file: exit 2, the file named;
  * uncommitted changes in the clone: refused;
  * the repository itself has no tag of the test's version afterwards.
Exit 1 on any failure.
"""
import json
import os
import shutil
import subprocess
import sys
import tarfile
import tempfile

sys.dont_write_bytecode = True
REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
RELEASE = ("-m", "flow.release")   # a module of the repository: run from its root
VERSION = "0.0.0-releasetest"
res = []


def rec(name, ok, why=""):
    res.append(bool(ok))
    print("%s %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else ": " + str(why)[:2000]), flush=True)


def release(clone, targets, out, version=VERSION):
    return subprocess.run([sys.executable, *RELEASE, "--repo", clone, "--targets", targets, "--out", out,
                           "--version", version], capture_output=True, text=True, cwd=REPO)


def tags(repo):
    return subprocess.run(["git", "-C", repo, "tag", "--list"], capture_output=True, text=True).stdout.split()


work = tempfile.mkdtemp(prefix="apstep_release_")
try:
    clone = os.path.join(work, "clone")
    subprocess.run(["git", "clone", "-q", REPO, clone], check=True)
    for k, v in (("user.email", "release-test@apstep"), ("user.name", "release test")):
        subprocess.run(["git", "-C", clone, "config", k, v], check=True)
    out = os.path.join(work, "out")
    tarball = os.path.join(out, "apstep-%s.tar.gz" % VERSION)

    # the list as committed, every row made met; and the same with one row not met
    allmet = os.path.join(work, "targets_met")
    os.makedirs(allmet)
    src = os.path.join(REPO, "reports", "targets")
    for n in sorted(os.listdir(src)):
        with open(os.path.join(src, n)) as f:
            rs = json.load(f)
        with open(os.path.join(allmet, n), "w") as f:
            json.dump([dict(r, met=True) for r in rs], f)
    unmet = os.path.join(work, "targets_unmet")
    shutil.copytree(allmet, unmet)
    with open(os.path.join(unmet, "zz_one.json"), "w") as f:
        json.dump([{"issue": 18, "item": "the one row not met", "limit": "<= 1", "measured": "2",
                    "met": False, "reason": "a row made by the test"}], f)
    p = release(clone, unmet, out)
    rec("one row not met: release refused, the row named", p.returncode == 1 and "not met" in p.stderr
        and "the one row not met" in p.stderr, p.stdout + p.stderr)
    rec("... and no tag, no tarball", "v" + VERSION not in tags(clone) and not os.path.exists(tarball),
        (tags(clone), os.path.exists(tarball)))

    p = release(clone, allmet, out)
    rec("every row met: release made", p.returncode == 0 and "v" + VERSION in tags(clone)
        and os.path.isfile(tarball), p.stdout + p.stderr)
    names = []
    manifest = ""
    if os.path.isfile(tarball):
        with tarfile.open(tarball) as t:
            names = t.getnames()
            m = t.extractfile("apstep-%s/MANIFEST.txt" % VERSION)
            manifest = m.read().decode() if m else ""
    want = {".lef": "views/lef/", ".lib": "views/lib/", ".v": "cells/", ".cdl": "cells/"}
    rec("the tarball holds sources, LEF, Liberty, Verilog and CDL, and a MANIFEST of them",
        all(any(n.endswith(ext) and d in n for n in names) for ext, d in want.items())
        and any(n.endswith("core/tools/apstep_build.cpp") for n in names)
        and all(k in manifest for k in ("LEF:", "Liberty:", "Verilog:", "CDL:", "datasheets:")),
        (len(names), manifest[:500]))

    p = release(clone, allmet, out)
    rec("the same version again: refused (tag exists)", p.returncode == 1 and "exists" in p.stderr, p.stderr)

    bad = os.path.join(work, "targets_bad")
    shutil.copytree(allmet, bad)
    with open(os.path.join(bad, "zz_broken.json"), "w") as f:
        f.write("[{")
    p = release(clone, bad, out, "0.0.1-releasetest")
    rec("a malformed targets file: exit 2, named", p.returncode == 2 and "zz_broken.json" in p.stderr,
        (p.returncode, p.stderr))

    with open(os.path.join(clone, "README.md"), "a") as f:
        f.write("\nan uncommitted change\n")
    p = release(clone, allmet, out, "0.0.2-releasetest")
    rec("uncommitted changes: refused", p.returncode == 1 and "uncommitted" in p.stderr
        and "v0.0.2-releasetest" not in tags(clone), p.stderr)
finally:
    shutil.rmtree(work, ignore_errors=True)
rec("the repository itself has no tag of the test", not any(t.endswith("-releasetest") for t in tags(REPO)), tags(REPO))
print("%d passed, %d failed" % (sum(res), len(res) - sum(res)))
sys.exit(0 if res and all(res) else 1)
