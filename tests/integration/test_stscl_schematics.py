#!/usr/bin/python3
"""Lab 7's hand-drawn xschem schematics equal their hand-written CDL (as
test_rowcell_schematics.py checks the library row cells; its functions, reused).

    test_stscl_schematics.py [--out DIR]

For apstep_stscl_buf and apstep_stscl_dly (labs/lab7_current_mode/cells/<cell>/):
xschem netlists <cell>.sch with the kit's xschemrc; compare_netlists.py finds the same
devices (model, W, L, fingers) on the same nets as <cell>.cdl; the schematic's and the
symbol's pins are the CDL's ports with its *.PININFO directions; two damaged copies (the
first transistor's gate on another net; its width doubled) must compare unequal.
Prints PASS/FAIL lines and 'N passed, N failed'; exit 1 on any failure.
"""
import argparse
import os
import subprocess
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, HERE)
import test_rowcell_schematics as rs  # noqa: E402

CELLS = os.path.join(REPO, 'labs', 'lab7_current_mode', 'cells')


def cdl_ports(cdl):
    ports, dirs = None, {}
    for line in open(cdl):
        t = line.split()
        if t and t[0].upper() == '.SUBCKT':
            ports = t[2:]
        elif t and t[0].upper() == '*.PININFO':
            dirs = dict(x.split(':') for x in t[1:])
    return ports, dirs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'integration', 'stscl_schematics'))
    a = ap.parse_args()
    results = []

    def rec(name, ok, why=''):
        results.append((name, ok))
        print('%s %s%s' % ('PASS' if ok else 'FAIL', name, '' if ok or not why else ': ' + why), flush=True)

    for cell in ('apstep_stscl_buf', 'apstep_stscl_dly'):
        folder = os.path.join(CELLS, cell)
        cdl, sch, sym = (os.path.join(folder, cell + e) for e in ('.cdl', '.sch', '.sym'))
        if not all(os.path.isfile(p) for p in (cdl, sch, sym)):
            rec('%s: CDL, schematic and symbol present' % cell, False)
            continue
        out_dir = os.path.join(a.out, cell)
        try:
            got = rs.netlist(sch, out_dir, cell + '.sch.spice')
        except (RuntimeError, subprocess.TimeoutExpired) as e:
            rec('%s: xschem netlists the schematic' % cell, False, str(e))
            continue
        rc, text = rs.compare(cdl, got)
        rec('%s: schematic == CDL (devices, W, L, nets)' % cell, rc == 0, text.strip()[-1500:])
        ports, dirs = cdl_ports(cdl)
        want = {p: rs.DIRS.get(dirs.get(p, ''), '?') for p in ports}
        sports, kinds = rs.sch_pins(got)
        rec('%s: schematic pins == CDL ports and PININFO' % cell,
            sports is not None and sorted(sports) == sorted(ports) and kinds == want,
            'schematic %s %s, CDL %s' % (sports, kinds, want))
        sp = rs.sym_pins(sym)
        rec('%s: symbol pins == CDL ports and PININFO' % cell, sp == want, 'symbol %s, CDL %s' % (sp, want))
        dmg = rs.damaged(open(sch).read())
        rec('%s: damaged copies made' % cell, len(dmg) == 2, 'made %d of 2' % len(dmg))
        for i, (what, t) in enumerate(dmg):
            dsch = os.path.join(out_dir, 'damaged%d_%s.sch' % (i, cell))
            with open(dsch, 'w') as f:
                f.write(t)
            try:
                rc, text = rs.compare(cdl, rs.netlist(dsch, out_dir, 'damaged%d.spice' % i))
            except (RuntimeError, subprocess.TimeoutExpired) as e:
                rc, text = 0, str(e)
            rec('%s: damaged schematic (%s) caught' % (cell, what), rc == 1, text.strip()[-600:])
    nf = sum(1 for _, ok in results if not ok)
    print('%d passed, %d failed' % (len(results) - nf, nf))
    return 1 if nf else 0


if __name__ == '__main__':
    sys.exit(main())
