#!/usr/bin/python3
"""The one runner of the kit's DRC and LVS (flow/klayout/drc.py, lvs.py, kitglue.py) on a
stand-in kit (tests/cases/fake_kit: run_drc.py follows a plan of ok / crash / hang / error,
run_lvs.py always crashes), through `make`'s own DRC rule (Makefile) and the command lines:

  * make's DRC of a cell whose first kit run crashes runs it again: a verdict, its JSON says
    `retried` with the cause, the crashed run's log is kept, the new log says which attempt;
  * the kit is asked for one thread in its sg13g2_maximal deck (--density_thr=1);
  * a crash that persists: no JSON, no cache entry; the failure file and the main job's
    table name the cause (the log's first error line) and the log; the kit ran 1 + 2 times;
  * the next `make` runs it again (and now gets a verdict, which is cached);
  * a hang (KIT_TIMEOUT) is run again like a crash; a failure that is no crash or hang
    is not run again and names its cause;
  * lvs.py: a crashing kit LVS is run again, then fails naming the cause and the log.

Needs klayout.db (a tiny GDS is written here) and make; no real kit run. Exit 1 on any failure.
"""
import json
import os
import shutil
import subprocess
import sys
import tempfile

sys.dont_write_bytecode = True
REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
FAKE = os.path.join(REPO, "tests", "cases", "fake_kit")
sys.path.insert(0, REPO)   # test bootstrap: the repository
from flow import kit  # noqa: E402
res = []


def rec(name, ok, why=""):
    res.append(bool(ok))
    print("%s %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else ": " + str(why)[:2500]), flush=True)


def tiny_gds(path, cell):
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell)
    c.shapes(ly.layer(*kit.layer("Metal1"))).insert(db.Box(0, 0, 1000, 1000))
    ly.write(path)


work = tempfile.mkdtemp(prefix="apstep_kit_runner_")
pdk = os.path.join(work, "pdk")
tech = os.path.join(pdk, kit.pdk_name(), "libs.tech", "klayout", "tech")   # a fake kit of the same name
for sub, script in (("drc", "run_drc.py"), ("lvs", "run_lvs.py")):
    os.makedirs(os.path.join(tech, sub))
    shutil.copy(os.path.join(FAKE, script), os.path.join(tech, sub, script))
build = os.path.join(work, "build")
reports = os.path.join(build, "reports")
os.makedirs(os.path.join(build, "gds"))
os.makedirs(reports)
CELL = "fakecell"
tiny_gds(os.path.join(build, "gds", CELL + ".gds"), CELL)
plan = os.path.join(work, "plan")
cache = os.path.join(work, "cache")
env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
env.update(PDK_ROOT=pdk, PYTHON_EXE=sys.executable, APSTEP_FAKE_KIT_PLAN=plan, APSTEP_DRC_CACHE=cache)
env.pop("APSTEP_KIT_RETRIES", None)
JSON = os.path.join(reports, CELL + ".drc.json")
FAILED = os.path.join(reports, CELL + ".drc.error.json")
RUN_DIR = os.path.join(build, "drc", CELL)


def set_plan(*steps):
    with open(plan, "w") as f:
        f.write("\n".join(steps) + "\n")
    for p in (plan + ".calls", plan + ".lvs_calls"):
        if os.path.exists(p):
            os.remove(p)


def calls(suffix=".calls"):
    try:
        with open(plan + suffix) as f:
            return [json.loads(ln) for ln in f]
    except OSError:
        return []


def make(*extra):
    return subprocess.run(["make", "--no-print-directory", "-C", REPO, "BUILD=" + build] + list(extra) + [JSON],
                          capture_output=True, text=True, env=env)


def load(path):
    with open(path) as f:
        return json.load(f)


def cache_entries():
    return [d for d in os.listdir(cache) if not d.startswith(".")] if os.path.isdir(cache) else []


