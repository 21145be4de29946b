#!/usr/bin/python3
"""The committed Liberty files (views/lib) are what the characterizer makes today and pass
every check of flow/views/check_lib.py.

    test_views_lib.py --tool BUILD/apstep-views --out DIR [-j N]

  regen   every cell (lab slices and row cells) at each of its operating points
          (flow/corners.json: a row cell at the kit's six corners) is characterized again
          from source (apstep-views -> GDS -> Magic extraction with parasitics -> ngspice)
          into DIR/lib, and each committed views/lib/CELL_OP.lib must equal its new copy
          byte for byte; no committed file without a cell and point;
  checks  per committed file: no negative leakage, no arc with negative internal energy
          summed over its pg pins, delay and transition never falling as the load rises,
          `sta` reads it alone and with the kit's stdcell library of the same corner with
          no warning and reports timing and power through the cell, and one middle table
          point per arc re-simulated with flow/spice/ls_bench.py within 5 %.
Prints the time of each step, the ngspice run count and 'N passed, N failed'.
"""
import argparse
import os
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import views_testlib as vt  # noqa: E402
from flow.views import check_lib  # noqa: E402
from flow.views import common  # noqa: E402
from flow.views import characterize  # noqa: E402
from flow.views import make_views  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--tool', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('-j', '--jobs', type=int, default=None)
    a = ap.parse_args()
    results = []
    cells = list(common.cells())
    t0 = time.time()
    failures, runs = [], []
    timings = make_views.regenerate(cells, None, {'lib'}, a.out, os.path.join(a.out, 'build'), a.tool,
                                    a.jobs, log=lambda *_: None, failures=failures, counter=runs)
    t_regen = time.time() - t0
    failed = {(c, k): m for c, k, m in failures}
    tasks = make_views.lib_tasks(cells)
    for cell, op in tasks:
        name = characterize.lib_name(cell, op) + '.lib'
        if (cell, op) in failed:
            results.append(('regen: %s characterizes' % name, False, failed[(cell, op)]))
            continue
        ok, detail = vt.same_bytes(os.path.join(common.VIEWS_DIR, 'lib', name), os.path.join(a.out, 'lib', name))
        results.append(('regen: views/lib/%s equals the regenerated file (%.1f s)' % (
            name, timings['lib %s %s' % (cell, op)]), ok, detail))
    want = {characterize.lib_name(c, o) + '.lib' for c, o in tasks}
    extra = sorted(f for f in os.listdir(os.path.join(common.VIEWS_DIR, 'lib')) if f not in want)
    results.append(('regen: every committed views/lib file is a cell at one of its operating points', not extra,
                    'no cell or point for %s (run `make views`, remove stale files)' % extra))
    t1 = time.time()
    for cell, op in tasks:
        netlist = os.path.join(a.out, 'build', cell, 'ext', cell + '.sim.spice')   # common.extract_netlist
        lib = os.path.join(common.VIEWS_DIR, 'lib', characterize.lib_name(cell, op) + '.lib')
        if not os.path.isfile(lib):
            continue
        for r in check_lib.check(lib, cell, op, netlist, os.path.join(a.out, 'mid'), 0.05):
            results.append(('%s %s: %s' % (cell, op, r[0]),) + tuple(r[1:]))
    print('timings: regenerate all Liberty %.1f s wall (%d files, %d ngspice runs, -j %s); checks %.1f s' % (
        t_regen, len(tasks), len(runs), a.jobs, time.time() - t1))
    return vt.finish(results)


if __name__ == '__main__':
    sys.exit(main())
