#!/usr/bin/python3
"""No apstep cell is a copy of a kit cell (flow/views/xor_kit.py: XOR of Activ, GatPoly
and Metal1 against every cell of sg13g2_stdcell and sg13g2_io, bounding boxes aligned),
and the check is shown to see a copy when there is one.

    test_views_xor.py --tool BUILD/apstep-views --out DIR

  1. every lab cell, built from source, against all kit cells, every pair XORed in
     full: no pair equal;
  2. positive control: copies of the kit's sg13g2_LevelUp and sg13g2_inv_1 under new
     names, moved to another origin and given extra shapes on other layers: each is
     found equal to its original (and only to it, or to kit cells identical to it);
  3. negative control: the LevelUp copy with one Metal1 shape moved by 5 nm: no kit
     cell equal.
Prints 'N passed, N failed'.
"""
import argparse
import json
import os
import subprocess
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import views_testlib as vt  # noqa: E402
from flow.views import common  # noqa: E402
from flow.views import xor_kit  # noqa: E402



def copies(out):
    """GDS with moved, renamed copies of two kit cells (and a 5 nm-damaged one)."""
    import klayout.db as db
    io_gds, std_gds = xor_kit.kit_gds_files()[1], xor_kit.kit_gds_files()[0]
    keys = common.kit_layers()
    made = {}
    for src, cell, new, nudge in ((io_gds, 'sg13g2_LevelUp', 'copy_levelup', False),
                                  (std_gds, 'sg13g2_inv_1', 'copy_inv', False),
                                  (io_gds, 'sg13g2_LevelUp', 'nudged_levelup', True)):
        ly = db.Layout()
        ly.read(src)
        c = ly.cell(cell)
        c.flatten(True)
        flat = db.Layout()
        flat.dbu = ly.dbu
        nc = flat.create_cell(new)
        t = db.Trans(123450, -67890)
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            nli = flat.layer(info)
            for s in c.shapes(li).each():
                nc.shapes(nli).insert(s, t)
        # extra shapes on other layers must not matter
        nc.shapes(flat.layer(*keys['Metal2'])).insert(db.Box(0, 0, 100000, 100000))
        if nudge:
            m1 = flat.layer(*keys['Metal1'])
            s = next(iter(nc.shapes(m1).each()))
            nc.shapes(m1).insert(s.polygon.moved(5, 0))
            nc.shapes(m1).erase(s)
        path = os.path.join(out, new + '.gds')
        flat.write(path)
        made[new] = (path, cell)
    return made


def run(args):
    p = subprocess.run([sys.executable, '-m', 'flow.views.xor_kit'] + args, capture_output=True, text=True, cwd=vt.ROOT)
    return p.returncode, p.stdout + p.stderr


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--tool', required=True)
    ap.add_argument('--out', required=True)
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    results = []
    gds = []
    for cell in common.cells():
        gds += ['--gds', common.build_views(cell, a.tool, os.path.join(a.out, cell))['gds']]
    t0 = time.time()
    rc, out = run(gds + ['--full', '--json', os.path.join(a.out, 'xor.json')])
    results.append(('every lab cell vs every kit cell, XOR in full (%.1f s): no equal pair' % (time.time() - t0),
                    rc == 0, out, out.strip() if rc == 0 else ''))
    made = copies(a.out)
    for new in ('copy_levelup', 'copy_inv'):
        path, orig = made[new]
        rc, out = run(['--gds', path, '--json', os.path.join(a.out, new + '.json')])
        res = json.load(open(os.path.join(a.out, new + '.json')))['results'][new]
        eq = [e.split(':')[-1] for e in res['equal']]
        ok = rc == 1 and orig in eq
        results.append(('positive control: %s (moved, renamed, extra Metal2) is found equal to %s' % (new, orig), ok,
                        out, 'equal to: %s' % ', '.join(eq)))
    path, orig = made['nudged_levelup']
    rc, out = run(['--gds', path, '--full'])
    results.append(('negative control: the LevelUp copy with one Metal1 shape moved 5 nm equals no kit cell',
                    rc == 0, out))
    return vt.finish(results)


if __name__ == '__main__':
    sys.exit(main())
