#!/usr/bin/python3
"""The HBT current-mode cells (issue 23) at schematic level: their views agree, the bench holds
its stated checks, and damaged netlists are caught.

    test_hbt.py --case schematic|bench|damage [--out DIR]

schematic  cells/apstep_cml_buf and cells/apstep_cml2cmos: xschem's netlist of the hand-drawn
           .sch has the CDL's devices (npn13G2 with its emitter, rppd w/l/body, MOS W/L) on the
           same nets; the schematic's and the symbol's pins are the CDL's ports with its
           *.PININFO directions; two damaged schematic copies (the first transistor's gate or
           base on VSS; the first device twice as wide) must compare unequal.
bench      flow/spice/cml.py on the CDL at tt, ss and ff: the buffer's stated swing (300 mV
           +/- 10 %) in both states and a line of four that propagates (delay per stage
           measured); apstep_cml2cmos at the stated rate (tt 4, ss 2, ff 4 GHz): Y rail to rail,
           duty 50 +/- 5 %, Y follows INP.
damage     must fail, each caught by the check that exists for it: buffer: the tail source
           removed (swing), a load resistor shorted (swing), an emitter of another size (the
           bench refuses an npn13G2 that is not the kit's 0.07 x 0.90 um device);
           apstep_cml2cmos: output PMOS removed (rail to rail), the first inverter's threshold
           moved (duty), INP and INN swapped (Y follows INP). At tt.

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


def check_schematic(cell, out, rec):
    """xschem's netlist of cells/<cell>/<cell>.sch == the CDL; pins == ports and PININFO; two
    damaged copies (the first device's gate or base label on VSS, its width doubled) differ."""
    cdl = cml.cell_cdl(cell)
    folder = os.path.dirname(cdl)
    sch, sym = os.path.join(folder, cell + '.sch'), os.path.join(folder, cell + '.sym')
    if not all(os.path.isfile(p) for p in (sch, sym)):
        rec('%s: schematic and symbol present' % cell, False)
        return
    want_dev = cml.merge_mos(cml.devices(cdl, cell))
    got = rs.netlist(sch, out, cell + '.sch.spice')
    got_dev = cml.merge_mos(cml.devices(got, cell))
    rec('%s: schematic == CDL (npn13G2, rppd, MOS; sizes and nets)' % cell, got_dev == want_dev,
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
    rec('%s: schematic pins == CDL ports and PININFO' % cell, sp is not None and sorted(sp) == sorted(ports)
        and kinds == want, 'schematic %s %s, CDL %s' % (sp, kinds, want))
    rec('%s: symbol pins == CDL ports and PININFO' % cell, rs.sym_pins(sym) == want,
        'symbol %s, CDL %s' % (rs.sym_pins(sym), want))
    text = open(sch).read()
    damaged = []
    devs = list(re.finditer(r'^C \{sg13g2_pr/\w+\.sym\} (-?\d+) (-?\d+) 0 0 \{name=(\w+)\n(.*?)^\}', text, re.M | re.S))
    for dev in devs:
        x, y, name = int(dev.group(1)), int(dev.group(2)), dev.group(3)
        # a gate (base) wire ends at (x - 60, y) with a lab_pin there; resistors have none
        g = re.search(r'^(C \{lab_pin\.sym\} %d %d 0 0 \{name=l\d+ sig_type=std_logic lab=)(\w+)\}$' % (x - 60, y),
                      text, re.M)
        if g and g.group(2) != 'VSS':
            t = text[:g.start()] + g.group(1) + 'VSS}' + text[g.end():]
            t = t.replace('N %d %d %d %d {lab=%s}' % (x - 20, y, x - 60, y, g.group(2)),
                          'N %d %d %d %d {lab=VSS}' % (x - 20, y, x - 60, y))
            damaged.append(('%s gate/base on VSS' % name, t))
            break
    if devs:
        dev = devs[0]
        w = re.search(r'^w=([\d.e+-]+)(u?)$', dev.group(4), re.M)
        if w:
            body = dev.group(0).replace(w.group(0), 'w=%g%s' % (2 * float(w.group(1)), w.group(2)), 1)
            damaged.append(('%s twice as wide' % dev.group(3), text.replace(dev.group(0), body, 1)))
    rec('%s: damaged schematic copies made' % cell, len(damaged) == 2, 'made %d of 2' % len(damaged))
    for i, (what, t) in enumerate(damaged):
        d = os.path.join(out, 'damaged%d' % i)     # xschem names the subckt after the file
        os.makedirs(d, exist_ok=True)
        p = os.path.join(d, cell + '.sch')
        with open(p, 'w') as f:
            f.write(t)
        dd = cml.merge_mos(cml.devices(rs.netlist(p, d, cell + '.spice'), cell))
        rec('%s: damaged schematic (%s) != CDL' % (cell, what), dd != want_dev)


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
        for cell in (cml.BUF, cml.C2C):
            check_schematic(cell, os.path.join(out, cell), rec)
    elif a.case == 'bench':
        for corner in cml.CORNERS:
            r = cml.buffer_bench(cdl, corner, out)
            bad = cml.buffer_violations(r)
            rec('%s %s: swing %s/%s mV within 300 mV +/- 10 %%, line of %d propagates (tpd %s/%s ps)'
                % (CELL, corner, cml._mv(r['swing_hi']), cml._mv(r['swing_lo']), cml.LINE,
                   cml._ps(r['tpd_r']), cml._ps(r['tpd_f'])), not bad, '; '.join(bad))
            q = cml.c2c_bench(cdl, cml.cell_cdl(cml.C2C), corner, out)
            bad = cml.c2c_violations(q)
            rec('%s %s at %.0f GHz: Y rail to rail (%.3f..%.3f V), duty %s within 50 +/- 5 %%, Y follows INP'
                % (cml.C2C, corner, q['freq'] / 1e9, q['y_min'] or 0, q['y_max'] or 0,
                   '-' if q['duty'] is None else '%.1f %%' % (100 * q['duty'])), not bad, '; '.join(bad))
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
        c2c = cml.cell_cdl(cml.C2C)
        text = open(c2c).read()
        cases = [('output PMOS MI2P removed', re.sub(r'^MI2P .*\n', '', text, flags=re.M), 'rail to rail'),
                 ('MI1 threshold moved (PMOS 1.5 -> 6 um)',
                  re.sub(r'^(MI1P .* w=)1\.5u', r'\g<1>6u', text, flags=re.M), 'duty'),
                 ('INP and INN swapped at the source followers',
                  re.sub(r'^(MSFP VDD )INP', r'\1INX', re.sub(r'^(MSFN VDD )INN', r'\1INP', text, flags=re.M),
                         flags=re.M).replace('MSFP VDD INX', 'MSFP VDD INN'), 'Y follows INP')]
        for what, t, caught_by in cases:
            if t == text:
                rec('damage "%s" applied' % what, False, 'the CDL did not change')
                continue
            d = os.path.join(out, re.sub(r'\W+', '_', what))
            os.makedirs(d, exist_ok=True)
            p = os.path.join(d, cml.C2C + '.cdl')
            with open(p, 'w') as f:
                f.write(t)
            q = cml.c2c_bench(cdl, p, 'tt', d)
            bad = cml.c2c_violations(q)
            key = {'rail to rail': 'rail to rail', 'duty': 'duty', 'Y follows INP': 'follow INP'}[caught_by]
            rec('damage "%s" caught by the %s check' % (what, caught_by), any(key in b for b in bad),
                'violations: %s' % ('; '.join(bad) or 'none'))
    n_fail = sum(1 for _, ok in results if not ok)
    print('%d passed, %d failed' % (len(results) - n_fail, n_fail))
    return 1 if n_fail else 0


if __name__ == '__main__':
    sys.exit(main())
