#!/usr/bin/python3
"""The committed LEF abstracts (views/lef) are what apstep-views makes from source,
agree with the layout, and read cleanly in OpenROAD.

    test_views_lef.py --tool BUILD/apstep-views --out DIR

For every lab slice and row cell: apstep-views rebuilds the cell and writes its LEF and GDS under
DIR; the committed views/lef/CELL.lef must equal the new LEF byte for byte, and
flow/views/check_lef.py must pass on it against the new GDS (macro size, every pin
rect on a labelled pin shape and back, directions against the CDL, OBS = metal
minus pins, a row cell's site, size and rails, openroad read_lef without a warning).
Also: views/ holds no file of a cell that has no source. Prints 'N passed, N failed'.
"""
import argparse
import os
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import views_testlib as vt  # noqa: E402
from flow.views import check_lef  # noqa: E402
from flow.views import common  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--tool', required=True)
    ap.add_argument('--out', required=True)
    a = ap.parse_args()
    results = []
    cells = common.cells()
    for cell in cells:
        t0 = time.time()
        p = common.build_views(cell, a.tool, os.path.join(a.out, cell))
        dt = time.time() - t0
        committed = os.path.join(common.VIEWS_DIR, 'lef', cell + '.lef')
        ok, detail = vt.same_bytes(committed, p['lef'])
        results.append(('views/lef/%s.lef equals the regenerated LEF (apstep-views %.2f s)' % (cell, dt), ok, detail))
        if os.path.isfile(committed):
            for name, ok, detail, *note in check_lef.check(committed, p['gds'], cell):
                results.append(('%s: %s' % (cell, name), ok, detail))
    stale = []
    from flow import kit
    want = {'lef': {c + '.lef' for c in cells},
            'lib': {'%s_%s.lib' % (c, p['op']) for c in cells for p in kit.operating_points(c)}}
    for sub in ('lef', 'lib'):
        d = os.path.join(common.VIEWS_DIR, sub)
        for f in sorted(os.listdir(d)) if os.path.isdir(d) else []:
            if f not in want[sub]:
                stale.append('%s/%s' % (sub, f))
    results.append(('views/ holds only files of the cells (%s)' % ', '.join(cells), not stale,
                    'stale: %s' % stale))
    return vt.finish(results)


if __name__ == '__main__':
    sys.exit(main())
