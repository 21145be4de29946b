#!/usr/bin/python3
"""The VDDL sweep and the Monte Carlo runner of issue 10 (measure/studies.py) on one row cell.

    test_studies.py --what edge|mc [--cell apstep_lsup_1] [--builder B] [--out DIR] [-j N]

edge  The cell is built and Magic-extracted (rowcells.prepare); the tt sweep (VDD 1.20 V
      down in 50 mV steps) gives its minimum working VDD. Then, in fresh run folders, the
      bench at that step must work and the bench one step below must fail (the minimum is
      the real edge, not an artefact of the sweep's bookkeeping); 1.20 V itself must work.
      A damaged copy of the netlist (studies.weaken_pulldowns: the latch's thick-oxide
      pull-downs at half their width) must have a minimum working VDD, and a higher one.
      Catches: a sweep that stops early or late, an off-by-one-step minimum, a minimum taken
      from the wrong end, a sweep that does not change VDD, a damage that does not bite.
mc    Monte Carlo runs of the same cell at 1.20 V: the deck loads the kit's statistical
      section (not mos_tt); the same seed gives the same delay to the last digit, other
      seeds give different delays (the draws happen); with mismatch and without, the same
      seed differs (the mismatch models are in); the summary counts every run and its
      failures: a netlist too weak to switch (pull-downs at a tenth of their width) fails every run.
Prints PASS/FAIL lines and exits 1 on any FAIL.
"""
import argparse
import os
import shutil
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from measure import studies  # noqa: E402

RESULTS = []


def rec(name, ok, why=''):
    RESULTS.append(ok)
    print('%s %s%s' % ('PASS' if ok else 'FAIL', name, '' if not why else ': ' + why), flush=True)


