#!/usr/bin/python3
"""Put a thin-oxide device of an up shifter's extracted netlist across IOVDD.

    thin_on_iovdd.py IN.spice OUT.spice --cell C --mode drain|inverter [--input A] [--supply VDD] [--to IOVDD]

The input inverter is the pair of thin-oxide devices (sg13_lv_nmos / sg13_lv_pmos)
whose gate is the input port (--input, default A). Modes:
  drain     its NMOS gets its drain on IOVDD (the netlist's node --to): a thin NMOS from
            IOVDD to VSS, |Vds| = IOVDD whenever it is off.
  inverter  its PMOS gets its source and bulk on IOVDD instead of VDD (--supply): the
            inverter moved to the 3.3 V supply, its output swinging to IOVDD.
Only that one device line changes; every other line of the netlist is kept as it is.
Prints a JSON line {"damage", "device", "model", "was", "now"}. A clear error (exit 2)
when the netlist has no such subckt, or not exactly one device of that kind.
"""
import argparse
import json
import sys

sys.dont_write_bytecode = True


def fail(msg):
    print('thin_on_iovdd.py: error: %s' % msg, file=sys.stderr)
    sys.exit(2)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('netlist')
    ap.add_argument('out')
    ap.add_argument('--cell', required=True)
    ap.add_argument('--mode', required=True, choices=('drain', 'inverter'))
    ap.add_argument('--input', default='A')
    ap.add_argument('--supply', default='VDD')
    ap.add_argument('--to', default='IOVDD')
    a = ap.parse_args()
    try:
        lines = open(a.netlist).read().split('\n')
    except OSError as e:
        fail('cannot read %s: %s' % (a.netlist, e))
    model = 'sg13_lv_nmos' if a.mode == 'drain' else 'sg13_lv_pmos'
    inside, hits = False, []
    for i, ln in enumerate(lines):
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == '.subckt':
            inside = len(t) > 1 and t[1] == a.cell
        elif t[0].lower().startswith('.ends'):
            inside = False
        elif inside and t[0][0] in 'Xx' and len(t) >= 6 and t[5] == model and t[2] == a.input:
            hits.append(i)
    if len(hits) != 1:
        fail('%s: %d %s devices with the gate on %s in subckt %s (need exactly one)'
             % (a.netlist, len(hits), model, a.input, a.cell))
    i = hits[0]
    t = lines[i].split()
    was = ' '.join(t[1:5])
    if a.mode == 'drain':
        t[1] = a.to
    else:
        if t[3] != a.supply:
            fail('%s: %s has its source on %s, not %s' % (a.netlist, t[0], t[3], a.supply))
        t[3] = a.to
        t[4] = a.to
    lines[i] = ' '.join(t)
    with open(a.out, 'w') as f:
        f.write('\n'.join(lines))
    print(json.dumps({'damage': 'thin_on_iovdd', 'mode': a.mode, 'device': t[0], 'model': model,
                      'was': was, 'now': ' '.join(t[1:5])}))
    return 0


if __name__ == '__main__':
    sys.exit(main())
