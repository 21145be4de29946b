#!/usr/bin/python3
"""check_logic.py - the extracted layout, simulated in ngspice, does what the Verilog
model says, for every input vector, at every corner of common.CORNERS (tt, ss, ff).

    check_logic.py CELL [--corners tt,ss,ff] [--tool apstep-views] [--build DIR] [--verilog F]

For each corner:
  dc        one operating point per input vector (inputs at 0 or their own level:
            an up-shifter's A at VDD, ISO at IOVDD, a down-shifter's A at 3.3 V), X read
            as 1 above 95 % of its own level (IOVDD; a down-shifter's VDD), 0 below 5 %,
            anything between is 'x' (a failure);
  tran      one transient that walks every vector in binary order and back
            (each held 5 ns, 100 ps edges), X sampled at the end of each step, so
            every vector is reached from two sides (a latch that keeps its old state
            shows here);
  supplies  (power-aware model) vectors with VDD = 0: where the model still gives a
            known X (lab 5 with ISO = 1: the clamp), ngspice must give it too;
and the same vectors through the Verilog model with iverilog, plain and power-aware
(-DAPSTEP_POWER_PINS, and -DUSE_POWER_PINS, the open flows' define, must give the same; the cell's supplies: VDD = IOVDD = 1, VSS = 0). Every ngspice level must equal the
model's. Exit 1 on any mismatch.
"""
import argparse
import itertools
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__

HERE = os.path.dirname(os.path.abspath(__file__))
from flow import kit  # noqa: E402
from flow.views import characterize  # noqa: E402
from flow.views import common  # noqa: E402
from flow.views.check_lef import report  # noqa: E402

STEP = 5.0      # ns per vector
EDGE = 0.1      # ns


def level(v, vio):
    if v is None:
        return '?'
    if v >= (1 - characterize.RAIL_TOL) * vio:
        return '1'
    if v <= characterize.RAIL_TOL * vio:
        return '0'
    return 'x'


def walk(n):
    fwd = list(itertools.product((0, 1), repeat=n))
    return fwd + fwd[::-1][1:]


def tran_deck(cell, netlist, pin_info, corner, cond, inputs, outputs, seq):
    L = characterize.base_deck(cell, netlist, pin_info, corner, cond, 'logic walk %s %s' % (cell, corner))
    for k, n in enumerate(inputs):
        v = characterize.swing(pin_info, n, cond)
        pts = ['0 %g' % (v * seq[0][k])]
        for s in range(1, len(seq)):
            t = s * STEP
            pts += ['%gn %g' % (t, v * seq[s - 1][k]), '%gn %g' % (t + EDGE, v * seq[s][k])]
        L.append('V%s %s 0 PWL(%s)' % (n, common.node(n), ' '.join(pts)))
    for o in outputs:
        L.append('CL%s %s 0 10f' % (o, common.node(o)))
    tstop = len(seq) * STEP
    L += ['.control', 'set noaskquit', 'tran 10p %gn 0 20p' % tstop]
    for s in range(len(seq)):
        for o in outputs:
            nm = 's%d_%s' % (s, o.lower())
            L += ['meas tran %s find v(%s) at=%gn' % (nm, common.node(o), (s + 1) * STEP - 0.05),
                  'echo RESULT %s $&%s' % (nm, nm)]
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def supply_deck(cell, netlist, pin_info, corner, cond, inputs, outputs, vec):
    """VDD = 0 V, IOVDD on, inputs at the vector (A = 1 is still driven at nominal VDD:
    a dead core may leave its outputs anywhere, lab 5's clamp must hold anyway)."""
    c = dict(cond)
    c['vdd'] = 0.0
    c['supplies'] = dict(cond['supplies'], VDD=0.0)
    L = characterize.base_deck(cell, netlist, pin_info, corner, c, 'vdd off %s %s %s' % (cell, corner, vec))
    for n, b in zip(inputs, vec):
        L.append('V%s %s 0 %g' % (n, common.node(n), characterize.swing(pin_info, n, cond) * b))
    L += ['.control', 'set noaskquit', 'op']
    for o in outputs:
        L += ['let v_%s = v(%s)' % (o.lower(), common.node(o)), 'echo RESULT v_%s $&v_%s' % (o.lower(), o.lower())]
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def bench_conditions(cell, corner):
    """A bench corner's conditions for `cell`: the corner's own supplies, and a supply the
    corner does not set (a wide-range cell's VDDL) at the cell's first operating point of
    that kit corner (flow/corners.json "cells": the lowest VDDL, the harder one to shift)."""
    cond = common.corner_conditions(corner)
    name = kit.bench_corners()[corner]['corner']
    for p in kit.operating_points(cell):
        if p['name'] == name:
            cond['supplies'] = dict(p['supplies'], **cond['supplies'])
            cond['op'] = p['op']
            break
    return cond


