#!/usr/bin/python3
"""make_views.py - regenerate the library views of every lab cell and row cell.

    make_views.py [--what lef,lib] [--cells C1,C2] [--corners tt,ss,ff] [--out views]
                  [--build build/views] [--tool build/cmake/apstep-views] [-j N] [--timings FILE]

LEF:     apstep-views rebuilds the cell from its .symlay and writes OUT/lef/CELL.lef.
Liberty: the cell's GDS (written by the same apstep-views run) is extracted with
         Magic (parasitic C) and characterized with ngspice (characterize.py) into
         OUT/lib/CELL_CORNER.lib.
`make views` runs it with --out views (the committed files); the regeneration
check runs it with --out under build/ and compares byte for byte. Prints the
time of each step; --timings writes them as JSON. A cell or corner that cannot be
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
from flow.views import characterize  # noqa: E402
from flow.views import common  # noqa: E402
from flow.views.common import ViewsError  # noqa: E402


def regenerate(cells, corners, what, out, build, tool, jobs, log=print, failures=None):
    """LEF (and the extraction) cell by cell, then every (cell, corner) Liberty on a
    pool of `jobs` workers (each runs its ngspice decks one after the other).
    A Liberty that fails is not written: its ViewsError is raised, or, when a list
    `failures` is given, appended to it as (cell, corner, message)."""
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

    def one(cell, corner):
        t0 = time.time()
        d = characterize.characterize(cell, preps[cell], corner, build, 1, log=lambda *_: None)
        path = os.path.join(out, 'lib', '%s_%s.lib' % (cell, corner))
        characterize.write_text(path, characterize.liberty_text(d))
        return path, time.time() - t0

    jobs = jobs or os.cpu_count() or 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [(cell, corner, ex.submit(one, cell, corner)) for cell in preps for corner in corners]
        for cell, corner, f in futs:
            try:
                path, sec = f.result()
            except ViewsError as e:
                if failures is None:
                    raise
                failures.append((cell, corner, str(e)))
                log('lib %-20s %s FAILED: %s' % (cell, corner, e))
                continue
            timings['lib %s %s' % (cell, corner)] = sec
            log('lib %-20s %s %6.1f s  (%s)' % (cell, corner, sec, os.path.relpath(path, common.REPO)))
    return timings


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--what', default='lef,lib')
    ap.add_argument('--cells', default='')
    ap.add_argument('--corners', default=','.join(common.CORNERS))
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
    corners = [c for c in a.corners.split(',') if c]
    t0 = time.time()
    failures = []
    try:
        timings = regenerate(cells, corners, what, os.path.abspath(a.out), os.path.abspath(a.build),
                             a.tool or common.default_tool(), a.jobs, failures=failures)
    except ViewsError as e:
        print('make_views.py: %s' % e, file=sys.stderr)
        return 1
    for cell, corner, msg in failures:
        print('make_views.py: no Liberty for %s at %s: %s' % (cell, corner, msg), file=sys.stderr)
    timings['total'] = time.time() - t0
    print('views regenerated in %.1f s' % timings['total'])
    if a.timings:
        characterize.write_text(a.timings, json.dumps(timings, indent=2, sort_keys=True) + '\n')
    return 1 if failures else 0


if __name__ == '__main__':
    sys.exit(main())
