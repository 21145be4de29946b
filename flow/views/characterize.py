#!/usr/bin/python3
"""characterize.py - NLDM Liberty of an apstep level shifter at one operating point, from
ngspice runs on its Magic-extracted netlist (with parasitic capacitors).

    characterize.py CELL --op typ_1p2V_3p3V_25C [--tool apstep-views] [--build DIR] [--out FILE]

Operating points are data: flow/corners.json (kit.operating_points(CELL)): the kit's
corner (process section mos_<process>, temperature, VDD, IOVDD) and any supply of the
cell's own (a VDDL). Every pin swings to its own level: a lab slice's input track A at
VDD, the rest at IOVDD; a row cell's levels from its Verilog model's
apstep_signal_level (an up shifter A at VDD, X at IOVDD; a down shifter A at IOVDD's
voltage, X at VDD).

Tables: 7 x 7 over the kit's own indices, read from the kit's stdcell Liberty of the same
corner (template TIMING_DELAY_7x7ds1: input slew 0.0186-2.5074 ns, load 0.001-0.3 pF),
and the kit's default_max_transition. Where the cell's output transition at the largest
slew would pass max_transition before the kit's largest load, the load index is the
kit's, scaled to end at the load where it does not (max_capacitance says so).

ngspice runs, all sweeps in one process each (no process per table point):
  1. statics and probes: per input vector one operating point (supply and input currents,
     the output level, which must be the model's within 5 % of its rail); per arc the
     largest slew at the smallest and the largest kit load, in a generous window: they
     give the load cap and the window the table points need;
  2. per arc the 49 table points, `alter`ed one after the other in one control block:
     the input pulses twice (edges every W = ramp + settle), the first pulse preconditions
     the cell (lab 4's bias nodes remember), the second is measured: delay input 50 % ->
     X 50 % of its level, X transition 20-80 %, the charge from each supply pin over each
     window (the static current of the state after the edge taken off), the input charge
     (pin capacitance at table point MID). X must sit at its rail before, between and
     after the measured edges, or the point is refused (no table from an unsettled cell).
Internal energy: supply charge times supply voltage; for a rising X the C_L * V^2 of the
load is taken off the output supply's part (OpenSTA adds the load's own switching power).
Where an edge's energy summed over the pg pins comes out below zero (the input's swing
pushes charge into the supply through the cell's coupling capacitance on that edge and
takes it back on the other: a down shifter's rising edge), both edges of that table point
carry the cycle's mean per pg pin; the energy of a rise-fall cycle is as measured, and the
file's header says how many points.
Leakage per input vector and pg pin: the supply current times its voltage, plus, for an
input at 1, the current it draws from its driver when that driver's supply is a pg pin of
the cell (the driver takes it from the same rail; an input at 0 draws from VSS).

Every number is printed with a fixed format; the same netlist and ngspice give the same
file byte for byte (no dates, no paths, no host names).
"""
import argparse
import math
import os
import re
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
import time

HERE = os.path.dirname(os.path.abspath(__file__))
from flow import kit  # noqa: E402
from flow.views import common  # noqa: E402
from flow.views.common import ViewsError  # noqa: E402

KIT_TEMPLATE = 'TIMING_DELAY_7x7ds1'   # the kit stdcell Liberty's delay template: its indices are ours
T1 = 1.0                # ns, first input edge starts
PROBE_SETTLE = 60.0     # ns after the ramp: the probe's window (the table's is sized from the probe)
MID = (1, 1)            # table point whose input charge gives the pin capacitance
RAIL_TOL = 0.05
SETTLE_TOL = 0.002      # X within 0.2 % of its rail: an edge's window holds its whole charge
CAP_STEP = 1e-4         # pF: a capped max_capacitance is rounded down to 0.1 fF
STEPS_PER_WINDOW = 40   # largest time step = window / this (edges are breakpoints; LTE control does the rest)


def fmt_time(v):
    return '%.4f' % v


def fmt_energy(v):
    return '%.5f' % v


def fmt_cap(v):
    return '%.5f' % v


def fmt_leak(v):
    return '%.1f' % v


# --------------------------------------------------------------------------- conditions
def conditions(cell, op):
    """The simulation conditions of `cell` at operating point `op` (kit.operating_points)."""
    try:
        p = kit.operating_point(cell, op)
    except kit.KitError as e:
        raise ViewsError(str(e))
    return {'op': p['op'], 'corner': p['name'], 'process': p['process'], 'temp': float(p['temp']),
            'supplies': dict(p['supplies']), 'vdd': p['supplies']['VDD'], 'iovdd': p['supplies']['IOVDD'],
            'kit_stdcell': p['kit_stdcell'], 'oc_name': p['oc_name']}


