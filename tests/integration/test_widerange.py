#!/usr/bin/python3
"""The wide-range row cells (a VDDL pin; flow/spice/rowcells.py shift 'wide') work where
reports/widerange_study.md says they do, on their extracted layout (Magic, parasitic C):

  - they switch (ls_bench's verdict: both edges within a quarter period, X at both rails)
    at VDDL 0.40 V in every corner of widerange_study.CORNERS (tt/ss/ff of the kit's 1.2 V
    and 1.5 V families) and at VDDL 1.32 V above the slow corner's VDD (1.08 V) and at the
    fast 1.5 V corner (1.65 V), the ends of the studied range;
  - the power-sequencing bench (VDDL off, ramped, floating while VDD is on; tt, ss, ff)
    gives X at the study's stated levels, the ones the power-aware Verilog model states
    (X = 0 before VDDL first comes up and while it floats, X = A while it is on, X kept
    after it goes down); its current bounds are targets (reports/targets/widerange.json),
    not this test's;
  - a damaged copy of the first cell's extracted netlist, its pull-down MN2 (the NMOS whose
    gate is A and whose drain is not AB) a quarter as wide, fails the switching check
    (the keeper wins at VDDL 0.4 V): the check is not vacuous.

    test_widerange.py --builder B --out DIR [-j N]
Prints PASS/FAIL lines and 'N passed, N failed'; exit 1 on any failure. The full grid, the
Monte Carlo and the candidates belong to `make widerange-study`, not to this test.
"""
import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.spice import ls_bench  # noqa: E402
from flow.spice import rowcells  # noqa: E402
from measure import widerange_study as wr  # noqa: E402

passed, failed = [], []


def report(ok, what, detail=''):
    (passed if ok else failed).append(what)
    print('%s %s' % ('PASS' if ok else 'FAIL', what), flush=True)
    if detail and not ok:
        print('      %s' % detail)


def points():
    """(corner, temp, VDD, VDDL): VDDL 0.40 V at every corner; 1.32 V at ss 1.08 V and ff 1.65 V."""
    pts = [(c, t, v, 0.40) for c, t, v in wr.CORNERS]
    pts += [(c, t, v, 1.32) for c, t, v in wr.CORNERS if (c, v) in (('ss', 1.08), ('ff', 1.65))]
    return pts


def switching(netlist, cell, work, ex):
    futs = [((c, t, v, vl), ex.submit(wr.bench, netlist, cell, work, '%s_%s_%g_%g' % (cell, c, v, vl), c, t, vl, v))
            for c, t, v, vl in points()]
    return {k: f.result() for k, f in futs}


def weaken_mn2(netlist, cell, dst, factor=0.25):
    """The extracted netlist with MN2 (the NMOS gated by A whose drain is not the input
    inverter's output) `factor` as wide. Returns the device's instance name."""
    lines = ls_bench.read_logical_lines(netlist)
    cand = []
    for i, l in enumerate(lines):
        t = l.split()
        if t[0][0] in 'Xx' and len(t) > 5 and t[5] == 'sg13_lv_nmos' and t[2] == 'A':
            w = re.search(r'\bw=([0-9.]+)u', l)
            cand.append((float(w.group(1)) if w else 0.0, i, t[0]))
    if len(cand) < 2:
        raise RuntimeError('%s: expected two NMOS gated by A, found %d' % (netlist, len(cand)))
    w, i, name = max(cand)       # MN2 is the wide one (1 um against MNI's 0.3 um)
    lines[i] = re.sub(r'\bw=([0-9.]+)u', 'w=%gu' % (w * factor), lines[i])
    with open(dst, 'w') as f:
        f.write('\n'.join(lines) + '\n.end\n')
    return name


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--builder', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('-j', type=int, default=2)
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    shutil.rmtree(out, ignore_errors=True)
    cells = list(rowcells.cells(shifts=('wide',)))
    report(bool(cells), 'cells/ holds wide-range cells (a VDDL pin): %s' % ', '.join(cells))
    with ThreadPoolExecutor(max_workers=a.j) as ex:
        preps = {}
        for c in cells:
            try:
                preps[c] = rowcells.prepare(c, os.path.join(out, 'cells'), a.builder)
            except rowcells.CellError as e:
                report(False, '%s builds and extracts' % c, str(e))
        for c, p in preps.items():
            res = switching(p['netlist'], c, os.path.join(out, 'bench'), ex)
            bad = ['%s %g C VDD %.2f VDDL %.2f' % k for k, m in res.items() if not m['functional']]
            report(not bad, '%s switches at %d points (VDDL 0.40 V at tt/ss/ff x VDD 1.2/1.5 V families, VDDL 1.32 V '
                   'at ss 1.08 V and ff 1.65 V)' % (c, len(res)), 'fails at: ' + '; '.join(bad))
            seq = wr.sequencing(p['netlist'], c, os.path.join(out, 'seq'), ex)
            bad = ['%s (X before / floating / on / after: %s)' % (k, s['x']) for k, s in seq.items() if not s['x_ok']]
            report(not bad, '%s power sequencing: X = 0 before VDDL comes up and while it floats, X = A while on, '
                   'X kept after it goes down (%d cases: tt/ss/ff, A = 0 and A = VDDL)' % (c, len(seq)),
                   '; '.join(bad))
        if preps:
            c, p = next(iter(preps.items()))
            dmg = os.path.join(out, 'damaged', c + '.spice')
            os.makedirs(os.path.dirname(dmg), exist_ok=True)
            dev = weaken_mn2(p['netlist'], c, dmg)
            res = switching(dmg, c, os.path.join(out, 'bench_damaged'), ex)
            fails = [k for k, m in res.items() if not m['functional']]
            report(bool(fails), 'damaged %s (%s, the pull-down of Z, a quarter as wide) fails the switching check '
                   '(at %d of %d points)' % (c, dev, len(fails), len(res)))
    print('%d passed, %d failed' % (len(passed), len(failed)))
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
