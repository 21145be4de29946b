#!/usr/bin/python3
"""The one list of stated targets (flow/targets.py) and the closing summary of a test run
(flow/ci_summary.py), on copies made here:

  * the committed reports/targets/*.json are well formed and reports/targets.md is what
    they give (`make targets` was run after the last change);
  * any number of topic files is read; each malformed file (not JSON, not a list, a key
    missing, a key of the wrong type, a row not met without its reason) stops the
    aggregator with exit 2 and a message naming the file;
  * the rows not met are printed (and --require-met fails on one, passes without);
  * ci_summary.py prints the ten longest tests, counts a skipped or not-run test as failed
    (a test that cannot run fails), and prints the rows not met after the pass/fail count;
    a malformed targets file fails the run, named.
Exit 1 on any failure.
"""
import json
import os
import shutil
import subprocess
import sys
import tempfile

sys.dont_write_bytecode = True
REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
TARGETS = os.path.join(REPO, "flow", "targets.py")
CI = ("-m", "flow.ci_summary")   # a module of the repository: run from its root
res = []


def rec(name, ok, why=""):
    res.append(bool(ok))
    print("%s %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else ": " + str(why)[:2000]), flush=True)


def run(*cmd):
    return subprocess.run([sys.executable] + list(cmd), capture_output=True, text=True, cwd=REPO)


ROW = {"issue": 99, "item": "a figure", "limit": "<= 1", "measured": "2", "met": False, "reason": "why it is not"}
work = tempfile.mkdtemp(prefix="apstep_targets_")
try:
    p = run(TARGETS, "--check-md", os.path.join(REPO, "reports", "targets.md"))
    rec("reports/targets.md is what reports/targets/*.json give (make targets)", p.returncode == 0, p.stderr)

    d = os.path.join(work, "t")
    os.makedirs(d)
    with open(os.path.join(d, "a.json"), "w") as f:
        json.dump([dict(ROW, met=True, reason="", item="met one")], f)
    with open(os.path.join(d, "b.json"), "w") as f:
        json.dump([dict(ROW, item="unmet one"), dict(ROW, item="met two", met=True)], f)
    md = os.path.join(work, "targets.md")
    p = run(TARGETS, "--dir", d, "--md", md)
    text = open(md).read() if os.path.isfile(md) else ""
    rec("several topic files make one list: 3 targets, 1 not met",
        p.returncode == 0 and "3 target(s), 1 not met" in text and "unmet one" in text and "met two" in text,
        p.stdout + p.stderr + text)
    p = run(TARGETS, "--dir", d, "--unmet")
    rec("--unmet prints the row not met, and only it", p.returncode == 0 and "unmet one" in p.stdout
        and "met two" not in p.stdout and "why it is not" in p.stdout, p.stdout)
    p = run(TARGETS, "--dir", d, "--require-met")
    rec("--require-met fails while a row is not met", p.returncode == 1, p.stdout)
    with open(os.path.join(d, "b.json"), "w") as f:
        json.dump([dict(ROW, met=True)], f)
    p = run(TARGETS, "--dir", d, "--require-met")
    rec("--require-met passes when every row is met", p.returncode == 0, p.stdout + p.stderr)

    bad_cases = {
        "not JSON": "[{\"issue\": 1,",
        "not a list": json.dumps(ROW),
        "a key missing": json.dumps([{k: v for k, v in ROW.items() if k != "limit"}]),
        "issue not an integer": json.dumps([dict(ROW, issue="17")]),
        "met not a boolean": json.dumps([dict(ROW, met="no")]),
        "a row not met without its reason": json.dumps([dict(ROW, reason="")]),
    }
    for what, text in bad_cases.items():
        with open(os.path.join(d, "zz_bad.json"), "w") as f:
            f.write(text)
        p = run(TARGETS, "--dir", d, "--unmet")
        rec("a malformed file (%s) stops the aggregator, named" % what,
            p.returncode == 2 and "zz_bad.json" in p.stderr and "Traceback" not in p.stderr, (p.returncode, p.stderr))
    os.remove(os.path.join(d, "zz_bad.json"))

    # ci_summary.py: ten longest, skips fail, the rows not met after the count
    junit = os.path.join(work, "ctest.xml")
    cases = ['<testcase name="integration.t%02d" classname="x" time="%d" status="run"/>' % (i, i) for i in range(12)]
    with open(junit, "w") as f:
        f.write('<testsuite tests="12">%s</testsuite>' % "".join(cases))
    with open(os.path.join(d, "b.json"), "w") as f:
        json.dump([dict(ROW, item="unmet one")], f)
    p = run(*CI, junit, "--targets", d)
    out = p.stdout
    longest = out[out.find("longest tests"):].splitlines()[1:11] if "longest tests" in out else []
    rec("ci_summary prints the ten longest tests, longest first",
        [ln.split()[-1] for ln in longest] == ["integration.t%02d" % i for i in range(11, 1, -1)], out)
    count = out.find("12 passed, 0 failed")
    rec("the rows not met come after the pass/fail count", p.returncode == 0 and 0 <= count < out.find("unmet one"),
        out)
    with open(junit, "w") as f:
        f.write('<testsuite tests="3">%s<testcase name="integration.skipped" time="0" status="notrun">'
                '<skipped message="SkipTest"/></testcase></testsuite>' % "".join(cases[:2]))
    p = run(*CI, junit, "--targets", d)
    rec("a skipped test is counted as failed", p.returncode == 1 and "2 passed, 1 failed" in p.stdout, p.stdout)
    with open(os.path.join(d, "zz_bad.json"), "w") as f:
        f.write("[")
    with open(junit, "w") as f:
        f.write('<testsuite tests="2">%s</testsuite>' % "".join(cases[:2]))
    p = run(*CI, junit, "--targets", d)
    rec("a malformed targets file fails the run, named", p.returncode == 1 and "zz_bad.json" in p.stdout, p.stdout)
finally:
    shutil.rmtree(work, ignore_errors=True)
print("%d passed, %d failed" % (sum(res), len(res) - sum(res)))
sys.exit(0 if res and all(res) else 1)
