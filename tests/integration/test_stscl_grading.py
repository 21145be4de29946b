#!/usr/bin/python3
"""Lab 7's grading.json is valid for the grader (grader/lab.py, kind current_mode), and the
level-shifter batch keeps working: all_labs() lists labs 1-5 but not lab 7, loading lab 7
for the level-shifter stages is refused with a message naming its bench, and a damaged copy
(a role missing, a wrong kind) is refused. Exit 1 on any failure."""
import copy
import json
import os
import sys

sys.dont_write_bytecode = True
REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..'))
sys.path.insert(0, REPO)
from grader import lab as labmod  # noqa: E402
from grader.errors import ConfigError, InputError  # noqa: E402

LAB7 = 'lab7_current_mode'
res = []


def rec(name, ok, why=''):
    res.append(ok)
    print('%s %s%s' % ('PASS' if ok else 'FAIL', name, '' if ok else ': ' + why), flush=True)


lab = labmod.load(LAB7, kinds=(labmod.KIND_CM,))
rec('lab 7 loads as a current-mode lab', lab.kind == labmod.KIND_CM and lab.cell == 'apstep_stscl_buf')
ls = labmod.all_labs()
rec('all_labs() (the level-shifter batch) leaves lab 7 out', LAB7 not in ls and len(ls) >= 5, str(ls))
rec('all_labs(every kind) has lab 7', LAB7 in labmod.all_labs(labmod.KINDS))
for n in ls:
    try:
        labmod.load(n)
        rec('%s still loads' % n, True)
    except Exception as e:  # noqa: BLE001
        rec('%s still loads' % n, False, str(e))
try:
    labmod.load(LAB7)
    rec('grading lab 7 with the level-shifter stages is refused', False, 'loaded')
except InputError as e:
    rec('grading lab 7 with the level-shifter stages is refused', 'stscl.py' in str(e), str(e))
data = json.load(open(os.path.join(REPO, 'labs', LAB7, 'grading.json')))
for what, mut in (('role XN missing', lambda d: d['pins'].pop('XN')), ('unknown kind', lambda d: d.update(kind='x')),
                  ('no bench script', lambda d: d['bench'].pop('script'))):
    d = copy.deepcopy(data)
    mut(d)
    try:
        labmod.validate(d, 'damaged(%s)' % what, os.path.join(REPO, 'labs', LAB7))
        rec('damaged grading.json (%s) refused' % what, False, 'accepted')
    except ConfigError:
        rec('damaged grading.json (%s) refused' % what, True)
print('%d passed, %d failed' % (res.count(True), res.count(False)))
sys.exit(0 if all(res) else 1)
