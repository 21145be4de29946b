#!/usr/bin/python3
"""The committed Liberty files (views/lib) are what the characterizer makes today,
read cleanly in OpenSTA, and agree with an independent re-simulation.

    test_views_lib.py --tool BUILD/apstep-views --out DIR [-j N]

  regen   every cell (lab slices and row cells) and corner (tt, ss, ff) is characterized again from source (apstep-views ->
          GDS -> Magic extraction with parasitics -> ngspice) into DIR/lib, and each
          committed views/lib/CELL_CORNER.lib must equal its new copy byte for byte;
  sta     each committed file reads in `sta` with no warning, with the function,
          pg_pins and arcs of the cell (flow/views/check_lib.py);
  arc     per cell and corner, the A -> X arc re-simulated with flow/spice/ls_bench.py
          on the new extracted netlist lands within 10 % of what OpenSTA computes from
          the committed tables (rise and fall delay).
Prints the time of each step and 'N passed, N failed'.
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
    failures = []
    timings = make_views.regenerate(cells, common.CORNERS, {'lib'}, a.out, os.path.join(a.out, 'build'), a.tool,
                                    a.jobs, log=lambda *_: None, failures=failures)
    t_regen = time.time() - t0
    failed = {(c, k): m for c, k, m in failures}
    for cell in cells:
        for corner in common.corners_of(cell):
            name = '%s_%s.lib' % (cell, corner)
            if (cell, corner) in failed:
                results.append(('regen: %s characterizes' % name, False, failed[(cell, corner)]))
                continue
            ok, detail = vt.same_bytes(os.path.join(common.VIEWS_DIR, 'lib', name), os.path.join(a.out, 'lib', name))
            results.append(('regen: views/lib/%s equals the regenerated file (%.1f s)' % (
                name, timings['lib %s %s' % (cell, corner)]), ok, detail))
    for cell in cells:
        netlist = os.path.join(a.out, 'build', cell, 'ext', cell + '.sim.spice')   # common.extract_netlist
        for corner in common.corners_of(cell):
            lib = os.path.join(common.VIEWS_DIR, 'lib', '%s_%s.lib' % (cell, corner))
            if not os.path.isfile(lib):
                continue
            t1 = time.time()
            for r in check_lib.check(lib, cell, corner, netlist, os.path.join(a.out, 'arc'), 0.10):
                results.append(('%s %s: %s' % (cell, corner, r[0]),) + tuple(r[1:]))
            timings['check %s %s' % (cell, corner)] = time.time() - t1
    print('timings: regenerate all Liberty %.1f s (%s); checks %.1f s' % (
        t_regen, ', '.join('%s %.1f' % (k[4:], v) for k, v in sorted(timings.items()) if k.startswith('lib ')),
        sum(v for k, v in timings.items() if k.startswith('check '))))
    return vt.finish(results)


if __name__ == '__main__':
    sys.exit(main())
