#!/usr/bin/python3
"""Lab 7's grading.json is valid for the grader (grader/lab.py, kind current_mode), its stage
list comes from its kind, and the level-shifter collections keep working: all_labs() lists
labs 1-5 but not lab 7, loading lab 7 for a level-shifter-only command (--kit, make reports)
is refused with a message saying how to grade it, and damaged copies of its grading.json
(a role missing, a wrong kind, no bench script, a stage without points, a bias pin renamed,
no tail currents, a slice count on a row template) are refused; the DRC stage's kit runner
reruns a KLayout crash or hang, and only those (one kit attempt faked). Grading itself:
test_grader_lab7.py (integration.stscl.grader.*). Exit 1 on any failure."""
import copy
import json
import os
import sys

sys.dont_write_bytecode = True
REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..'))
sys.path.insert(0, REPO)
from flow import kit  # noqa: E402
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

# The DRC stage goes through the project's one kit runner (flow/klayout/drc.py run_drc), which
# runs a crashed or hung kit run again (seen on lab 7's row arrangement): one attempt of the kit
# faked here (drc._run_drc). The stage says a retry; a crash that persists, or any other
# failure, is a tool error naming the cause; a failure that is no crash is not run again.
import tempfile  # noqa: E402
from grader.stages import drc as drcstage  # noqa: E402
from grader.errors import ToolError  # noqa: E402
from flow.klayout import drc as kitdrc  # noqa: E402
from flow.klayout.kitglue import KitRunError  # noqa: E402


def fake_attempts(outcomes):
    calls = []

    def attempt(gds, cell, run_dir, info, timeout, note=()):
        what = outcomes[min(len(calls), len(outcomes) - 1)]
        calls.append(what)
        log = os.path.join(run_dir, 'kit_drc.log')
        os.makedirs(run_dir, exist_ok=True)
        with open(log, 'w') as f:
            f.write('ERROR: Signal number: 11\n' if what == 'crash' else 'log\n')
        if what == 'ok':
            return {'cell': cell, 'total': 0, 'clean': True, 'rules': {}, 'lyrdb': []}
        raise KitRunError('kit DRC of %s' % cell, {'crash': 'ERROR: Signal number: 11', 'hang': 'no end within 300 s',
                                                   'other': 'deck(s) did not run: main'}[what], log,
                          crashed=what == 'crash', hung=what == 'hang')
    return attempt, calls


real = kitdrc._run_drc
os.environ['APSTEP_DRC_CACHE'] = 'off'
os.environ.pop('APSTEP_KIT_RETRIES', None)
try:
    with tempfile.TemporaryDirectory(prefix='drc_retry_') as d:
        import klayout.db as kdb
        ly = kdb.Layout()
        ly.create_cell('c').shapes(ly.layer(*kit.layer('Metal1'))).insert(kdb.Box(0, 0, 1000, 1000))
        gds = os.path.join(d, 'x.gds')
        ly.write(gds)
        for outcomes, want, runs in ((['crash', 'ok'], 'retried', 2), (['hang', 'ok'], 'retried', 2),
                                     (['ok'], 'first', 1), (['crash'], 'tool error', 3),
                                     (['other', 'ok'], 'tool error', 1)):
            kitdrc._run_drc, calls = fake_attempts(outcomes)
            run_dir = os.path.join(d, '_'.join(outcomes))
            why = ''
            try:
                r = drcstage._drc(gds, 'c', run_dir, 300)
                got = 'retried' if r.get('retried') else 'first'
            except ToolError as e:
                got, why = 'tool error', str(e)
            named = want != 'tool error' or ('did not finish' in why and 'kit_drc.log' in why.splitlines()[0])
            rec('DRC stage after %s: %s (%d run(s))' % (' then '.join(outcomes), want, runs),
                got == want and len(calls) == runs and named, (got, calls, why[:300]))
finally:
    kitdrc._run_drc = real
print('%d passed, %d failed' % (res.count(True), res.count(False)))
sys.exit(0 if all(res) else 1)
