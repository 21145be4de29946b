#!/usr/bin/python3
"""`apstep grade LAB FILE --study vddl --study mc` (grader/studies.py) on lab 1's own reference.

    test_studies_grade.py [--out DIR] [--mc-runs 3]

The submission is a copy of the lab 1 reference GDS (built by the grader), so its studies
must equal the reference's: the same minimum working VDD at tt, ss and ff (a sweep of the
wrong netlist, corner or supply shows here). grade.json carries "studies" with the sweep of
the student, the reference and the kit's cell; Monte Carlo with --mc-runs runs at 1.20 V and
at one step above the tt minimum, seeds 1000..; report.md has the section and both pictures
exist. The studies earn no points: the grade equals a run without them (100 for the
reference). A batch (a folder) with --study is refused with exit 2.
Prints PASS/FAIL lines and exits 1 on any FAIL.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, REPO)
RESULTS = []


def rec(name, ok, why=''):
    RESULTS.append(ok)
    print('%s %s%s' % ('PASS' if ok else 'FAIL', name, '' if not why else ': ' + why), flush=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'integration', 'studies_grade'))
    ap.add_argument('--mc-runs', type=int, default=3)
    a = ap.parse_args()
    from grader import lab as labmod, reference
    lab = labmod.load('lab1_cross_coupled')
    gds = reference.ensure_gds(lab)
    out = os.path.abspath(a.out)
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    sub = os.path.join(out, 'student.gds')
    shutil.copy(gds, sub)
    p = subprocess.run([os.path.join(REPO, 'apstep'), 'grade', lab.name, sub, '--study', 'vddl', '--study', 'mc',
                        '--mc-runs', str(a.mc_runs), '--out', os.path.join(out, 'g'), '--quiet'],
                       capture_output=True, text=True)
    rec('grade with --study vddl --study mc exits 0', p.returncode == 0, (p.stdout + p.stderr)[-1500:])
    gp = os.path.join(out, 'g', 'grade.json')
    if not os.path.isfile(gp):
        rec('grade.json written', False)
        return 1
    g = json.load(open(gp))
    st = g.get('studies') or {}
    rec('grade.json has both studies', set(st) == {'vddl', 'mc'}, str(list(st)))
    v = st.get('vddl') or {}
    for c in v.get('corners', []):
        mine, ref = v['student'][c]['min_mV'], v.get('reference', {}).get('sweep', {}).get(c, {}).get('min_mV')
        rec('vddl %s: the reference copy has the reference\'s minimum VDD' % c, mine is not None and mine == ref,
            'student %s, reference %s' % (mine, ref))
    rec('vddl: the kit\'s cell is swept beside it', 'kit' in v and v['kit']['sweep']['tt']['min_mV'] is not None)
    m = st.get('mc') or {}
    pts = m.get('points') or {}
    lo = v.get('student', {}).get('tt', {}).get('min_mV')
    want = {'1200', str(lo + 50)} if lo is not None else set()
    rec('mc: runs at 1.20 V and one step above the tt minimum', set(pts) == want, '%s vs %s' % (sorted(pts), want))
    rec('mc: %d runs per VDD, seeds 1000..' % a.mc_runs,
        all(len(x['runs']) == a.mc_runs and [r['seed'] for r in x['runs']] == list(range(1000, 1000 + a.mc_runs))
            for x in pts.values()) and bool(pts))
    rec('mc: the reference cell works in every run at 1.20 V', pts.get('1200', {}).get('summary', {}).get('failed') == 0)
    rec('studies earn no points: full marks as without them', g['grade']['points'] == g['grade']['max_points'],
        str(g['grade']['points']))
    rep = open(os.path.join(out, 'g', 'report.md')).read()
    rec('report.md has the studies section', '## Studies' in rep and '### VDDL sweep' in rep and '### Monte Carlo' in rep)
    rec('pictures vddl.png and mc.png', all(os.path.isfile(os.path.join(out, 'g', f)) for f in ('vddl.png', 'mc.png')))
    os.makedirs(os.path.join(out, 'batch'))
    shutil.copy(gds, os.path.join(out, 'batch', 's.gds'))
    p = subprocess.run([os.path.join(REPO, 'apstep'), 'grade', lab.name, os.path.join(out, 'batch'), '--study',
                        'vddl', '--out', os.path.join(out, 'gb')], capture_output=True, text=True)
    rec('a batch with --study is refused (exit 2)', p.returncode == 2, p.stderr.strip()[-300:])
    n_fail = RESULTS.count(False)
    print('%d passed, %d failed' % (RESULTS.count(True), n_fail))
    return 1 if n_fail else 0


if __name__ == '__main__':
    sys.exit(main())