def check(cell, netlist, pin_info, corners, build, verilog=None):
    results = []
    ins = common.signal_pins(pin_info, 'INPUT')
    outs = common.signal_pins(pin_info, 'OUTPUT')
    vectors = list(itertools.product((0, 1), repeat=len(ins)))
    seq = walk(len(ins))
    v = verilog or common.verilog_of(cell)
    work = os.path.join(build, cell, 'logic')
    sup = common.supply_pins(pin_info)
    plain = common.run_iverilog(v, cell, ins, outs, vectors, work=os.path.join(work, 'iv_plain'))
    power = common.run_iverilog(v, cell, ins, outs, vectors, power=True, supplies=sup,
                                work=os.path.join(work, 'iv_power'))
    try:
        power_use = common.run_iverilog(v, cell, ins, outs, vectors, power=True, supplies=sup,
                                        work=os.path.join(work, 'iv_use_power_pins'), power_define='USE_POWER_PINS')
    except common.ViewsError as e:
        power_use = str(e)
    results.append(('model: -DUSE_POWER_PINS gives the power-aware variant (supply ports, same %d results)'
                    % len(vectors), power_use == power, 'USE_POWER_PINS %s, APSTEP_POWER_PINS %s' % (
                        power_use, power)))
    seq_model = common.run_iverilog(v, cell, ins, outs, seq, work=os.path.join(work, 'iv_seq'))
    off_vecs = [{k: b for k, b in dict(zip(ins, vec), VDD=0, IOVDD=1, VSS=0).items() if k in ins or k in sup}
                for vec in vectors]
    off_model = common.run_iverilog(v, cell, ins, outs, off_vecs, power=True, supplies=sup,
                                    work=os.path.join(work, 'iv_vddoff'))
    same = plain == power
    results.append(('model: plain and power-aware variants agree over %d vectors' % len(vectors), same,
                    'plain %s power %s' % (plain, power)))
    for corner in corners:
        cond = bench_conditions(cell, corner)
        vio = characterize.swing(pin_info, outs[0], cond)    # the output's level
        # dc
        bad, rows = [], []
        for vec, want in zip(vectors, plain):
            deck = characterize.static_deck(cell, netlist, pin_info, corner, cond, vec, ins, outs)
            r, _ = common.run_deck(os.path.join(work, '%s_dc_%s' % (corner, ''.join(map(str, vec)))), deck, netlist)
            for o in outs:
                got = level(r.get('v_' + o.lower()), vio)
                rows.append('%s=%s' % (''.join(map(str, vec)), got))
                if got != want[o]:
                    bad.append('%s: %s spice %s (%.3g V) model %s' % (dict(zip(ins, vec)), o, got,
                                                                       r.get('v_' + o.lower()) or float('nan'),
                                                                       want[o]))
        results.append(('dc %s: ngspice = model for all %d vectors of %s' % (corner, len(vectors), ','.join(ins)),
                        not bad, '; '.join(bad), 'X per vector (%s): %s' % (''.join(ins), ' '.join(rows))))
        # transient walk
        deck = tran_deck(cell, netlist, pin_info, corner, cond, ins, outs, seq)
        r, _ = common.run_deck(os.path.join(work, '%s_tran' % corner), deck, netlist)
        bad, got_seq = [], []
        for s, (vec, want) in enumerate(zip(seq, seq_model)):
            for o in outs:
                g = level(r.get('s%d_%s' % (s, o.lower())), vio)
                got_seq.append(g)
                if g != want[o]:
                    bad.append('step %d %s: spice %s model %s' % (s, dict(zip(ins, vec)), g, want[o]))
        results.append(('tran %s: ngspice = model over the walk of %d steps' % (corner, len(seq)), not bad,
                        '; '.join(bad), 'walk %s -> X %s' % (' '.join(''.join(map(str, v_)) for v_ in seq),
                                                             ''.join(got_seq))))
        # core supply off
        bad, n_known = [], 0
        for vec, want in zip(vectors, off_model):
            known = {o: want[o] for o in outs if want[o] in '01'}
            if not known:
                continue
            n_known += 1
            deck = supply_deck(cell, netlist, pin_info, corner, cond, ins, outs, vec)
            r, _ = common.run_deck(os.path.join(work, '%s_vddoff_%s' % (corner, ''.join(map(str, vec)))), deck,
                                   netlist)
            for o, w in known.items():
                g = level(r.get('v_' + o.lower()), vio)
                if g != w:
                    bad.append('VDD=0 %s: %s spice %s model %s' % (dict(zip(ins, vec)), o, g, w))
        if n_known:
            results.append(('vdd-off %s: ngspice = power-aware model for its %d known vectors' % (corner, n_known),
                            not bad, '; '.join(bad)))
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('cell')
    ap.add_argument('--corners', default=','.join(common.CORNERS))
    ap.add_argument('--tool', default=None)
    ap.add_argument('--build', default=os.path.join(common.REPO, 'build', 'views', 'check'))
    ap.add_argument('--verilog', default=None, help='model to check (default the lab\'s CELL.v)')
    a = ap.parse_args(argv)
    try:
        prep = common.prepare(a.cell, a.tool or common.default_tool(), a.build)
        res = check(a.cell, prep['netlist'], prep['pin_info'], a.corners.split(','), a.build, a.verilog)
    except common.ViewsError as e:
        print('FAIL  %s' % e)
        return 1
    return 0 if report(res) else 1


if __name__ == '__main__':
    sys.exit(main())