def edge(s, out, j):
    pts = studies.sweep(s, 'tt', os.path.join(out, 'sweep'), jobs=j)
    lo, first_fail = studies.min_vdd(pts)
    grid = studies.grid_mv()
    rec('sweep visits every step from 1.20 V down to the floor', [p['mV'] for p in pts] == grid,
        str([p['mV'] for p in pts]))
    rec('sweep changes VDD at each step', all(abs(p['vdd'] - p['mV'] / 1000.0) < 1e-9 for p in pts))
    rec('the cell works at 1.20 V and has a minimum working VDD', lo is not None, 'min %s' % lo)
    rec('some step below fails (the edge is inside the grid)', first_fail is not None, 'first failing %s' % first_fail)
    if lo is None or first_fail is None:
        return None
    rec('the first failing step is one step below the minimum', first_fail == lo - studies.STEP_MV,
        'min %d mV, first failing %d mV' % (lo, first_fail))
    d = os.path.join(out, 'recheck')
    shutil.rmtree(d, ignore_errors=True)
    at = studies.bench(s, 'tt', lo / 1000.0, d, 'at_min')
    below = studies.bench(s, 'tt', (lo - studies.STEP_MV) / 1000.0, d, 'below_min')
    rec('re-simulated at the minimum (%.2f V): works' % (lo / 1000.0), at['functional'] and at['VDD'] == lo / 1000.0,
        'tpd %s / %s' % (at['tpd_rise_s'], at['tpd_fall_s']))
    rec('re-simulated one step below (%.2f V): fails' % ((lo - studies.STEP_MV) / 1000.0), not below['functional'],
        'tpd %s / %s rails_ok %s' % (below['tpd_rise_s'], below['tpd_fall_s'], below['rails_ok']))
    return lo


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--what', choices=('edge', 'mc'), required=True)
    ap.add_argument('--cell', default='apstep_lsup_1')
    ap.add_argument('--builder', default=None)
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'integration', 'studies'))
    ap.add_argument('-j', type=int, default=2)
    a = ap.parse_args()
    out = os.path.abspath(os.path.join(a.out, a.what))
    s = studies.row_subject(a.cell, out, a.builder)
    if a.what == 'edge':
        lo = edge(s, os.path.join(out, 'good'), a.j)
        weak, devs = studies.weaken_pulldowns(s['netlist'], s['subckt'], os.path.join(out, 'weak.spice'), 0.5)
        # both latch nodes' pull-downs (one gated by A, one by the input inverter), however
        # many fingers each is extracted as
        gates = {l.split()[2] for l in studies.ls_bench.read_logical_lines(s['netlist'])
                 if l.split()[0] in devs}
        rec('damage: the latch pull-downs found (%s; gates %s)' % (', '.join(devs), ', '.join(sorted(gates))),
            len(gates) == 2, str(devs))
        sw = dict(s, netlist=weak)
        wpts = studies.sweep(sw, 'tt', os.path.join(out, 'weak'), jobs=a.j)
        wlo, _ = studies.min_vdd(wpts)
        rec('damaged cell (pull-downs at half width) still works at 1.20 V', wlo is not None, 'min %s' % wlo)
        if lo is not None and wlo is not None:
            rec('damaged cell has a higher minimum working VDD', wlo > lo, 'good %d mV, damaged %d mV' % (lo, wlo))
    else:
        d = os.path.join(out, 'mc')
        libs = {k: studies.stat_lib(k, os.path.join(out, 'models')) for k in ('lv', 'hv')}
        pool = studies.mc_pool(libs, a.j)
        try:
            p1 = studies.mc_runs(s, 1.2, 3, d, seed0=7, pool=pool, keep=True)
            p2 = studies.mc_runs(s, 1.2, 1, os.path.join(out, 'mc2'), seed0=7, pool=pool)
        finally:
            pool.shutdown()
        deck = open(p1[0]['deck']).read()
        rec('the deck loads the statistical section, not mos_tt',
            studies.STAT_SECTION in deck and ' mos_tt\n' not in deck and p1[0]['stat_models'])
        rec('same seed, same delay', p1[0]['tpd_rise_s'] == p2[0]['tpd_rise_s'] and
            p1[0]['tpd_fall_s'] == p2[0]['tpd_fall_s'], '%s vs %s' % (p1[0]['tpd_rise_s'], p2[0]['tpd_rise_s']))
        rise = [p['tpd_rise_s'] for p in p1]
        rec('other seeds, other delays', None not in rise and len(set(rise)) == 3, str(rise))
        nomm = {k: studies.stat_lib(k, os.path.join(out, 'models_nomm'), mismatch=False) for k in ('lv', 'hv')}
        pool = studies.mc_pool(nomm, a.j)
        try:
            p3 = studies.mc_runs(s, 1.2, 1, os.path.join(out, 'mc3'), seed0=7, pool=pool)
        finally:
            pool.shutdown()
        rec('mismatch models change the run (same seed, without mismatch differs)',
            p3[0]['tpd_rise_s'] is not None and p3[0]['tpd_rise_s'] != p1[0]['tpd_rise_s'],
            '%s vs %s' % (p3[0]['tpd_rise_s'], p1[0]['tpd_rise_s']))
        sm = studies.mc_summary(p1)
        rec('summary of the good cell: 3 runs, none failed', sm['runs'] == 3 and sm['failed'] == 0 and
            sm['tpd_rise']['n'] == 3, str(sm))
        # 0.1: apstep_lsup_1 (issue 17) still switches at VDD 0.90 V; a tenth of its pull-downs
        # (0.3 um, the width of its latch PMOS) no longer switches at 1.20 V
        weak, _ = studies.weaken_pulldowns(s['netlist'], s['subckt'], os.path.join(out, 'weak.spice'), 0.1)
        pool = studies.mc_pool(libs, a.j)
        try:
            pw = studies.mc_runs(dict(s, netlist=weak), 1.2, 2, os.path.join(out, 'mcw'), seed0=7, pool=pool)
        finally:
            pool.shutdown()
        smw = studies.mc_summary(pw)
        rec('a cell that cannot switch: every run counted as failed', smw['runs'] == 2 and smw['failed'] == 2 and
            smw['tpd_rise']['n'] == 0, str(smw))
    n_fail = RESULTS.count(False)
    print('%d passed, %d failed' % (RESULTS.count(True), n_fail))
    return 1 if n_fail or not RESULTS else 0


if __name__ == '__main__':
    sys.exit(main())
