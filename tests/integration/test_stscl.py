#!/usr/bin/python3
"""Lab 7 (issue 12): the STSCL buffer on its Magic-extracted netlist, by flow/spice/stscl.py.

    test_stscl.py --case swing|dc|bulk_vdd|no_tail --builder BUILD/apstep-build --out DIR

swing     the landing check (handout target 1): a line of 5 buffers at 100 pA..10 nA (5
          points) at tt, ss, ff; every stage 2..5 swings 4 n kT/q (n = 1.5) .. 400 mV.
dc        the stated DC test (target 3): high outputs within 10 % of VSW_SET of VDD, the
          line's supply current 6 ISS +-25 %, both input states, every point.
bulk_vdd  must fail: the source with load MP2's bulk (and its NWell and tap) on VDD
          instead of its drain X; passes only if the swing check reports violations.
no_tail   must fail: the source with the tail stack (chain TC, MNT1..6) removed; passes
          only if the swing check and the DC test both report violations.
restore   target 2: the line driven by half the swing (125 mV); stage 5 meets the swing
          window and is within 10 % of stage 4, every corner and ISS.
dly       targets 6-8 on the extracted delay cell (line of 5, common VC, VC in 20 mV steps
          over the VC that gives the tail-current range): delay strictly decreasing and
          ln(delay) within 10 % of a straight line at tt; swing >= 4 n kT/q at tt, ss, ff;
          swing change across the range <= 150 mV at tt, ss, ff.
delay     target 4: the buffer line's transient at every corner and ISS; tpd per stage
          (stages 3 -> 4, 50 % of the differential output) measured at every point (a
          bench that finds no crossing fails), tpd * ISS within a factor 2 across ISS at
          each corner, tpd <= 1 us at tt, 1 nA.
Prints the violations; exit 0 when the case's expectation holds.
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.spice import stscl  # noqa: E402


def damaged(case, out):
    """The damaged source (tests/cases/grader/stscl_damage.py, shared with the grader's tests)."""
    sys.path.insert(0, os.path.join(ROOT, 'tests', 'cases', 'grader'))
    import stscl_damage
    try:
        new = stscl_damage.damage_symlay(case, open(stscl.source_of(stscl.BUF)).read())
    except stscl_damage.DamageError as e:
        raise SystemExit('test_stscl: %s' % e)
    d = os.path.join(out, 'src_' + case)
    os.makedirs(d, exist_ok=True)
    p = os.path.join(d, stscl.BUF + '.symlay')
    with open(p, 'w') as f:
        f.write(new)
    return p


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--case', required=True, choices=('swing', 'dc', 'restore', 'dly', 'delay', 'bulk_vdd', 'no_tail'))
    ap.add_argument('--builder', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('-j', '--jobs', type=int, default=4)
    a = ap.parse_args()
    if a.case == 'dly':
        net = stscl.build_extract(stscl.source_of(stscl.DLY), os.path.join(a.out, 'cell'), a.builder, cell=stscl.DLY)
        summary, v = stscl.dly_evaluate(stscl.dly_sweep(net, a.out, jobs=a.jobs))
        for c, s in summary.items():
            print(c, {k: (round(x, 4) if isinstance(x, float) else x) for k, x in s.items()})
        for x in v:
            print('  ' + x)
        print('%s  delay cell targets 6-8 (%d violation(s))' % ('PASS' if not v else 'FAIL', len(v)))
        return 0 if not v else 1
    if a.case == 'delay':
        net = stscl.build_extract(stscl.source_of(stscl.BUF), os.path.join(a.out, 'cell'), a.builder, cell=stscl.BUF)
        tp, v = stscl.delay_check(net, stscl.BUF, a.out, jobs=a.jobs)
        for (c, i), t in sorted(tp.items()):
            print('%s %8s tpd/stage %s (rise %s, fall %s), tpd*ISS %s' % (
                c, stscl.si(i, 'A'), stscl.si(t['tpd'], 's'), stscl.si(t['tpd_rise'], 's'),
                stscl.si(t['tpd_fall'], 's'), '%.3g C' % (t['tpd'] * i) if t['tpd'] else 'n/a'))
        for x in v:
            print('  ' + x)
        print('%s  buffer delay per tail current, target 4 (%d violation(s))' % ('PASS' if not v else 'FAIL', len(v)))
        return 0 if not v else 1
    if a.case == 'restore':
        net = stscl.build_extract(stscl.source_of(stscl.BUF), os.path.join(a.out, 'cell'), a.builder, cell=stscl.BUF)
        rows, v = stscl.restore_check(net, stscl.BUF, a.out, jobs=a.jobs)
        for r in rows:
            print('%s %8s half drive, swing stage 1..5: %s mV' % (r['corner'], stscl.si(r['iss'], 'A'),
                  ' '.join('%.1f' % (s * 1e3) for s in r['swings'][:stscl.LINE])))
        for x in v:
            print('  ' + x)
        print('%s  half-swing drive restored by stage 5 (%d violation(s))' % ('PASS' if not v else 'FAIL', len(v)))
        return 0 if not v else 1
    src = stscl.source_of(stscl.BUF) if a.case in ('swing', 'dc') else damaged(a.case, a.out)
    net = stscl.build_extract(src, os.path.join(a.out, 'cell'), a.builder, cell=stscl.BUF)
    rows, vs = stscl.swing_check(net, stscl.BUF, a.out, jobs=a.jobs)
    vd = stscl.dc_check(rows)
    for r in rows:
        print('%s %8s floor %.1f mV, swing stage 1..5: %s mV, I(line) %s' % (
            r['corner'], stscl.si(r['iss'], 'A'), r['floor'] * 1e3,
            ' '.join('%.1f' % (s * 1e3) for s in r['swings'][:stscl.LINE]), stscl.si(r['dc']['i_line'], 'A')))
    if a.case == 'swing':
        ok, v = not vs, vs
    elif a.case == 'dc':
        ok, v = not vd, vd
    elif a.case == 'bulk_vdd':
        ok, v = bool(vs), vs
    else:
        ok, v = bool(vs) and bool(vd), vs + vd
    for x in v[:40]:
        print('  ' + x)
    print('%s  %s (%d violation(s))' % ('PASS' if ok else 'FAIL', {
        'swing': 'every stage swings 4 n kT/q .. 400 mV at every corner and ISS',
        'dc': 'the stated DC test holds at every corner and ISS',
        'bulk_vdd': 'a load with its bulk on VDD is caught by the swing check',
        'no_tail': 'the buffer without its tail is caught by the swing check and the DC test'}[a.case], len(v)))
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main())