def supply_v(cond, name):
    if name not in cond['supplies']:
        raise ViewsError('operating point %s gives no voltage for supply %s (flow/corners.json "cells")'
                         % (cond.get('op', '?'), name))
    return cond['supplies'][name]


def swing(pin_info, pin, cond):
    return supply_v(cond, common.level_of(pin_info, pin))


_kit_index_cache = {}


def kit_index(kit_stdcell):
    """(slews, loads, max_transition) of the kit's stdcell Liberty `kit_stdcell`."""
    if kit_stdcell in _kit_index_cache:
        return _kit_index_cache[kit_stdcell]
    path = os.path.join(common.kit_dir(), 'libs.ref', 'sg13g2_stdcell', 'lib', kit_stdcell + '.lib')
    try:
        with open(path) as f:
            text = f.read(200000)
    except OSError as e:
        raise ViewsError('cannot read the kit\'s Liberty %s: %s' % (path, e))
    m = re.search(r'lu_table_template \(%s\) \{(.*?)\}' % KIT_TEMPLATE, text, re.S)
    mt = re.search(r'default_max_transition : ([0-9.]+);', text)
    if not m or not mt:
        raise ViewsError('%s: no lu_table_template (%s) or default_max_transition' % (path, KIT_TEMPLATE))
    idx = dict(re.findall(r'(index_[12]) \("([^"]*)"\);', m.group(1)))
    slews = tuple(float(v) for v in idx['index_1'].split(','))
    loads = tuple(float(v) for v in idx['index_2'].split(','))
    _kit_index_cache[kit_stdcell] = (slews, loads, float(mt.group(1)))
    return _kit_index_cache[kit_stdcell]


def node_map(pin_info):
    m = {'VSS': 'vss'}
    for p in pin_info['pins']:
        m[p['name']] = common.node(p['name']) if p['use'] == 'SIGNAL' else p['name'].lower()
    return m


def base_deck(cell, netlist, pin_info, corner, cond, title):
    """Models, temperature and one source per power pin of the cell (its voltage from cond)."""
    L = ['* %s' % title]
    L += common.model_lines(cond.get('process', corner))
    L.append('.include dut.spice')
    L.append('.temp %g' % cond['temp'])
    L.append('.options savecurrents=0 reltol=1e-4 abstol=1e-14 chgtol=1e-17')
    for s in common.power_pins(pin_info):
        L.append('V%s %s 0 %g' % (s, s.lower(), supply_v(cond, s)))
    L.append('VVSS vss 0 0')
    L.append(common.dut_line(netlist, cell, node_map(pin_info)))
    return L


def static_deck(cell, netlist, pin_info, corner, cond, vec, inputs, outputs):
    """One operating point at input vector `vec` (flow/views/check_logic.py uses it)."""
    L = base_deck(cell, netlist, pin_info, corner, cond, 'static %s %s %s' % (cell, corner, vec))
    for n, b in zip(inputs, vec):
        L.append('V%s %s 0 %g' % (n, common.node(n), swing(pin_info, n, cond) * b))
    L += ['.control', 'set noaskquit', 'op']
    for o in outputs:
        L += ['let v_%s = v(%s)' % (o.lower(), common.node(o)), 'echo RESULT v_%s $&v_%s' % (o.lower(), o.lower())]
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


# --------------------------------------------------------------------------- decks
def window_of(slew_ns, settle_ns):
    """The time between input edges, ns: the ramp and the settling time, on a 1 ps grid."""
    return round(round(slew_ns / 0.6, 4) + settle_ns, 3)


def _pwl(points):
    """An `alter @V[pwl]` vector. PWL, not PULSE: a PULSE's second period put a breakpoint
    a hair from its own edge now and then, and ngspice stopped (timestep too small)."""
    return '[ %s ]' % ' '.join('%.4fn %g' % (t, v) for t, v in points)


def _const(v):
    return _pwl([(0, v), (1, v)])


def _two_pulses(v, ramp, window):
    """0 -> v -> 0 twice, an edge every `window` from T1."""
    pts = [(0, 0)]
    for k in range(4):
        a, b = (0, v) if k % 2 == 0 else (v, 0)
        t = T1 + k * window
        pts += [(t, a), (t + ramp, b)]
    return _pwl(pts)


def sweep_deck_head(cell, netlist, pin_info, cond, inputs, outputs, title):
    L = base_deck(cell, netlist, pin_info, cond['op'], cond, title)
    for n in inputs:
        L.append('V%s %s 0 PWL(0 0 1n 0)' % (n, common.node(n)))
    for o in outputs:
        L.append('CL%s %s 0 1f' % (o, common.node(o)))
    L += ['.control', 'set noaskquit']
    return L


