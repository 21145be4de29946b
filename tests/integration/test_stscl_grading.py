#!/usr/bin/python3
"""Lab 7's grading.json is valid for the grader (grader/lab.py, kind current_mode), its stage
list comes from its kind, and the level-shifter collections keep working: all_labs() lists
labs 1-5 but not lab 7, loading lab 7 for a level-shifter-only command (--kit, make reports)
is refused with a message saying how to grade it, and damaged copies of its grading.json
(a role missing, a wrong kind, no bench script, a stage without points, a bias pin renamed,
no tail currents, a slice count on a row template) are refused; the DRC stage reruns the
kit's DRC once after a KLayout crash or hang, and only then (run_drc faked). Grading itself:
test_grader_lab7.py (integration.stscl.grader.*). Exit 1 on any failure."""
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
rec('lab 7 loads for `apstep grade` (every kind)', labmod.load(LAB7, kinds=labmod.KINDS).kind == labmod.KIND_CM)
from grader.stages import ORDER_OF  # noqa: E402
rec('its stages come from its kind', lab.stages == ORDER_OF[labmod.KIND_CM] and lab.stages[:4] ==
    ('input', 'drc', 'lvs', 'extraction') and set(lab.policy['stage_points']) == set(lab.stages[1:]), lab.stages)
rec('its DRC stage checks the row cell among the kit cells (abutment template row)',
    lab.abutment == {'template': 'row', 'kind': 'row'}, lab.abutment)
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
    rec('lab 7 in a level-shifter-only command is refused', False, 'loaded')
except InputError as e:
    rec('lab 7 in a level-shifter-only command is refused', 'apstep grade %s' % LAB7 in str(e), str(e))
data = json.load(open(os.path.join(REPO, 'labs', LAB7, 'grading.json')))
for what, mut in (('role XN missing', lambda d: d['pins'].pop('XN')), ('unknown kind', lambda d: d.update(kind='x')),
                  ('no bench script', lambda d: d['bench'].pop('script')),
                  ('stage restore has no points', lambda d: d['policy']['stage_points'].pop('restore')),
                  ('an unknown stage', lambda d: d['policy']['stage_points'].update(simulation=10)),
                  ('bias pin VBN on another port', lambda d: d['pins'].update(VBN='BIASN')),
                  ('no tail currents', lambda d: d['bench'].update(iss_A=[])),
                  ('an unknown corner', lambda d: d['bench'].update(corners=['tt', 'xx'])),
                  ('no reference gds', lambda d: d['reference'].pop('gds')),
                  ('a slice count on the row template', lambda d: d['abutment'].update(count=4))):
    d = copy.deepcopy(data)
    mut(d)
    try:
        labmod.validate(d, 'damaged(%s)' % what, os.path.join(REPO, 'labs', LAB7))
        rec('damaged grading.json (%s) refused' % what, False, 'accepted')
    except ConfigError:
        rec('damaged grading.json (%s) refused' % what, True)

# The DRC stage reruns the kit's DRC once when KLayout crashed or hung (seen on lab 7's row
# arrangement), never when the DRC ran and failed otherwise, and never twice: run_drc faked.
import tempfile  # noqa: E402
from grader.stages import drc as drcstage  # noqa: E402
from grader.errors import ToolError  # noqa: E402
from flow.klayout import drc as kitdrc  # noqa: E402  flow/klayout/drc.py (on sys.path through grader.paths)
from flow.klayout.kitglue import GlueError  # noqa: E402


def fake_runs(outcomes):
    calls = []

    def run_drc(gds, cell, run_dir, timeout=None):
        what = outcomes[len(calls)]
        calls.append(what)
        with open(os.path.join(run_dir, 'kit_drc.log'), 'w') as f:
            f.write('Signal number: 11\n' if what == 'crash' else 'log\n')
        if what == 'ok':
            return {'cell': cell, 'total': 0}
        raise GlueError({'crash': 'kit DRC failed: the kit\'s log shows a Python exception',
                         'hang': 'kit script timed out after 300 s: ...',
                         'other': 'kit DRC failed: deck(s) did not run: main'}[what])
    return run_drc, calls


real = kitdrc.run_drc
try:
    for outcomes, want in ((['crash', 'ok'], 'retried'), (['hang', 'ok'], 'retried'), (['ok'], 'first'),
                           (['crash', 'crash'], 'tool error'), (['other'], 'tool error')):
        kitdrc.run_drc, calls = fake_runs(outcomes)
        with tempfile.TemporaryDirectory(prefix='drc_retry_') as d:
            try:
                r = drcstage._drc('x.gds', 'c', d, 300)
                got = 'retried' if r.get('crash_retried') else 'first'
            except ToolError:
                got = 'tool error'
            kept = os.path.isfile(os.path.join(d, 'kit_drc.crash.log'))
        rec('DRC stage after %s: %s (%d run(s))' % (' then '.join(outcomes), want, len(calls)),
            got == want and len(calls) == len(outcomes) and kept == (outcomes[0] in ('crash', 'hang')),
            (got, calls, kept))
finally:
    kitdrc.run_drc = real
print('%d passed, %d failed' % (res.count(True), res.count(False)))
sys.exit(0 if all(res) else 1)
