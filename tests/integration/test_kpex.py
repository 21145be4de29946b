#!/usr/bin/python3
"""The grader's second extractor, klayout-pex 2.5D (`apstep grade --extractor kpex`).

    /usr/bin/python3 tests/integration/test_kpex.py extract|grade|damage

extract  lab 1's reference slice extracted by kpex and by Magic (grader/stages/extraction.py,
         as the grader runs them), each netlist and the lab's schematic (apstep_ls_cc6t.spice)
         simulated on the grader's bench (ls_bench.py) at tt. Asserts what the notes measured
         on the kit's LevelUp and reports/labs.md shows: both extractions simulate and switch;
         each delay of both is 1.0 to 1.6 times the schematic's (parasitics slow the cell, and
         not by more than that); kpex is faster than Magic on both edges, by 1 to 15 % (kpex/Magic
         0.85-0.99; 0.958 / 0.967 measured), and kpex's total parasitic C is 50-100 % of Magic's
         (Magic's coupling C is higher). Catches: a sanitized netlist that lost its capacitors
         (kpex delay at the schematic's), node names ngspice cannot read (no simulation), kpex's
         substrate/ptap1 or port names not fitting the bench, an extractor switch that runs
         Magic twice (equal delays), and a kpex version whose numbers moved.
grade    `apstep grade --extractor kpex LAB1 reference.gds --no-kit`: exit 0, full marks, the
         extraction stage says kpex in grade.json and report.md, and the reference it was
         compared with was measured with kpex too (its cached extraction stage).
damage   kpex missing ($APSTEP_KPEX at no file): `apstep grade --extractor kpex` exits 2 at once
         (before any stage) saying kpex is not installed and `make kpex`; a caller that did not
         ask for kpex (grader.stages.extraction.fallback, as `make reports` uses it) gets Magic
         and the console line once for two calls; an unknown --extractor is a usage error (2).
         kpex failing (a kpex that exits 1): the extraction stage raises a ToolError that names
         kpex and carries the tail of its log (the grader's exit 2), never a netlist.
About 15 s (extract, kpex and Magic once each), 40-90 s (grade: kit DRC + LVS, and the kpex
reference measured once, cached), 2 s (damage).
"""
import io
import json
import os
import shutil
import subprocess
import sys
import tempfile
from contextlib import redirect_stderr

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)
APSTEP = os.path.join(REPO, "apstep")
WORK = os.path.join(REPO, "build", "kpex_test")
LAB = "lab1_cross_coupled"
FAILS = []


def check(cond, what):
    print("%s  %s" % ("ok  " if cond else "FAIL", what), flush=True)
    if not cond:
        FAILS.append(what)


def lab_and_gds():
    from grader import lab as labmod, reference
    lab = labmod.load(LAB)
    return lab, reference.ensure_gds(lab)


def bench(netlist, lab, run_dir):
    from flow.spice import ls_bench
    m = ls_bench.run_bench(netlist, lab.cell, "tt", pins=lab.pins, ties=lab.ties, load=lab.bench["load_F"],
                           edge1090=lab.bench["input_edge_10_90_s"], period=lab.bench["period_s"],
                           build_dir=run_dir, inverting=lab.inverting, tag="tt")
    return m


def case_extract():
    from grader.stages import extraction
    lab, gds = lab_and_gds()
    out = {}
    for name in ("magic", "kpex"):
        r = extraction.run(gds, lab.cell, os.path.join(WORK, "extract", name), 600, extractor=name)
        check(r.status == "pass" and r.details.get("extractor") == name, "%s extraction passes: %s" % (name, r.summary))
        net = os.path.join(WORK, "extract", name, lab.cell + ".sim.spice")
        m = bench(net, lab, os.path.join(WORK, "bench", name))
        check(bool(m.get("functional")), "%s netlist simulates and switches at tt" % name)
        out[name] = (m.get("tpd_rise_s"), m.get("tpd_fall_s"), r.details.get("parasitic_C_total_fF"))
    sch = os.path.join(lab.folder, lab.cell + ".spice")
    m = bench(sch, lab, os.path.join(WORK, "bench", "schematic"))
    out["schematic"] = (m.get("tpd_rise_s"), m.get("tpd_fall_s"), 0.0)
    print("tt delays rise / fall (ps), total parasitic C (fF):")
    for k, (r_, f_, c) in out.items():
        print("  %-9s %6.0f / %6.0f   %6.2f" % (k, (r_ or 0) * 1e12, (f_ or 0) * 1e12, c or 0))
    if any(v is None for t in out.values() for v in t):
        check(False, "every delay measured")
        return
    s = out["schematic"]
    for name in ("magic", "kpex"):
        for i, edge in ((0, "rise"), (1, "fall")):
            ratio = out[name][i] / s[i]
            check(1.0 <= ratio <= 1.6, "%s tpd %s is %.3f x the schematic's (1.0-1.6)" % (name, edge, ratio))
    for i, edge in ((0, "rise"), (1, "fall")):
        ratio = out["kpex"][i] / out["magic"][i]
        check(0.85 <= ratio <= 0.99, "kpex / Magic tpd %s = %.3f (kpex faster by %.1f %%; bound 0.85-0.99)"
              % (edge, ratio, (1 - ratio) * 100))
    cr = out["kpex"][2] / out["magic"][2]
    check(0.5 <= cr <= 1.0, "kpex / Magic total parasitic C = %.3f (0.5-1.0)" % cr)