def static_lines(k, vec, pin_info, cond, inputs, outputs):
    """Operating point of vector number k: RESULT s<k>_i_<supply>, s<k>_in_<input>, s<k>_v_<output>."""
    L = ['alter @V%s[pwl] = %s' % (n, _const(swing(pin_info, n, cond) * b)) for n, b in zip(inputs, vec)]
    L.append('op')
    names = []
    for s in common.power_pins(pin_info):
        L.append('let s%d_i_%s = -i(V%s)' % (k, s.lower(), s))
        names.append('s%d_i_%s' % (k, s.lower()))
    for n in inputs:
        L.append('let s%d_in_%s = -i(V%s)' % (k, n.lower(), n))
        names.append('s%d_in_%s' % (k, n.lower()))
    for o in outputs:
        L.append('let s%d_v_%s = v(%s)' % (k, o.lower(), common.node(o)))
        names.append('s%d_v_%s' % (k, o.lower()))
    L += ['echo RESULT %s $&%s' % (n, n) for n in names]
    L.append('destroy all')
    return L


POINT_KEYS = ('x_before', 'x_mid', 'x_end', 'd1', 'd2', 't1', 't2')


def point_lines(tag, arc, slew_ns, load_pf, window, pin_info, cond, inputs, settle=False):
    """One table point in the running control block: the input pulses twice (edges at
    T1 + k * window, k = 0..3), the second pulse is measured. With settle (the probes),
    also when X comes within SETTLE_TOL of its rail after each measured edge (ts1, ts2:
    the charge of the last few per cent of an edge must fall inside its window)."""
    p, o = arc['from'], arc['to']
    vin, vo = swing(pin_info, p, cond), swing(pin_info, o, cond)
    # every time on a 0.1 ps grid, printed in full: breakpoints that a rounded print put
    # a hair apart stop ngspice ("timestep too small")
    ramp = round(slew_ns / 0.6, 4)
    window = round(window, 3)
    e = [T1 + k * window for k in range(4)]
    tstop = e[3] + window
    L = []
    for n in inputs:
        if n == p:
            L.append('alter @V%s[pwl] = %s' % (n, _two_pulses(vin, ramp, window)))
        else:
            L.append('alter @V%s[pwl] = %s' % (n, _const(swing(pin_info, n, cond) * arc['side'][n])))
    L.append('alter CL%s %gp' % (o, load_pf))
    L.append('tran 10p %.4fn 0 %.4fn' % (tstop, window / STEPS_PER_WINDOW))
    first = 'rise' if arc['sense'] == 'positive_unate' else 'fall'
    second = 'fall' if first == 'rise' else 'rise'
    x, a = 'v(%s)' % common.node(o), 'v(%s)' % common.node(p)
    m = ['meas tran x_before%s find %s at=%.4fn' % (tag, x, e[2]),
         'meas tran x_mid%s find %s at=%.4fn' % (tag, x, e[3]),
         'meas tran x_end%s find %s at=%.4fn' % (tag, x, e[3] + 0.99 * window),   # tstop itself may round past the end
         'meas tran d1%s trig %s val=%g rise=2 targ %s val=%g %s=2' % (tag, a, vin / 2, x, vo / 2, first),
         'meas tran d2%s trig %s val=%g fall=2 targ %s val=%g %s=2' % (tag, a, vin / 2, x, vo / 2, second)]
    names = [k + tag for k in POINT_KEYS]
    for k, ed in (('t1', first), ('t2', second)):
        lo, hi = 0.2 * vo, 0.8 * vo
        if ed == 'rise':
            m.append('meas tran %s%s trig %s val=%g rise=2 targ %s val=%g rise=2' % (k, tag, x, lo, x, hi))
        else:
            m.append('meas tran %s%s trig %s val=%g fall=2 targ %s val=%g fall=2' % (k, tag, x, hi, x, lo))
    for k, lo, hi in (('1', e[2], e[3]), ('2', e[3], tstop)):
        for s in common.power_pins(pin_info):
            nm = 'q%s_%s%s' % (k, s.lower(), tag)
            m.append('meas tran %s integ i(V%s) from=%.4fn to=%.4fn' % (nm, s, lo, hi))
            names.append(nm)
        nm = 'qin%s%s' % (k, tag)
        m.append('meas tran %s integ i(V%s) from=%.4fn to=%.4fn' % (nm, p, lo, hi))
        names.append(nm)
    if settle:
        for k, ed, t0 in (('ts1', first, e[2]), ('ts2', second, e[3])):
            v = (1 - SETTLE_TOL) * vo if ed == 'rise' else SETTLE_TOL * vo
            m.append('meas tran %s%s when %s=%g %s=2' % (k, tag, x, v, ed))
            m.append('let %s%s = %s%s - %.4fn' % (k, tag, k, tag, t0))
            names.append(k + tag)
    L += m
    L += ['echo RESULT %s $&%s' % (n, n) for n in names]
    L.append('destroy all')
    return L, names


