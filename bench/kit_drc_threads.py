#!/usr/bin/python3
"""Benchmark (not a test: it asserts nothing, it measures): the kit DRC's thread setting.

    bench/kit_drc_threads.py --gds A.gds[:CELL] [--gds B.gds ...] [--threads 1,8] [--runs 5]
                             [--out build/bench/kit_drc_threads]

Runs the kit's run_drc.py --no_density (extra rules on) on each layout, --runs times for
each --density_thr value (the kit's switch that sets the thread count of the
sg13g2_maximal deck; its default is every CPU of the machine), straight, without
flow/klayout/drc.py's retries or cache: the point is to see the raw tool. Per run it
records the wall time, the CPU time of the kit's processes and whether KLayout crashed
(its crash handler's mark in a log, or a deck that wrote no report). Writes OUT/report.md
and OUT/bench.json and prints the report. `make bench-drc-threads` runs it on a few cells.
"""
import argparse
import glob
import json
import os
import resource
import subprocess
import sys
import time

sys.dont_write_bytecode = True
REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from flow.klayout import kitglue  # noqa: E402


def one_run(gds, cell, threads, run_dir):
    os.makedirs(run_dir, exist_ok=True)
    for p in glob.glob(os.path.join(run_dir, "*")):
        os.remove(p)
    cmd = [kitglue.kit_python(), kitglue.kit_drc_script(), "--path=" + gds, "--topcell=" + cell,
           "--run_dir=" + run_dir, "--no_density", "--density_thr=%d" % threads]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    with open(os.path.join(run_dir, "kit_drc.log"), "w") as log:
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    wall = time.monotonic() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = ""
    for p in glob.glob(os.path.join(run_dir, "*.log")):
        with open(p, errors="replace") as f:
            text += f.read()
    crashed = any(m in text for m in kitglue.CRASH_MARKS) or not glob.glob(os.path.join(run_dir, "*.lyrdb"))
    return {"rc": rc, "wall_s": round(wall, 2), "cpu_s": round(cpu, 2), "crashed": crashed}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", action="append", required=True, help="FILE.gds[:CELL] (CELL: the file's stem)")
    ap.add_argument("--threads", default="1,%d" % (os.cpu_count() or 1))
    ap.add_argument("--runs", type=int, default=5)
    ap.add_argument("--out", default=os.path.join(REPO, "build", "bench", "kit_drc_threads"))
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    rows = []
    for spec in a.gds:
        path, _, cell = spec.partition(":")
        path = os.path.abspath(path)
        cell = cell or os.path.splitext(os.path.basename(path))[0]
        for i in range(a.runs):                       # settings interleaved: the load is shared
            for t in [int(x) for x in a.threads.split(",")]:
                r = one_run(path, cell, t, os.path.join(out, cell, "thr%d" % t))
                r.update(cell=cell, threads=t, run=i)
                rows.append(r)
                print(json.dumps(r), flush=True)
    with open("/proc/loadavg") as f:
        load = f.read().split()[:3]
    lines = ["# kit DRC: thread count of the sg13g2_maximal deck (`--density_thr`)", "",
             "%d CPUs seen by the kit (os.cpu_count), load average at the end %s; %d run(s) per setting." %
             (os.cpu_count() or 0, " ".join(load), a.runs), "",
             "| cell | threads | runs | crashed | wall s (mean) | CPU s (mean) |", "|---|---|---|---|---|---|"]
    for cell in dict.fromkeys(r["cell"] for r in rows):
        for t in dict.fromkeys(r["threads"] for r in rows):
            rs = [r for r in rows if r["cell"] == cell and r["threads"] == t]
            ok = [r for r in rs if not r["crashed"]] or rs
            lines.append("| %s | %d | %d | %d | %.1f | %.1f |" % (
                cell, t, len(rs), sum(r["crashed"] for r in rs), sum(r["wall_s"] for r in ok) / len(ok),
                sum(r["cpu_s"] for r in ok) / len(ok)))
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "report.md"), "w") as f:
        f.write("\n".join(lines) + "\n")
    with open(os.path.join(out, "bench.json"), "w") as f:
        json.dump(rows, f, indent=1)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