def case_grade():
    lab, gds = lab_and_gds()
    d = os.path.join(WORK, "grade")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    sub = os.path.join(d, "ref.gds")
    shutil.copy(gds, sub)
    p = subprocess.run([sys.executable, APSTEP, "grade", "--extractor", "kpex", LAB, sub, "--no-kit",
                        "--out", os.path.join(d, "out"), "--quiet"], capture_output=True, text=True, cwd=REPO)
    check(p.returncode == 0, "apstep grade --extractor kpex on the reference exits 0 (got %d)%s"
          % (p.returncode, "" if p.returncode == 0 else ": " + (p.stderr + p.stdout)[-1500:]))
    gp = os.path.join(d, "out", "grade.json")
    if not os.path.isfile(gp):
        check(False, "grade.json written")
        return
    with open(gp) as f:
        g = json.load(f)
    ext = next(s for s in g["stages"] if s["name"] == "extraction")
    check(ext["status"] == "pass" and ext["details"].get("extractor") == "kpex",
          "extraction stage ran kpex: %s" % ext["summary"])
    check(g["grade"]["points"] == g["grade"]["max_points"], "full marks (%s / %s)"
          % (g["grade"]["points"], g["grade"]["max_points"]))
    with open(os.path.join(d, "out", "report.md")) as f:
        check("kpex" in f.read(), "report.md names kpex")
    with open(os.path.join(g["reference"]["cache_dir"], "result.json")) as f:
        ref = json.load(f)
    rext = next(s for s in ref["stages"] if s["name"] == "extraction")
    check(rext["details"].get("extractor") == "kpex", "the reference was measured with kpex too (%s)"
          % g["reference"]["cache_dir"])


def case_damage():
    lab, gds = lab_and_gds()
    env = dict(os.environ, APSTEP_KPEX=os.path.join(WORK, "no-such-venv", "bin", "kpex"))
    p = subprocess.run([sys.executable, APSTEP, "grade", "--extractor", "kpex", LAB, gds, "--out",
                        os.path.join(WORK, "damage", "out")], capture_output=True, text=True, cwd=REPO, env=env,
                       timeout=60)
    err = p.stderr
    check(p.returncode == 2, "kpex missing, --extractor kpex: exit 2 (got %d)" % p.returncode)
    check("kpex" in err and "not installed" in err and "make kpex" in err,
          "says kpex is not installed and `make kpex`: %r" % err.strip()[-300:])
    check("[drc" not in err and "[input" not in err, "stops before any stage")
    p = subprocess.run([sys.executable, APSTEP, "grade", "--extractor", "xyz", LAB, gds], capture_output=True,
                       text=True, cwd=REPO, timeout=60)
    check(p.returncode == 2, "--extractor xyz: usage error, exit 2 (got %d)" % p.returncode)

    from grader.errors import ToolError
    from grader.stages import extraction
    os.environ["APSTEP_KPEX"] = env["APSTEP_KPEX"]
    buf = io.StringIO()
    with redirect_stderr(buf):
        a, b = extraction.fallback("kpex"), extraction.fallback("kpex")
    lines = [ln for ln in buf.getvalue().splitlines() if ln.strip()]
    check(a == b == "magic", "not asked for explicitly: falls back to magic (%s, %s)" % (a, b))
    check(len(lines) == 1 and "kpex" in lines[0] and "Magic" in lines[0],
          "said once on the console: %r" % lines)

    fake = os.path.join(WORK, "damage", "failing-kpex")
    os.makedirs(os.path.dirname(fake), exist_ok=True)
    with open(fake, "w") as f:
        f.write("#!/bin/sh\n[ \"$1\" = --version ] && { echo 'kpex 0.0'; exit 0; }\n"
                "echo 'ERROR: the 2.5D engine crashed (test damage)'; exit 1\n")
    os.chmod(fake, 0o755)
    os.environ["APSTEP_KPEX"] = fake
    run_dir = os.path.join(WORK, "damage", "extraction")
    try:
        extraction.run(gds, lab.cell, run_dir, 60, extractor="kpex")
        check(False, "failing kpex: the extraction stage raises a ToolError")
    except ToolError as e:
        msg = str(e)
        check("kpex wrote no netlist" in msg and "exit 1" in msg and "2.5D engine crashed" in msg,
              "failing kpex: ToolError with kpex's exit and log tail: %r" % msg[:300])
    check(not os.path.exists(os.path.join(run_dir, lab.cell + ".sim.spice")), "failing kpex: no netlist left")
    del os.environ["APSTEP_KPEX"]


def main():
    case = sys.argv[1] if len(sys.argv) > 1 else ""
    fn = {"extract": case_extract, "grade": case_grade, "damage": case_damage}.get(case)
    if not fn:
        print(__doc__)
        return 2
    os.makedirs(WORK, exist_ok=True)
    tempfile.tempdir = WORK
    fn()
    print("%s: %d failed" % (case, len(FAILS)))
    return 1 if FAILS else 0


if __name__ == "__main__":
    sys.exit(main())