def parse_point(r, tag, arc, slew_ns, load_pf, window, pin_info, cond, cell, run_dir):
    """Measured edges of one point: {'rise'|'fall': {delay, transition, q: {supply: C}, q_in, input_edge}}."""
    vo = swing(pin_info, arc['to'], cond)
    hi_first = arc['sense'] == 'positive_unate'
    what = '%s %s %s->%s slew %g ns load %g pF' % (cell, cond['op'], arc['from'], arc['to'], slew_ns, load_pf)
    lv = [r.get(k + tag) for k in ('x_before', 'x_mid', 'x_end')]
    if all(v is not None for v in lv):
        for v, high in zip(lv, (not hi_first, hi_first, not hi_first)):
            if (high and v < (1 - RAIL_TOL) * vo) or (not high and v > RAIL_TOL * vo):
                raise ViewsError('%s: X not settled at a rail %.3g ns after the input edge (X before / after the '
                                 'edges %s V; see %s)' % (what, window, [round(x, 3) for x in lv], run_dir))
    powers = common.power_pins(pin_info)
    keys = list(POINT_KEYS) + ['q%s_%s' % (k, s.lower()) for k in '12' for s in powers] + ['qin1', 'qin2']
    missing = [k for k in keys if r.get(k + tag) is None]
    if missing:
        raise ViewsError('%s: no %s (see %s)' % (what, ', '.join(missing), run_dir))
    first = 'rise' if hi_first else 'fall'
    res = {}
    # ngspice's i(V) flows into the source's + terminal: drawn current is -i.
    for k, edge in (('1', first), ('2', 'fall' if first == 'rise' else 'rise')):
        res[edge] = {'delay': r['d' + k + tag] * 1e9, 'transition': r['t' + k + tag] * 1e9,
                     'q': {s: -r['q%s_%s%s' % (k, s.lower(), tag)] for s in powers},
                     'q_in': -r['qin' + k + tag], 'input_edge': 'rise' if k == '1' else 'fall'}
    return res


def run_sweep(cell, netlist, pin_info, cond, inputs, outputs, body, run_dir, title):
    L = sweep_deck_head(cell, netlist, pin_info, cond, inputs, outputs, title)
    L += body + ['quit', '.endc', '.end']
    r, _ = common.run_deck(run_dir, '\n'.join(L) + '\n', netlist, timeout=3600)
    return r


