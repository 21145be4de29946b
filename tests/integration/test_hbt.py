#!/usr/bin/python3
"""The HBT current-mode cells (issue 23) at schematic level: their views agree, the bench holds
its stated checks, and damaged netlists are caught.

    test_hbt.py --case schematic|bench|damage [--out DIR]

schematic  cells/apstep_cml_buf: xschem's netlist of the hand-drawn .sch has the CDL's devices
           (npn13G2 with its emitter, rppd w/l/body, MOS W/L) on the same nets; the schematic's
           and the symbol's pins are the CDL's ports with its *.PININFO directions; two damaged
           schematic copies (Q1's base on VSS; R1 twice as wide) must compare unequal.
bench      flow/spice/cml.py on the CDL at tt, ss and ff: the stated swing (300 mV +/- 10 %) in
           both states and a line of four that propagates (a delay per stage is measured).
damage     must fail, each caught by the check that exists for it: the tail source removed
           (swing), a load resistor shorted (swing), an emitter of another size (the bench
           refuses an npn13G2 that is not the kit's 0.07 x 0.90 um device).

No layout exists (reports/hbt.md): the layout checks of the issue (kit DRC, kit LVS with the
emitter window, the extracted netlist) cannot be tested here; they are unmet rows of
reports/targets/hbt.json, not skipped tests.
Prints PASS/FAIL lines and 'N passed, N failed'; exit 1 on any failure.
"""
import argparse
import os
import re
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, HERE)
sys.path.insert(0, REPO)
import test_rowcell_schematics as rs  # noqa: E402
from flow.spice import cml  # noqa: E402

CELL = cml.BUF


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--case', required=True, choices=('schematic', 'bench', 'damage'))
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'integration', 'hbt'))
    a = ap.parse_args()
    out = os.path.abspath(os.path.join(a.out, a.case))
    os.makedirs(out, exist_ok=True)
    results = []

    def rec(name, ok, why=''):
        results.append((name, ok))
        print('%s %s%s' % ('PASS' if ok else 'FAIL', name, '' if ok or not why else ': ' + why), flush=True)

    cdl = cml.cell_cdl(CELL)
    folder = os.path.dirname(cdl)
    if a.case == 'schematic':
        sch, sym = os.path.join(folder, CELL + '.sch'), os.path.join(folder, CELL + '.sym')
        want_dev = cml.merge_mos(cml.devices(cdl, CELL))
        got = rs.netlist(sch, out, CELL + '.sch.spice')
        got_dev = cml.merge_mos(cml.devices(got, CELL))
        rec('%s: schematic == CDL (npn13G2, rppd, MOS; sizes and nets)' % CELL, got_dev == want_dev,
            'CDL %s\nschematic %s' % (want_dev, got_dev))
        ports, dirs = None, {}
        for line in open(cdl):
            t = line.split()
            if t and t[0].upper() == '.SUBCKT':
                ports = t[2:]
            elif t and t[0].upper() == '*.PININFO':
                dirs = dict(x.split(':') for x in t[1:])
        want = {p: rs.DIRS.get(dirs.get(p, ''), '?') for p in ports}
        sp, kinds = rs.sch_pins(got)
        rec('%s: schematic pins == CDL ports and PININFO' % CELL, sp is not None and sorted(sp) == sorted(ports)
            and kinds == want, 'schematic %s %s, CDL %s' % (sp, kinds, want))
        rec('%s: symbol pins == CDL ports and PININFO' % CELL, rs.sym_pins(sym) == want,
            'symbol %s, CDL %s' % (rs.sym_pins(sym), want))
        text = open(sch).read()
        damaged = []
        base = re.search(r'^(C \{lab_pin\.sym\} 40 -240 0 0 \{name=l\d+ sig_type=std_logic lab=)INP\}$', text, re.M)
        if base:
            damaged.append(('Q1 base on VSS', text[:base.start()] + base.group(1) + 'VSS}' + text[base.end():]))
        r1 = re.search(r'(\{name=R1\nw=)1e-6', text)
        if r1:
            damaged.append(('R1 twice as wide', text[:r1.start()] + r1.group(1) + '2e-6' + text[r1.end():]))
        rec('%s: damaged schematic copies made' % CELL, len(damaged) == 2, 'made %d of 2' % len(damaged))
        for i, (what, t) in enumerate(damaged):
            d = os.path.join(out, 'damaged%d' % i)     # xschem names the subckt after the file
            os.makedirs(d, exist_ok=True)
            p = os.path.join(d, CELL + '.sch')
            with open(p, 'w') as f:
                f.write(t)
            dev = cml.merge_mos(cml.devices(rs.netlist(p, d, CELL + '.spice'), CELL))
            rec('%s: damaged schematic (%s) != CDL' % (CELL, what), dev != want_dev)
    elif a.case == 'bench':
        for corner in cml.CORNERS:
            r = cml.buffer_bench(cdl, corner, out)
            bad = cml.buffer_violations(r)
            rec('%s %s: swing %s/%s mV within 300 mV +/- 10 %%, line of %d propagates (tpd %s/%s ps)'
                % (CELL, corner, cml._mv(r['swing_hi']), cml._mv(r['swing_lo']), cml.LINE,
                   cml._ps(r['tpd_r']), cml._ps(r['tpd_f'])), not bad, '; '.join(bad))
    else:
        text = open(cdl).read()
        cases = [('tail source removed', re.sub(r'^MNT .*\n', '', text, flags=re.M), 'swing'),
                 ('load R1 shorted', re.sub(r'^R1 (\S+) (\S+) .*$', r'R1S \1 \2 1m', text, flags=re.M), 'swing'),
                 ('Q1 emitter 0.07 x 1.0 um', re.sub(r'^(Q1 .* le=)0\.9u', r'\g<1>1.0u', text, flags=re.M), 'emitter')]
        for what, t, caught_by in cases:
            if t == text:
                rec('damage "%s" applied' % what, False, 'the CDL did not change')
                continue
            p = os.path.join(out, '%s_%s.cdl' % (CELL, re.sub(r'\W+', '_', what)))
            with open(p, 'w') as f:
                f.write(t)
            try:
                r = cml.buffer_bench(p, 'tt', os.path.join(out, re.sub(r'\W+', '_', what)))
                bad = cml.buffer_violations(r)
                rec('damage "%s" caught by the %s check' % (what, caught_by),
                    caught_by == 'swing' and any('swing' in b for b in bad),
                    'violations: %s' % ('; '.join(bad) or 'none'))
            except cml.BenchError as e:
                rec('damage "%s" caught by the %s check' % (what, caught_by),
                    caught_by == 'emitter' and e.code == 'APS-CML-002', str(e))
    n_fail = sum(1 for _, ok in results if not ok)
    print('%d passed, %d failed' % (len(results) - n_fail, n_fail))
    return 1 if n_fail else 0


if __name__ == '__main__':
    sys.exit(main())
