#!/usr/bin/python3
"""The device voltage (stress) check of every row cell, and the damage it exists for.

    test_stress.py --builder BUILD/apstep-build [--out DIR] [-j N] [--targets FILE]

(--targets: another copy of the list, e.g. one with a row changed, to see this test fail.)

1. Every row cell (flow/spice/rowcells.py: the folders cells/*/, so a new cell joins by
   its folder) is built, extracted by Magic with parasitic C and checked by
   flow/spice/stress.py at ff (1.32 / 3.6 V, -40 C): ls_bench's DC sweeps and transient
   and power_seq's sequence and floating point (every input case; isolation released and
   asserted), every terminal pair of every MOS device. A cell that cannot be checked fails.
   Each cell's verdict, per oxide, must be what reports/targets/stress.json (written by
   `make stress-report`) says: a cell listed as meeting its limit must meet it here; a cell
   listed as not yet meeting it must still be over (else the list is stale: regenerate it).
   The committed list is where a figure not yet met lives; this test keeps it true.
2. Damaged copies of apstep_lsup_1's extracted netlist (tests/cases/damage/thin_on_iovdd.py):
   its thin input NMOS with the drain on IOVDD, and its input inverter moved to IOVDD (the
   thin PMOS's source and bulk). Each must fail the check on the damaged device, with a
   message naming the device, the terminal pair, the voltage and the time, the voltage at
   least 3.0 V (it sits across IOVDD), where the undamaged netlist's same device stays
   below 1.5 V: the check catches the damage, not what the cell already shows.
Prints PASS/FAIL lines and 'N passed, N failed'; exit 1 on any failure.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, REPO)
from flow.spice import rowcells, stress  # noqa: E402

DAMAGE = os.path.join(REPO, 'tests', 'cases', 'damage', 'thin_on_iovdd.py')
TARGETS = os.path.join(REPO, 'reports', 'targets', 'stress.json')
DAMAGE_CELL = 'apstep_lsup_1'
results = []


def rec(name, ok, why=''):
    results.append(ok)
    print('%s %s%s' % ('PASS' if ok else 'FAIL', name, '' if ok or not why else ': ' + why), flush=True)


def summary(r, ox):
    w = stress.worst_of(r, ox)
    if w is None:
        return 'no %s-oxide device' % ox
    return '%s %s %s %.3f V (limit %.2f V, %s, %s)' % (ox, w['device'], w['worst'], w['worst_V'], w['limit_V'],
                                                      w['worst_bench'], w['worst_at'])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--builder', default=None)
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'integration', 'stress'))
    ap.add_argument('-j', type=int, default=2)
    ap.add_argument('--targets', default=TARGETS)
    a = ap.parse_args()
    _, bench = rowcells.kit_bench()
    try:
        listed = {t['item']: t for t in json.load(open(a.targets))}
    except (OSError, ValueError) as e:
        rec('the committed targets list %s reads' % a.targets, False, str(e))
        listed = {}
    cells = list(rowcells.cells())
    rec('row cells found under cells/ (%d)' % len(cells), bool(cells), 'none')

    def one(cell):
        ci = rowcells.prepare(cell, os.path.join(a.out, 'cells'), a.builder)
        return ci, stress.check_netlist(ci, ci['netlist'], a.out, bench)
    checked = {}
    with ThreadPoolExecutor(max_workers=a.j) as ex:
        futs = [(c, ex.submit(one, c)) for c in cells]
        for c, f in futs:
            try:
                checked[c] = f.result()
            except Exception as e:   # any cell the check cannot take is a failure, named
                rec('%s: checked' % c, False, '%s: %s' % (type(e).__name__, e))
    for c, (ci, r) in checked.items():
        n_seq = len((False, True) if ci['iso'] else (False,)) * 2
        want_benches = 3 + 2 * n_seq
        full = (len(r['benches']) == want_benches and r['devices']
                and all(len(d['max_abs_V']) == len(stress.PAIRS) for d in r['devices']))
        rec('%s: %d devices, %d terminal pairs each, on %d bench analyses at ff'
            % (c, len(r['devices']), len(stress.PAIRS), len(r['benches'])), bool(full),
            'expected %d analyses, got %s' % (want_benches, r['benches']))
        for ox, item in stress.target_items(c).items():
            over = [d for d in r['devices'] if d['oxide'] == ox and d['over']]
            t = listed.get(item)
            if t is None:
                rec('%s: %s listed in reports/targets/stress.json' % (c, ox), False,
                    'no row "%s": run make stress-report' % item)
                continue
            ok = t['met'] == (not over)
            rec('%s: %s as listed (%s): %s' % (c, ox, 'met' if t['met'] else 'not yet met', summary(r, ox)), ok,
                ('now over its limit: %s' % stress.describe(over[0])) if over else
                'now within its limit while the list says not met: regenerate it (make stress-report)')

    # --- the damage the check exists for
    if DAMAGE_CELL not in checked:
        rec('%s checked, for its damaged copies' % DAMAGE_CELL, False, 'not among the checked cells')
    else:
        ci, clean = checked[DAMAGE_CELL]
        for mode in ('drain', 'inverter'):
            dmg = os.path.join(a.out, 'cells', DAMAGE_CELL, 'ext', '%s.thin_on_iovdd_%s.spice' % (DAMAGE_CELL, mode))
            p = subprocess.run([sys.executable, DAMAGE, ci['netlist'], dmg, '--cell', DAMAGE_CELL, '--mode', mode],
                               capture_output=True, text=True)
            rec('%s: damaged copy (%s) made: %s' % (DAMAGE_CELL, mode, p.stdout.strip()), p.returncode == 0,
                p.stderr.strip())
            if p.returncode != 0:
                continue
            dev = json.loads(p.stdout)['device']
            r = stress.check_netlist(ci, dmg, a.out, bench, tag='%s_damaged_%s' % (DAMAGE_CELL, mode))
            lines = [v for v in r['violations'] if v.startswith(dev + ' ')]
            row = next(d for d in r['devices'] if d['device'] == dev)
            before = next(d for d in clean['devices'] if d['device'] == dev)
            named = bool(lines) and re.search(r'sees \|V(gs|gd|gb|ds|db|sb)\| = \d+\.\d+ V > 1\.32 V .* at (t = |DC|'
                                              r'operating)', lines[0])
            rec('%s (%s): %s is caught: %s' % (DAMAGE_CELL, mode, dev, lines[0] if lines else 'no violation'),
                bool(named) and not r['passed'] and row['worst_V'] >= 3.0 and before['worst_V'] < 1.5,
                'worst %.3f V damaged, %.3f V undamaged' % (row['worst_V'], before['worst_V']))
    nf = results.count(False)
    print('%d passed, %d failed' % (len(results) - nf, nf))
    return 1 if nf else 0


if __name__ == '__main__':
    sys.exit(main())