# --------------------------------------------------------------------------- the whole cell
def characterize(cell, prep, op, build, log=print, counter=None):
    """Returns the data the Liberty writer needs. `counter`, a list, gets one item per ngspice run."""
    t0 = time.time()
    pin_info, netlist = prep['pin_info'], prep['netlist']
    cond = conditions(cell, op)
    slews, kit_loads, max_tr = kit_index(cond['kit_stdcell'])
    run_root = os.path.join(build, cell, 'char_' + op)
    tt = common.truth_table(cell, pin_info, work=os.path.join(run_root, 'iverilog'))
    arcs = common.arcs(tt)
    ins, outs = tt['inputs'], tt['outputs']
    runs = counter if counter is not None else []

    # 1. statics and probes, one process
    body = []
    for k, (vec, _) in enumerate(tt['rows']):
        body += static_lines(k, vec, pin_info, cond, ins, outs)
    probe_loads = (kit_loads[0], kit_loads[-1])
    probe_names = {}
    for ai, arc in enumerate(arcs):
        for j, c in enumerate(probe_loads):
            tag = '_p%d_%d' % (ai, j)
            w = window_of(slews[-1], PROBE_SETTLE)
            lines, _ = point_lines(tag, arc, slews[-1], c, w, pin_info, cond, ins, settle=True)
            body += lines
            probe_names[(ai, j)] = (tag, w)
    rdir = os.path.join(run_root, 'static_probe')
    r = run_sweep(cell, netlist, pin_info, cond, ins, outs, body, rdir, 'statics and probes %s %s' % (cell, op))
    runs.append(rdir)
    static = []
    for k, (vec, model) in enumerate(tt['rows']):
        row = {'vector': vec, 'model': model, 'i': {}, 'i_in': {}}
        for s in common.power_pins(pin_info):
            row['i'][s] = r.get('s%d_i_%s' % (k, s.lower()))
        for n in ins:
            row['i_in'][n] = r.get('s%d_in_%s' % (k, n.lower()))
        for o in outs:
            v = r.get('s%d_v_%s' % (k, o.lower()))
            if v is None or any(x is None for x in list(row['i'].values()) + list(row['i_in'].values())):
                raise ViewsError('%s %s: no DC result for inputs %s (see %s)' % (cell, op, dict(zip(ins, vec)), rdir))
            want, vo = model[o], swing(pin_info, o, cond)
            if not (v <= RAIL_TOL * vo if want == '0' else v >= (1 - RAIL_TOL) * vo):
                raise ViewsError('%s %s: DC %s = %.4g V for inputs %s, the model says %s'
                                 % (cell, op, o, v, dict(zip(ins, vec)), want))
        static.append(row)
    probes, settle = {}, 0.0
    for (ai, j), (tag, w) in probe_names.items():
        probes[(ai, j)] = parse_point(r, tag, arcs[ai], slews[-1], probe_loads[j], w, pin_info, cond, cell, rdir)
        for k in ('ts1', 'ts2'):
            if r.get(k + tag) is None:
                raise ViewsError('%s %s %s->%s: X never within %g %% of its rail in the probe\'s %g ns (see %s)' % (
                    cell, op, arcs[ai]['from'], arcs[ai]['to'], 100 * SETTLE_TOL, w, rdir))
            settle = max(settle, r[k + tag] * 1e9 - slews[-1] / 0.6)   # from the end of the ramp

    # the load cap (output transition at the largest slew reaches max_transition) and the window
    cap = kit_loads[-1]
    for ai in range(len(arcs)):
        for edge in ('rise', 'fall'):
            a, b = probes[(ai, 0)][edge], probes[(ai, 1)][edge]
            if b['transition'] > max_tr:
                slope = (b['transition'] - a['transition']) / (probe_loads[1] - probe_loads[0])
                if a['transition'] >= max_tr or slope <= 0:
                    raise ViewsError('%s %s: output transition %.3g ns at the smallest load already passes the '
                                     'kit\'s max_transition %g ns' % (cell, op, a['transition'], max_tr))
                cap = min(cap, probe_loads[0] + (max_tr - a['transition']) / slope)
    settle = 1.5 * max(settle, 0.0) + 2.0     # ns after the ramp: X settled at the largest load, with margin

    def load_index(cap):
        lo, hi = kit_loads[0], kit_loads[-1]
        return tuple(round(lo + (c - lo) * (cap - lo) / (hi - lo), 5) for c in kit_loads)

    # 2. the table, one process per arc; a transition above max_transition (the probe's
    # straight line was optimistic) lowers the cap and runs the table again
    for attempt in range(3):
        cap = math.floor(cap / CAP_STEP + 1e-9) * CAP_STEP if cap < kit_loads[-1] else cap
        loads = load_index(cap)
        points = {}
        for ai, arc in enumerate(arcs):
            body, tags = [], {}
            for i, s in enumerate(slews):
                for j, c in enumerate(loads):
                    tag = '_%d_%d' % (i, j)
                    w = window_of(s, settle)
                    lines, _ = point_lines(tag, arc, s, c, w, pin_info, cond, ins)
                    body += lines
                    tags[(i, j)] = (tag, w)
            rdir = os.path.join(run_root, 'arc_%s_%s' % (arc['from'], arc['to']))
            r = run_sweep(cell, netlist, pin_info, cond, ins, outs, body, rdir,
                          'table %s %s %s->%s' % (cell, op, arc['from'], arc['to']))
            runs.append(rdir)
            for (i, j), (tag, w) in tags.items():
                points[(ai, i, j)] = parse_point(r, tag, arc, slews[i], loads[j], w, pin_info, cond, cell, rdir)
        worst = max(p[e]['transition'] for p in points.values() for e in ('rise', 'fall'))
        if worst <= max_tr:
            break
        cap = kit_loads[0] + (cap - kit_loads[0]) * 0.95 * max_tr / worst
    else:
        raise ViewsError('%s %s: output transition %.4g ns passes max_transition %g ns at load %g pF after three '
                         'caps' % (cell, op, worst, max_tr, loads[-1]))

    def static_of(arc, out_high):
        for row in static:
            vec = dict(zip(ins, row['vector']))
            if all(vec[n] == v for n, v in arc['side'].items()) and (row['model'][arc['to']] == '1') == out_high:
                return row['i']
        raise ViewsError('no static state for %s' % arc)

    powers = common.power_pins(pin_info)
    arc_data = []
    for ai, arc in enumerate(arcs):
        out_sup = common.level_of(pin_info, arc['to'])
        tables = {k: [[None] * len(loads) for _ in slews] for k in ('cell_rise', 'cell_fall', 'rise_transition',
                                                                    'fall_transition')}
        for s in powers:
            for e in ('rise', 'fall'):
                tables['%s_power_%s' % (e, s)] = [[None] * len(loads) for _ in slews]
        cap_in = {}
        for i in range(len(slews)):
            for j, c in enumerate(loads):
                pt = points[(ai, i, j)]
                for edge in ('rise', 'fall'):
                    e = pt[edge]
                    i_static = static_of(arc, edge == 'rise')
                    w = window_of(slews[i], settle)
                    for s in powers:
                        en = (e['q'][s] - i_static[s] * w * 1e-9) * supply_v(cond, s) * 1e12      # pJ
                        if edge == 'rise' and s == out_sup:                                       # the load's own
                            en -= c * supply_v(cond, s) ** 2
                        tables['%s_power_%s' % (edge, s)][i][j] = en
                    tables['cell_' + edge][i][j] = e['delay']
                    tables[edge + '_transition'][i][j] = e['transition']
                    if (i, j) == MID:
                        v = swing(pin_info, arc['from'], cond)
                        q = e['q_in'] if e['input_edge'] == 'rise' else -e['q_in']
                        cap_in[e['input_edge']] = q / v * 1e12      # pF
        # A swing on the input pushes charge through the cell's coupling capacitance into its
        # supply on one edge and takes it back on the other (a down shifter's 3.3 V input
        # into its VDD, the only pg pin: its rising edge then returns a few fJ). Per edge
        # that is energy of the input's driver, not of the cell; over a cycle it cancels.
        # Where an edge's energy summed over the pg pins is below zero, both edges carry
        # the cycle's mean per pg pin (the energy of every rise-fall cycle is unchanged).
        mean_points = 0
        for i in range(len(slews)):
            for j in range(len(loads)):
                sums = [sum(tables['%s_power_%s' % (e, s)][i][j] for s in powers) for e in ('rise', 'fall')]
                if min(sums) < 0:
                    mean_points += 1
                    for s in powers:
                        r_, f_ = tables['rise_power_' + s], tables['fall_power_' + s]
                        r_[i][j] = f_[i][j] = (r_[i][j] + f_[i][j]) / 2
        arc_data.append({'arc': arc, 'tables': tables, 'cap': cap_in, 'cycle_mean_points': mean_points})

    leak = []
    for row in static:
        by_pin = {s: row['i'][s] * supply_v(cond, s) * 1e12 for s in powers}     # pW
        for n, bit in zip(ins, row['vector']):
            lvl = common.level_of(pin_info, n)
            if bit and lvl in by_pin:       # a driver at 1 takes it from its supply; at 0 from VSS
                by_pin[lvl] += row['i_in'][n] * supply_v(cond, lvl) * 1e12
        leak.append({'vector': row['vector'], 'by_pin': by_pin})
    sec = time.time() - t0
    log('characterized %s at %s: %d arcs x %d points, %d ngspice runs, %.1f s' % (
        cell, op, len(arcs), len(slews) * len(loads), 1 + len(arcs), sec))
    return {'cell': cell, 'op': op, 'cond': cond, 'pin_info': pin_info, 'truth': tt, 'arcs': arc_data,
            'leakage': leak, 'slews': slews, 'loads': loads, 'max_transition': max_tr,
            'max_capacitance': loads[-1], 'capped': loads[-1] < kit_loads[-1], 'seconds': sec}