try:
    # 1. a crash, then a clean run: make's DRC retries and says so
    set_plan("crash", "ok")
    p = make()
    ok = os.path.isfile(JSON) and not os.path.isfile(FAILED)
    r = load(JSON) if ok else {}
    rec("make's DRC runs a crashed kit run again and gets a verdict", ok and r.get("clean") and len(calls()) == 2,
        (p.stdout, p.stderr, calls()))
    retried = r.get("retried", [])
    rec("its JSON says so, with the cause and the kept log",
        len(retried) == 1 and "Signal number: 11" in retried[0]["cause"] and retried[0]["cause"].startswith("crashed")
        and os.path.isfile(retried[0]["log"]), retried)
    with open(os.path.join(RUN_DIR, "kit_drc.log")) as f:
        head = f.read(2000)
    rec("the new run's log says which attempt it is and why", "attempt 2" in head and "Signal number" in head, head)
    rec("the kit is asked for one thread in its maximal deck",
        all("--density_thr=1" in c for c in calls()), calls())
    rec("the verdict is cached", len(cache_entries()) == 1, cache_entries())

    # 2. a crash that persists: no verdict, the cause and the log named, nothing cached
    shutil.rmtree(cache)
    os.remove(JSON)
    set_plan("crash", "crash", "crash", "ok")
    p = make()
    rec("a persisting crash leaves no JSON (make would not run it again otherwise)",
        not os.path.isfile(JSON) and os.path.isfile(FAILED), os.listdir(reports))
    rec("the kit ran three times (two retries)", len(calls()) == 3, calls())
    f = load(FAILED) if os.path.isfile(FAILED) else {}
    first = (f.get("error") or "").splitlines()[0] if f.get("error") else ""
    rec("the failure's first line names the cause and the log",
        "Signal number: 11" in first and os.path.join(RUN_DIR, "kit_drc.log") in first, first)
    rec("nothing cached for a run that did not finish", cache_entries() == [], cache_entries())
    for name, obj in ((CELL + "_x4.drc.json", {"clean": True, "total": 0, "rules": {}}),
                      (CELL + ".lvs.json", {"match": True})):
        with open(os.path.join(reports, name), "w") as fh:
            json.dump(obj, fh)
    t = subprocess.run([sys.executable, os.path.join(REPO, "flow", "summary.py"), "--reports", reports,
                        "--cell", CELL], capture_output=True, text=True)
    rec("the main job's table fails the cell naming the cause and the log",
        t.returncode == 1 and "DRC did not run" in t.stdout and "Signal number: 11" in t.stdout
        and "kit_drc.log" in t.stdout, t.stdout + t.stderr)

    # 3. the next make runs it again
    set_plan("ok")
    p = make()
    rec("the next make runs the DRC again and gets its verdict",
        len(calls()) == 1 and os.path.isfile(JSON) and not os.path.isfile(FAILED), (calls(), p.stdout, p.stderr))

    # 4. a hang is run again like a crash
    os.remove(JSON)
    shutil.rmtree(cache)
    set_plan("hang", "ok")
    p = make("KIT_TIMEOUT=3")
    r = load(JSON) if os.path.isfile(JSON) else {}
    rec("a hung kit run is ended and run again",
        len(calls()) == 2 and r.get("clean") and r.get("retried", [{}])[0].get("cause", "").startswith("hung"),
        (calls(), r.get("retried"), p.stderr))

    # 5. a failure that is no crash is not run again, and says its cause
    os.remove(JSON)
    shutil.rmtree(cache)
    set_plan("error", "ok")
    p = make()
    f = load(FAILED) if os.path.isfile(FAILED) else {}
    first = (f.get("error") or "\n").splitlines()[0]
    rec("a kit failure that is no crash runs once and names its cause",
        len(calls()) == 1 and not os.path.isfile(JSON) and "stand-in failure that is no crash" in first
        and "kit_drc.log" in first, (calls(), first))

    # 6. the LVS runner: a crashing kit LVS runs 1 + 2 times, then names its cause and log
    cdl = os.path.join(work, CELL + ".cdl")
    with open(cdl, "w") as fh:
        fh.write(".SUBCKT %s a\n.ENDS\n" % CELL)
    out = os.path.join(work, "lvs.json")
    set_plan("ok")
    p = subprocess.run([sys.executable, "-m", "flow.klayout.lvs", "--gds",
                        os.path.join(build, "gds", CELL + ".gds"), "--cell", CELL, "--netlist", cdl, "--run-dir",
                        os.path.join(work, "lvs"), "--json", out], capture_output=True, text=True, env=env, cwd=REPO)
    f = load(os.path.join(work, "lvs.error.json")) if os.path.isfile(os.path.join(work, "lvs.error.json")) else {}
    first = (f.get("error") or "\n").splitlines()[0]
    rec("lvs.py runs a crashing kit LVS again, then fails with the cause and the log",
        p.returncode == 2 and len(calls(".lvs_calls")) == 3 and not os.path.isfile(out)
        and "Signal number: 11" in first and "kit_lvs.log" in first, (p.returncode, calls(".lvs_calls"), first))
finally:
    shutil.rmtree(work, ignore_errors=True)
print("%d passed, %d failed" % (sum(res), len(res) - sum(res)))
sys.exit(0 if res and all(res) else 1)
