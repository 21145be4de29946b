#!/usr/bin/python3
"""xor_kit.py - no apstep cell is a copy of a kit cell: a KLayout XOR of Activ,
GatPoly and Metal1 of every apstep cell against every cell of the kit's
sg13g2_stdcell and sg13g2_io libraries.

    xor_kit.py --gds A.gds [--gds B.gds ...] [--cells c1,c2] [--kit-gds F ...] [--json OUT]
               [--expect-equal CELL=KITCELL]

The kit's GDS files are read in place ($PDK_ROOT/ihp-sg13g2/libs.ref/{sg13g2_stdcell,
sg13g2_io}/gds). Each cell is flattened, its three layers merged, and the lot moved
so that the lower left corner of the three layers' joint bounding box is the origin
(the cells' own origins do not matter). A pair is equal when the XOR is empty on all
three layers. Cost: a pair whose aligned bounding boxes differ cannot have an empty
XOR, so it is decided without one; every pair with the same box is XORed in full.
(--full XORs every pair and reports each apstep cell's nearest kit cell.)

Exit 0 when no apstep cell equals a kit cell; with --expect-equal (the check's own
positive control), exit 0 only when exactly the named pairs are found equal.
"""
import argparse
import json
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
import time

HERE = os.path.dirname(os.path.abspath(__file__))
from flow.views import common  # noqa: E402

LAYERS = ('Activ', 'GatPoly', 'Metal1')


def kit_gds_files():
    base = os.path.join(common.kit_dir(), 'libs.ref')
    return [os.path.join(base, 'sg13g2_stdcell', 'gds', 'sg13g2_stdcell.gds'),
            os.path.join(base, 'sg13g2_io', 'gds', 'sg13g2_io.gds')]


def footprints(path, only=None):
    """{cell: {'layers': {name: Region}, 'box': (w, h), 'lib': basename}} of every cell in
    the file (or only those named), aligned to the origin, in nm."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(path)
    keys = common.kit_layers()
    idx = {L: ly.find_layer(keys[L][0], keys[L][1]) for L in LAYERS}
    mag = ly.dbu / 0.001
    out = {}
    for c in ly.each_cell():
        if only is not None and c.name not in only:
            continue
        regs = {}
        for L in LAYERS:
            r = db.Region(c.begin_shapes_rec(idx[L])) if idx[L] is not None else db.Region()
            if abs(mag - 1) > 1e-12:
                r = r.transformed(db.ICplxTrans(mag))
            regs[L] = r.merged()
        box = db.Box()
        for r in regs.values():
            box += r.bbox()
        if box.empty():
            out[c.name] = {'layers': regs, 'box': None, 'lib': os.path.basename(path)}
            continue
        t = db.Trans(-box.left, -box.bottom)
        out[c.name] = {'layers': {L: r.transformed(t) for L, r in regs.items()}, 'box': (box.width(), box.height()),
                       'lib': os.path.basename(path)}
    return out


def xor_area(a, b):
    """{layer: XOR area in um2}."""
    return {L: (a['layers'][L] ^ b['layers'][L]).area() * 1e-6 for L in LAYERS}


def compare(ours, kit, full=False):
    """Returns {our cell: {'equal': [kit cells], 'xored': n, 'skipped': n, 'nearest': ...}}."""
    res = {}
    for name, a in sorted(ours.items()):
        r = {'equal': [], 'xored': 0, 'by_box': 0, 'nearest': None, 'box_um': None}
        if a['box']:
            r['box_um'] = [a['box'][0] / 1000.0, a['box'][1] / 1000.0]
        for kname, k in sorted(kit.items()):
            if not full and (a['box'] is None or k['box'] != a['box']):
                r['by_box'] += 1
                continue
            x = xor_area(a, k)
            r['xored'] += 1
            tot = sum(x.values())
            if r['nearest'] is None or tot < r['nearest'][1]:
                r['nearest'] = [kname, tot]
            if all(v == 0 for v in x.values()) and a['box'] is not None:
                r['equal'].append('%s:%s' % (k['lib'], kname))
        res[name] = r
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--gds', action='append', required=True, help='a GDS with apstep cells (repeatable)')
    ap.add_argument('--cells', default='', help='cells to take from the --gds files (default: every top cell)')
    ap.add_argument('--kit-gds', action='append', default=None, help='kit GDS (default: sg13g2_stdcell and sg13g2_io)')
    ap.add_argument('--full', action='store_true', help='XOR every pair, also those whose boxes differ')
    ap.add_argument('--expect-equal', action='append', default=[], metavar='CELL=KITCELL')
    ap.add_argument('--json', default=None)
    a = ap.parse_args(argv)
    import klayout.db as db
    t0 = time.time()
    only = set(c for c in a.cells.split(',') if c) or None
    ours = {}
    for g in a.gds:
        if only is None:
            ly = db.Layout()
            ly.read(g)
            names = {c.name for c in ly.top_cells()}
        else:
            names = only
        ours.update(footprints(g, names))
    kit = {}
    for g in a.kit_gds or kit_gds_files():
        for n, v in footprints(g).items():
            kit[n if n not in kit else '%s:%s' % (os.path.basename(g), n)] = v
    t_read = time.time() - t0
    res = compare(ours, kit, a.full)
    t_all = time.time() - t0
    found = sorted('%s=%s' % (n, k.split(':')[-1]) for n, r in res.items() for k in r['equal'])
    want = sorted(a.expect_equal)
    for n, r in sorted(res.items()):
        print('%-22s box %s um: %d kit cells, %d XORed in full, %d differ by box; equal to: %s%s' % (
            n, r['box_um'], len(kit), r['xored'], r['by_box'], ', '.join(r['equal']) or 'none',
            '' if not r['nearest'] else '; nearest %s (XOR %.3f um2)' % tuple(r['nearest'])))
    print('%d apstep cells x %d kit cells in %.1f s (reading %.1f s)' % (len(ours), len(kit), t_all, t_read))
    if a.json:
        with open(a.json, 'w') as f:
            json.dump({'results': res, 'kit_cells': len(kit), 'seconds': t_all}, f, indent=2, sort_keys=True)
    if want:
        ok = found == want
        print('%s  equal pairs found %s, expected %s' % ('PASS' if ok else 'FAIL', found, want))
    else:
        ok = not found
        print('%s  no apstep cell equals a kit cell on %s%s' % ('PASS' if ok else 'FAIL', ', '.join(LAYERS),
                                                                  '' if ok else ': ' + ', '.join(found)))
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
