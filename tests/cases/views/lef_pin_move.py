#!/usr/bin/python3
"""Move one pin of a LEF macro off the shape the layout draws for it.

    lef_pin_move.py IN.lef OUT.lef --pin A [--dx 2.0] [--dy 0]

Shifts every RECT of PIN's PORT by (dx, dy) um (default 2 um along x: four routing
tracks, onto metal of no pin). Error if the pin or a RECT is missing. Expected:
check_lef.py reports the pin rect is not a labelled GDS pin shape (and the byte
comparison with the regenerated LEF fails).
"""
import argparse
import re
import sys


def fmt(v):
    s = ('%.3f' % v).rstrip('0').rstrip('.')
    return '0' if s in ('-0', '') else s


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[1])
    ap.add_argument('inp')
    ap.add_argument('out')
    ap.add_argument('--pin', required=True)
    ap.add_argument('--dx', type=float, default=2.0)
    ap.add_argument('--dy', type=float, default=0.0)
    a = ap.parse_args()
    lines = open(a.inp).read().split('\n')
    inside, moved = False, 0
    for i, line in enumerate(lines):
        s = line.strip()
        if s == 'PIN %s' % a.pin:
            inside = True
        elif s == 'END %s' % a.pin:
            inside = False
        elif inside and s.startswith('RECT '):
            m = re.match(r'^(\s*)RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;', line)
            x0, y0, x1, y1 = (float(v) for v in m.group(2, 3, 4, 5))
            lines[i] = '%sRECT %s %s %s %s ;' % (m.group(1), fmt(x0 + a.dx), fmt(y0 + a.dy), fmt(x1 + a.dx),
                                                 fmt(y1 + a.dy))
            moved += 1
    if not moved:
        print('lef_pin_move.py: no RECT of PIN %s in %s' % (a.pin, a.inp), file=sys.stderr)
        return 2
    open(a.out, 'w').write('\n'.join(lines))
    print('moved %d rect(s) of pin %s by (%g, %g) um -> %s' % (moved, a.pin, a.dx, a.dy, a.out))
    return 0


if __name__ == '__main__':
    sys.exit(main())
