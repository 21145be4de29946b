#!/usr/bin/python3
"""Power sequencing (IHP-Open-PDK issue 761) of the row cells: power-down (issue 17) of every
up shifter, isolation of the cells with an isolation input.

    test_power_seq.py --builder BUILD/apstep-build [--out DIR] [-j N]

For every row cell whose CDL has an isolation input (flow/spice/rowcells.py: an input
other than A with a stated level "PIN = v: X = w"), on its Magic-extracted netlist with
parasitic C, at every corner of the bench of reports/labs.md (lab 1's grading.json):
IOVDD on, VDD 0 -> VDD -> 0 (flow/spice/power_seq.py, default times) and VDD floating,
the isolation input asserted, A held at 0 and following VDD. Each run must keep X within
5 % of IOVDD of its stated level at every time point, draw at most 1 uA peak from IOVDD and
1 nA with VDD floating (power_seq.check_isolation).
Power-down (every up shifter, isolation released, every corner, A held at 0 and following
VDD; power_seq.check_power_down): X at 0 V while VDD is off, with VDD floating, and
throughout with A = 0.
Damaged copy: each up shifter's netlist with its output stage moved to the other latch node
(power_seq.damage_output_node: the fault of apstep_lsup_2 and _4 before issue 17) must fail
that check at tt.
Damaged copy: the same netlist with its isolation undone (power_seq.damage_isolation:
every device gated by the isolation input, PMOS shorted, NMOS removed) must fail the same
check in at least one run. Fails when no cell has an isolation input.
Prints PASS/FAIL lines and 'N passed, N failed'.
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow.spice import power_seq  # noqa: E402
from flow.spice import rowcells  # noqa: E402


def runs(ci, netlist, corners, out, tag, ex):
    fut = []
    for corner in corners:
        for a_case in power_seq.a_cases(ci['shift']):
            t = '%s_%s_%s_%s' % (tag, ci['cell'], corner, a_case.replace('=', ''))
            fut.append((corner, a_case, ex.submit(power_seq.run, netlist, ci['cell'], corner, None,
                                                  rowcells.ties_for(ci, True), ci['shift'], a_case,
                                                  None, out, t)))
    res = []
    for corner, a_case, f in fut:
        r = f.result()
        res.append((corner, a_case, r, power_seq.check_isolation(r, ci['iso']['x_level'])))
    return res


def pd_runs(ci, netlist, corners, out, tag, ex):
    fut = []
    for corner in corners:
        for a_case in power_seq.a_cases('up'):
            t = '%s_%s_%s_%s' % (tag, ci['cell'], corner, a_case.replace('=', ''))
            fut.append((corner, a_case, ex.submit(power_seq.run, netlist, ci['cell'], corner, None,
                                                  rowcells.ties_for(ci, False), 'up', a_case, None, out, t)))
    return [(corner, a_case, f.result()) for corner, a_case, f in fut]


def power_down(ups, corners, out, builder, ex, rec):
    for ci in ups:
        c = ci['cell']
        try:
            p = rowcells.prepare(c, os.path.join(out, 'cells'), builder)
        except rowcells.CellError as e:
            rec('%s: build and extract' % c, False, str(e))
            continue
        for corner, a_case, r in pd_runs(ci, p['netlist'], corners, os.path.join(out, 'seq'), 'pd', ex):
            bad = power_seq.check_power_down(r)
            rec('%s %s %s: X = 0 while VDD is off (%.3f V) and floating (%.3f V)'
                % (c, corner, a_case, r['windows']['off1']['x_max'], r['floating']['x']), not bad, '; '.join(bad))
        dmg = os.path.join(out, 'cells', c, 'ext', c + '.output_on_other_node.spice')
        moved = power_seq.damage_output_node(p['netlist'], dmg)
        rec('%s: damaged copy made (output stage moved to the other latch node: %s)' % (c, ' '.join(moved)),
            bool(moved), 'no cross-coupled PMOS pair found in the extracted netlist')
        if moved:
            dr = pd_runs(ci, dmg, ['tt'], os.path.join(out, 'seq'), 'pd_damaged', ex)
            caught = [(a_case, power_seq.check_power_down(r)) for _, a_case, r in dr]
            caught = [(a, b) for a, b in caught if b]
            rec('%s: output on the other latch node is caught (%d of %d runs fail: %s)'
                % (c, len(caught), len(dr), '; '.join('%s: %s' % (a, b[0]) for a, b in caught[:2])),
                bool(caught), 'every run passed with the damaged output stage')


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--builder', default=None)
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'integration', 'power_seq'))
    ap.add_argument('-j', type=int, default=2)
    a = ap.parse_args()
    results = []

    def rec(name, ok, why=''):
        results.append((name, ok))
        print('%s %s%s' % ('PASS' if ok else 'FAIL', name, '' if ok or not why else ': ' + why), flush=True)

    _, bench = rowcells.kit_bench()
    corners = list(bench['corners'])
    iso_cells, ups = [], []
    for c in rowcells.cells():
        try:
            ci = rowcells.info(c)
        except rowcells.CellError as e:
            rec('%s: CDL read' % c, False, str(e))
            continue
        if ci['iso']:
            iso_cells.append(ci)
        if ci['shift'] == 'up':
            ups.append(ci)
    rec('a row cell with an isolation input exists', bool(iso_cells), 'none under cells/')
    rec('an up shifter exists', bool(ups), 'none under cells/')
    with ThreadPoolExecutor(max_workers=a.j) as ex:
        power_down(ups, corners, a.out, a.builder, ex, rec)
        for ci in iso_cells:
            c, iso = ci['cell'], ci['iso']
            try:
                p = rowcells.prepare(c, os.path.join(a.out, 'cells'), a.builder)
            except rowcells.CellError as e:
                rec('%s: build and extract' % c, False, str(e))
                continue
            for corner, a_case, r, bad in runs(ci, p['netlist'], corners, os.path.join(a.out, 'seq'), 'ok', ex):
                rec('%s %s %s, %s asserted: X = %d held (%.3f..%.3f V), peak I(IOVDD) %.3g A, floating %.3g A'
                    % (c, corner, a_case, iso['pin'], iso['x_level'], r['x_range'][0] if r['x_range'] else -1,
                       r['x_range'][1] if r['x_range'] else -1, r['io_peak'] or -1, r['floating']['io'] or -1),
                    not bad, '; '.join(bad))
            dmg = os.path.join(a.out, 'cells', c, 'ext', c + '.no_isolation.spice')
            undone = power_seq.damage_isolation(p['netlist'], dmg, iso['pin'])
            rec('%s: damaged copy made (devices gated by %s undone: %s)' % (c, iso['pin'], ' '.join(undone)),
                bool(undone), 'no device gated by %s in the extracted netlist' % iso['pin'])
            if undone:
                dr = runs(ci, dmg, corners, os.path.join(a.out, 'seq'), 'damaged', ex)
                caught = [(corner, a_case, bad) for corner, a_case, r, bad in dr if bad]
                rec('%s: isolation removed is caught (%d of %d runs fail: %s)'
                    % (c, len(caught), len(dr), '; '.join('%s %s: %s' % (k, ac, b[0]) for k, ac, b in caught[:2])),
                    bool(caught), 'every run passed without the isolation devices')
    nf = sum(1 for _, ok in results if not ok)
    print('%d passed, %d failed' % (len(results) - nf, nf))
    return 1 if nf else 0


if __name__ == '__main__':
    sys.exit(main())
