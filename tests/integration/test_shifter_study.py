#!/usr/bin/python3
"""The up-shifter study's candidate list (flow/spice/shifter_candidates/candidates.txt) as data:
a bad line is refused with the file, the line and the fault, never half read.

    test_shifter_study.py [--out DIR]

- the committed list reads: every netlist and every trial layout it names exists, the trial's
  cell name is read from its source, and at most one candidate is drawn;
- every trial layout builds (apstep-build; the study extracts and measures it, `make shifter-study`);
  a damaged copy (a thick NMOS at L 0.40, below Gat_a3) is refused;
- damaged copies of the list: a trial layout that does not exist, an unknown option, a line
  with no netlist: each raises StudyError naming the list's file and line.
Prints PASS/FAIL lines and 'N passed, N failed'. Under a second (no simulation).
"""
import argparse
import os
import sys

sys.dont_write_bytecode = True
REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..'))
sys.path.insert(0, REPO)
from flow.spice import shifter_study as st  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'integration', 'shifter_study'))
    ap.add_argument('--builder', default=None)
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    results = []

    def check(name, ok, why=''):
        results.append(ok)
        print('%s %s%s' % ('PASS' if ok else 'FAIL', name, '' if ok else ': ' + why))

    cands = st.read_candidates()
    trials = [c for c in cands if c['trial']]
    check('the committed list reads (%d candidates)' % len(cands), len(cands) > 1)
    check('every trial layout exists and names its cell',
          bool(trials) and all(os.path.isfile(c['trial']) and st.trial_cell(c['trial']) for c in trials),
          str([c['trial'] for c in trials]))
    check('at most one candidate is drawn', sum(1 for c in cands if c['drawn']) <= 1)
    for c in trials:
        try:
            t = st.build_trial(c['trial'], a.out, a.builder)
            check('trial layout %s builds (%d x %d sites x rows)' % (t['cell'], t['outline']['sites'], t['outline']['rows']),
                  os.path.isfile(t['gds']))
        except st.StudyError as e:
            check('trial layout %s builds' % c['trial'], False, str(e))
        # damaged copy: a thick NMOS below Gat_a3 (L 0.40) must stop the build with the builder's words
        bad = os.path.join(a.out, 'damaged_' + os.path.basename(c['trial']))
        with open(c['trial']) as f, open(bad, 'w') as g:
            g.write(f.read().replace('l=0.45 s=VSS', 'l=0.40 s=VSS', 1))
        try:
            st.build_trial(bad, os.path.join(a.out, 'damaged'), a.builder)
            check('damaged trial layout (thick NMOS L 0.40) refused', False, 'built')
        except st.StudyError as e:
            check('damaged trial layout (thick NMOS L 0.40) refused, naming Gat_a3', 'Gat_a3' in str(e), str(e)[-300:])
    good = [l for l in open(st.CANDIDATES) if l.split('#')[0].split()]
    first = good[0].split()
    damages = {
        'a trial layout that does not exist': '%s %s trial=flow/spice/shifter_candidates/none.symlay\n' % (first[0], first[1]),
        'an unknown option': '%s %s colour=red\n' % (first[0], first[1]),
        'a line with no netlist': '%s\n' % first[0],
    }
    for what, line in damages.items():
        p = os.path.join(a.out, 'candidates_damaged.txt')
        with open(p, 'w') as f:
            f.write('# damaged copy\n')
            f.writelines(good)
            f.write(line)
        n = len(good) + 2
        try:
            st.read_candidates(p)
            check('damaged list (%s) refused' % what, False, 'read without a fault')
        except st.StudyError as e:
            check('damaged list (%s) refused with file and line' % what, ('%s:%d:' % (p, n)) in str(e), str(e))
    print('%d passed, %d failed' % (sum(results), len(results) - sum(results)))
    return 0 if all(results) else 1


if __name__ == '__main__':
    sys.exit(main())