# --------------------------------------------------------------------------- Liberty
def _table(name, template, rows, f, ind):
    L = ['%s%s (%s) {' % (ind, name, template)]
    vals = ', \\\n'.join('%s  "%s"' % (ind, ', '.join(f(v) for v in r)) for r in rows)
    L.append('%s  values ( \\\n%s);' % (ind, vals))
    L.append('%s}' % ind)
    return L


def when_string(inputs, vec):
    return ' & '.join(n if b else '!' + n for n, b in zip(inputs, vec))


def voltage_range(cell, level):
    """(min, max) of a supply over every operating point the cell is characterized at."""
    vs = [p['supplies'][level] for p in kit.operating_points(cell) if level in p['supplies']]
    return min(vs), max(vs)


def lib_name(cell, op):
    return '%s_%s' % (cell, op)


def liberty_text(d):
    cell, op, cond = d['cell'], d['op'], d['cond']
    pin_info, tt = d['pin_info'], d['truth']
    lib = lib_name(cell, op)
    slews, loads = d['slews'], d['loads']
    idx1 = ', '.join('%g' % s for s in slews)
    idx2 = ', '.join('%g' % c for c in loads)
    outputs = tt['outputs']
    out_level = common.level_of(pin_info, outputs[0])
    if any(common.level_of(pin_info, o) != out_level for o in outputs):
        raise ViewsError('%s: outputs in more than one domain' % cell)
    data_pins = [p['name'] for p in pin_info['pins'] if p['use'] == 'SIGNAL' and p['direction'] == 'INPUT'
                 and p['supply'] != out_level]
    if not data_pins:
        raise ViewsError('%s: no input in another domain than the output (%s): not a level shifter' % (cell, out_level))
    in_level = common.level_of(pin_info, data_pins[0])
    enable_pins = [n for n in tt['inputs'] if n not in data_pins]
    supplies = common.supply_pins(pin_info)
    powers = common.power_pins(pin_info)
    grounds = [g for g in supplies if g not in powers]
    v_in, v_out = supply_v(cond, in_level), supply_v(cond, out_level)
    nt = '%dx%d' % (len(slews), len(loads))
    L = []
    L.append('/* %s: NLDM timing and power of the apstep level shifter %s at the kit\'s corner' % (lib, cell))
    L.append('   %s (%g C, %s; kit PSP models mos_%s). Characterized with ngspice on the' % (
        cond['corner'], cond['temp'], ', '.join('%s %.2f V' % (s, v) for s, v in cond['supplies'].items()),
        cond['process']))
    L.append('   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with')
    L.append('   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin\'s own supply;')
    means = ['%s->%s %d' % (a['arc']['from'], a['arc']['to'], a['cycle_mean_points']) for a in d['arcs']
             if a['cycle_mean_points']]
    L.append('   table indices the kit\'s (%s)%s.' % (cond['kit_stdcell'], ', loads capped at max_capacitance'
                                                     if d['capped'] else ''))
    L.append('   Internal energy per edge; %s */' % (
        'where one edge returned energy (the input\'s swing coupled into the supply), both edges\n'
        '   carry the cycle\'s mean per pg pin: %s table points.' % ', '.join(means) if means else
        'every edge as measured.'))
    L.append('library (%s) {' % lib)
    L += ['  delay_model : table_lookup;',
          '  time_unit : "1ns";',
          '  voltage_unit : "1V";',
          '  current_unit : "1uA";',
          '  pulling_resistance_unit : "1kohm";',
          '  leakage_power_unit : "1pW";',
          '  capacitive_load_unit (1, pf);',
          '  nom_process : 1;',
          '  nom_temperature : %g;' % cond['temp'],
          '  nom_voltage : %.2f;' % cond['supplies']['VDD'],
          '  input_threshold_pct_rise : 50;',
          '  input_threshold_pct_fall : 50;',
          '  output_threshold_pct_rise : 50;',
          '  output_threshold_pct_fall : 50;',
          '  slew_lower_threshold_pct_rise : 20;',
          '  slew_lower_threshold_pct_fall : 20;',
          '  slew_upper_threshold_pct_rise : 80;',
          '  slew_upper_threshold_pct_fall : 80;',
          '  slew_derate_from_library : 1;',
          '  default_max_transition : %g;' % d['max_transition']]
    for s in powers:
        L.append('  voltage_map (%s, %.2f);' % (s, supply_v(cond, s)))
    for g in grounds:
        L.append('  voltage_map (%s, 0);' % g)
    L += ['  operating_conditions (%s) {' % cond['oc_name'],
          '    process : 1;',
          '    temperature : %g;' % cond['temp'],
          '    voltage : %.2f;' % cond['supplies']['VDD'],
          '  }',
          '  default_operating_conditions : %s;' % cond['oc_name'],
          '  lu_table_template (apstep_delay_%s) {' % nt,
          '    variable_1 : input_net_transition;',
          '    variable_2 : total_output_net_capacitance;',
          '    index_1 ("%s");' % idx1,
          '    index_2 ("%s");' % idx2,
          '  }',
          '  power_lut_template (apstep_power_%s) {' % nt,
          '    variable_1 : input_transition_time;',
          '    variable_2 : total_output_net_capacitance;',
          '    index_1 ("%s");' % idx1,
          '    index_2 ("%s");' % idx2,
          '  }']
    dt, pt = 'apstep_delay_' + nt, 'apstep_power_' + nt
    leak_total = [sum(r['by_pin'].values()) for r in d['leakage']]
    L.append('  cell (%s) {' % cell)
    L.append('    area : %s;' % ('%g' % (pin_info['width_um'] * pin_info['height_um'])))
    L.append('    dont_touch : true;')
    L.append('    is_level_shifter : true;')
    L.append('    level_shifter_type : %s;' % ('LH' if v_in < v_out else 'HL'))
    L.append('    input_voltage_range (%.2f, %.2f);' % voltage_range(cell, in_level))
    L.append('    output_voltage_range (%.2f, %.2f);' % voltage_range(cell, out_level))
    if enable_pins:
        L.append('    is_isolation_cell : true;')
    L.append('    cell_leakage_power : %s;' % fmt_leak(sum(leak_total) / len(leak_total)))
    for r in d['leakage']:
        for s in powers:
            L += ['    leakage_power () {',
                  '      when : "%s";' % when_string(tt['inputs'], r['vector']),
                  '      related_pg_pin : %s;' % s,
                  '      value : %s;' % fmt_leak(r['by_pin'][s]),
                  '    }']
    # The main rail: a slice's IOVDD (its output domain); a row cell's power rail
    # (the supply drawn as the row's rail, SHAPE ABUTMENT: VDD).
    if common.is_row(pin_info):
        main = [p['name'] for p in pin_info['pins'] if p['use'] == 'POWER' and p.get('shape') == 'ABUTMENT']
    else:
        main = ['IOVDD']
    for sp in supplies:
        L += ['    pg_pin (%s) {' % sp, '      voltage_name : %s;' % sp,
              '      pg_type : %s;' % ('primary_ground' if sp in grounds else 'primary_power')]
        if sp in main:
            L.append('      std_cell_main_rail : true;')
        L.append('    }')
    caps = {}
    for a in d['arcs']:
        caps.setdefault(a['arc']['from'], a['cap'])
    for n in tt['inputs']:
        sup = common.level_of(pin_info, n)
        c = caps[n]
        # a down shifter's 3.3 V input has no pg_pin of its level: no input_signal_level
        # (its range is input_voltage_range); its related power pin is the cell's own supply
        rel = sup if sup in powers else powers[0]
        L += ['    pin (%s) {' % n,
              '      direction : input;',
              '      related_power_pin : %s;' % rel,
              '      related_ground_pin : %s;' % grounds[0]]
        if sup in powers:
            L.append('      input_signal_level : %s;' % sup)
        if n in data_pins:
            L.append('      level_shifter_data_pin : true;')
            if enable_pins:
                L.append('      isolation_cell_data_pin : true;')
        else:
            L.append('      level_shifter_enable_pin : true;')
            L.append('      isolation_cell_enable_pin : true;')
        L += ['      capacitance : %s;' % fmt_cap((c['rise'] + c['fall']) / 2),
              '      rise_capacitance : %s;' % fmt_cap(c['rise']),
              '      fall_capacitance : %s;' % fmt_cap(c['fall']),
              '      max_transition : %g;' % d['max_transition'],
              '    }']
    for o in outputs:
        # X is off when its own supply is; without an enable input also when the input's is
        need = [out_level] if enable_pins else list(powers)
        pdf = ' + '.join(['!' + s for s in powers if s in need] + grounds)
        L += ['    pin (%s) {' % o,
              '      direction : output;',
              '      function : "%s";' % common.function_string(tt, o),
              '      related_power_pin : %s;' % out_level,
              '      related_ground_pin : %s;' % grounds[0],
              '      power_down_function : "%s";' % pdf,
              '      max_capacitance : %g;' % d['max_capacitance']]
        for a in d['arcs']:
            arc = a['arc']
            if arc['to'] != o:
                continue
            t = a['tables']
            L += ['      timing () {',
                  '        related_pin : "%s";' % arc['from'],
                  '        timing_sense : %s;' % arc['sense'],
                  '        timing_type : combinational;']
            for k in ('cell_rise', 'rise_transition', 'cell_fall', 'fall_transition'):
                L += _table(k, dt, t[k], fmt_time, '        ')
            L.append('      }')
            for s in powers:
                L += ['      internal_power () {',
                      '        related_pin : "%s";' % arc['from'],
                      '        related_pg_pin : %s;' % s]
                L += _table('rise_power', pt, t['rise_power_' + s], fmt_energy, '        ')
                L += _table('fall_power', pt, t['fall_power_' + s], fmt_energy, '        ')
                L.append('      }')
        L.append('    }')
    L.append('  }')
    L.append('}')
    return '\n'.join(L) + '\n'


def write_text(path, text):
    d = os.path.dirname(path)
    if d:
        os.makedirs(d, exist_ok=True)
    tmp = path + '.tmp'
    with open(tmp, 'w') as f:
        f.write(text)
    os.replace(tmp, path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('cell')
    ap.add_argument('--op', default=None, help='operating point (default the first of kit.operating_points(CELL))')
    ap.add_argument('--tool', default=None, help='apstep-views (default build/cmake/apstep-views)')
    ap.add_argument('--build', default=os.path.join(common.REPO, 'build', 'views'))
    ap.add_argument('--out', default=None, help='Liberty file (default views/lib/CELL_OP.lib)')
    a = ap.parse_args(argv)
    try:
        op = a.op or kit.operating_points(a.cell)[0]['op']
        prep = common.prepare(a.cell, a.tool or common.default_tool(), a.build)
        d = characterize(a.cell, prep, op, a.build)
        out = a.out or os.path.join(common.VIEWS_DIR, 'lib', lib_name(a.cell, op) + '.lib')
        write_text(out, liberty_text(d))
        print('wrote %s' % out)
    except (ViewsError, kit.KitError) as e:
        print('characterize.py: %s' % e, file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
