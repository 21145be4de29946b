#!/usr/bin/python3
"""make_views.py - regenerate the library views of every lab cell and row cell.

    make_views.py [--what lef,lib] [--cells C1,C2] [--ops OP1,OP2] [--out views]
                  [--build build/views] [--tool build/cmake/apstep-views] [-j N] [--timings FILE]

LEF:     apstep-views rebuilds the cell from its .symlay and writes OUT/lef/CELL.lef.
Liberty: the cell's GDS (written by the same apstep-views run) is extracted with
         Magic (parasitic C) and characterized with ngspice (characterize.py) into
         OUT/lib/CELL_OP.lib at each of the cell's operating points (flow/corners.json:
         the kit's six corners for a row cell, typ_1p2V_3p3V_25C ...; --ops keeps some).
`make views` runs it with --out views (the committed files); the regeneration
check runs it with --out under build/ and compares byte for byte. Prints the
time of each step, the wall time and the number of ngspice runs; --timings writes
them as JSON. A cell or corner that cannot be
characterized (the characterizer's checks refuse it: X not at a rail, no edge in
the window) gets no Liberty; the others are still written, every failure is
printed and the exit status is 1.
"""
import argparse
import concurrent.futures
import json
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
import time

HERE = os.path.dirname(os.path.abspath(__file__))
from flow import kit  # noqa: E402
from flow.views import characterize  # noqa: E402
from flow.views import common  # noqa: E402
from flow.views.common import ViewsError  # noqa: E402


def lib_tasks(cells, ops=None):
    """[(cell, op)] of every cell at each of its operating points (only those in `ops` when given)."""
    out = []
    for cell in cells:
        for p in kit.operating_points(cell):
            if not ops or p['op'] in ops or p['name'] in ops:
                out.append((cell, p['op']))
    return out


def regenerate(cells, ops, what, out, build, tool, jobs, log=print, failures=None, counter=None):
    """LEF (and the extraction) cell by cell, then every (cell, operating point) Liberty on
    a pool of `jobs` workers (each runs its few ngspice processes one after the other; the
    longest tasks, cells with more arcs, first). A Liberty that fails is not written: its
    ViewsError is raised, or, when a list `failures` is given, appended to it as (cell, op,
    message). `counter`, a list, gets one entry per ngspice run."""
    timings = {}
    preps = {}
    for cell in cells:
        t0 = time.time()
        p = common.build_views(cell, tool, os.path.join(build, cell))
        timings['lef ' + cell] = time.time() - t0
        if 'lef' in what:
            with open(p['lef']) as f:
                characterize.write_text(os.path.join(out, 'lef', cell + '.lef'), f.read())
            log('lef %-20s %.2f s' % (cell, timings['lef ' + cell]))
        if 'lib' not in what:
            continue
        t0 = time.time()
        p['netlist'] = common.extract_netlist(cell, p['gds'], os.path.join(build, cell, 'ext'))
        p['pin_info'] = common.load_pins(p['pins'])
        timings['extract ' + cell] = time.time() - t0
        log('extract %-16s %.2f s' % (cell, timings['extract ' + cell]))
        preps[cell] = p
    runs = counter if counter is not None else []

    def one(cell, op):
        t0 = time.time()
        d = characterize.characterize(cell, preps[cell], op, build, log=lambda *_: None, counter=runs)
        path = os.path.join(out, 'lib', characterize.lib_name(cell, op) + '.lib')
        characterize.write_text(path, characterize.liberty_text(d))
        return path, time.time() - t0

    tasks = lib_tasks(list(preps), ops)
    n_in = {c: len(common.signal_pins(preps[c]['pin_info'], 'INPUT')) for c in preps}
    order = sorted(tasks, key=lambda t: -n_in[t[0]])       # stable: two-arc cells first
    jobs = jobs or os.cpu_count() or 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {t: ex.submit(one, *t) for t in order}
        for cell, op in tasks:
            try:
                path, sec = futs[(cell, op)].result()
            except (ViewsError, kit.KitError) as e:
                if failures is None:
                    raise
                failures.append((cell, op, str(e)))
                log('lib %-20s %s FAILED: %s' % (cell, op, e))
                continue
            timings['lib %s %s' % (cell, op)] = sec
            log('lib %-20s %-22s %6.1f s  (%s)' % (cell, op, sec, os.path.relpath(path, common.REPO)))
    timings['ngspice_runs'] = len(runs)
    return timings


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--what', default='lef,lib')
    ap.add_argument('--cells', default='')
    ap.add_argument('--ops', default='', help='operating points to keep (names or kit corner names; default all)')
    ap.add_argument('--out', default=common.VIEWS_DIR)
    ap.add_argument('--build', default=os.path.join(common.REPO, 'build', 'views'))
    ap.add_argument('--tool', default=None)
    ap.add_argument('-j', '--jobs', type=int, default=None)
    ap.add_argument('--timings', default=None)
    a = ap.parse_args(argv)
    what = set(a.what.split(','))
    all_cells = common.cells()
    cells = [c for c in a.cells.split(',') if c] or list(all_cells)
    for c in cells:
        if c not in all_cells:
            ap.error('unknown cell %s (cells: %s)' % (c, ', '.join(all_cells)))
    ops = [c for c in a.ops.split(',') if c] or None
    t0 = time.time()
    failures = []
    try:
        timings = regenerate(cells, ops, what, os.path.abspath(a.out), os.path.abspath(a.build),
                             a.tool or common.default_tool(), a.jobs, failures=failures)
    except ViewsError as e:
        print('make_views.py: %s' % e, file=sys.stderr)
        return 1
    for cell, op, msg in failures:
        print('make_views.py: no Liberty for %s at %s: %s' % (cell, op, msg), file=sys.stderr)
    timings['total'] = time.time() - t0
    print('views regenerated in %.1f s wall, %d ngspice runs, %d jobs' % (
        timings['total'], timings.get('ngspice_runs', 0), a.jobs or os.cpu_count() or 1))
    if a.timings:
        characterize.write_text(a.timings, json.dumps(timings, indent=2, sort_keys=True) + '\n')
    return 1 if failures else 0


if __name__ == '__main__':
    sys.exit(main())
