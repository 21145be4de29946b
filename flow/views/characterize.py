#!/usr/bin/python3
"""characterize.py - NLDM Liberty of an apstep level shifter from ngspice runs on
its Magic-extracted netlist (with parasitic capacitors).

    characterize.py CELL --corner tt|ss|ff [--tool apstep-views] [--build DIR] [--out FILE] [-j N]

What is simulated (kit PSP models, .lib cornerMOSlv/hv mos_<corner>, ls_bench's
corner conditions: tt 27 C 1.2/3.3 V, ss 125 C 1.08/3.0 V, ff -40 C 1.32/3.6 V).
Every pin swings to its own level: a lab slice's input track A at VDD, the rest
at IOVDD; a row cell's levels from its Verilog model's apstep_signal_level (an
up-shifter A at VDD, X at IOVDD; a down-shifter A at 3.3 V, X at VDD):
  * the function and the arcs come from the lab's Verilog model (iverilog truth
    table): every input that can toggle the output is an arc, with the other inputs
    held at the first values that let it through (lab 5: A -> X with ISO = 0,
    ISO -> X with A = 1);
  * per arc and per table point (input slew x output load, SLEWS x LOADS) one
    transient: the input ramps 0 -> its own supply (A: VDD, ISO: IOVDD) and back
    twice, an edge every WINDOW from t = 1 ns, load CL from X to ground; the first
    pulse preconditions the cell, the second is measured. Measured: delay input 50 %
    -> X 50 % of its level (IOVDD, a down-shifter's VDD), X transition 20-80 %, the charge drawn from VDD and IOVDD
    over each WINDOW (static current of the state after the edge subtracted), the
    charge into the input pin (its capacitance: Q / swing, at the middle point);
  * per input vector one DC operating point: leakage from VDD and IOVDD, and the
    output level (must be the model's, within 5 % of the rails).
Slews are 20-80 % times (the library's slew thresholds), so a ramp is slew / 0.6.
Internal energy: the supply charge times the supply voltage; for a rising X the
C_L * IOVDD^2 drawn for the load is taken off the IOVDD part (OpenSTA adds the
switching power of the load itself).

Every number is printed with a fixed format; the same netlist and ngspice give the
same file byte for byte (no dates, no paths, no host names).
"""
import argparse
import concurrent.futures
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
import time

HERE = os.path.dirname(os.path.abspath(__file__))
from flow.views import common  # noqa: E402
from flow.views.common import ViewsError  # noqa: E402

SLEWS = (0.02, 0.1, 0.5)        # ns, 20-80 % of the input's own swing
LOADS = (0.002, 0.01, 0.05)     # pF on X
WINDOW = 10.0                   # ns per edge: every cell settles well inside it
T1 = 1.0                        # ns, first input edge starts
MID = (1, 1)                    # table point whose input charge gives the pin capacitance
RAIL_TOL = 0.05


def fmt_time(v):
    return '%.4f' % v


def fmt_energy(v):
    return '%.5f' % v


def fmt_cap(v):
    return '%.5f' % v


def fmt_leak(v):
    return '%.1f' % v


def swing(pin_info, pin, cond):
    return cond['vdd'] if common.level_of(pin_info, pin) == 'VDD' else cond['iovdd']


def node_map(pin_info):
    m = {'VDD': 'vdd', 'IOVDD': 'iovdd', 'VSS': 'vss'}
    for p in pin_info['pins']:
        if p['use'] == 'SIGNAL':
            m[p['name']] = common.node(p['name'])
    return m


def base_deck(cell, netlist, pin_info, corner, cond, title):
    L = ['* %s' % title]
    L += common.model_lines(corner)
    L.append('.include dut.spice')
    L.append('.temp %g' % cond['temp'])
    L.append('.options savecurrents=0 reltol=1e-4 abstol=1e-14 chgtol=1e-17')
    L.append('VVDD vdd 0 %g' % cond['vdd'])
    L.append('VIOVDD iovdd 0 %g' % cond['iovdd'])
    L.append('VVSS vss 0 0')
    L.append(common.dut_line(netlist, cell, node_map(pin_info)))
    return L


# --------------------------------------------------------------------------- static
def static_deck(cell, netlist, pin_info, corner, cond, vec, inputs, outputs):
    L = base_deck(cell, netlist, pin_info, corner, cond, 'static %s %s %s' % (cell, corner, vec))
    for n, b in zip(inputs, vec):
        L.append('V%s %s 0 %g' % (n, common.node(n), swing(pin_info, n, cond) * b))
    L += ['.control', 'set noaskquit', 'op',
          'let idd = -i(VVDD)', 'let iio = -i(VIOVDD)',
          'echo RESULT idd $&idd', 'echo RESULT iio $&iio']
    for o in outputs:
        L += ['let v_%s = v(%s)' % (o.lower(), common.node(o)), 'echo RESULT v_%s $&v_%s' % (o.lower(), o.lower())]
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def run_static(cell, netlist, pin_info, tt, corner, run_root):
    cond = common.corner_conditions(corner)
    out = []
    for vec, model in tt['rows']:
        tag = 'static_' + ''.join(map(str, vec))
        deck = static_deck(cell, netlist, pin_info, corner, cond, vec, tt['inputs'], tt['outputs'])
        r, _ = common.run_deck(os.path.join(run_root, tag), deck, netlist)
        row = {'vector': vec, 'model': model, 'idd': r.get('idd'), 'iio': r.get('iio'), 'levels': {}}
        for o in tt['outputs']:
            v = r.get('v_' + o.lower())
            row['levels'][o] = v
            if v is None:
                raise ViewsError('%s %s: no DC level of %s for %s' % (cell, corner, o, vec))
            want, vo = model[o], swing(pin_info, o, cond)
            ok = v <= RAIL_TOL * vo if want == '0' else v >= (1 - RAIL_TOL) * vo
            if not ok:
                raise ViewsError('%s %s: DC %s = %.4g V for inputs %s, the model says %s'
                                 % (cell, corner, o, v, dict(zip(tt['inputs'], vec)), want))
        out.append(row)
    return out


# --------------------------------------------------------------------------- transient
def arc_deck(cell, netlist, pin_info, corner, cond, arc, slew_ns, load_pf, inputs):
    """Input: two full pulses (edges at T1 + k * WINDOW, k = 0..3); the first pulse
    preconditions every internal node (a cell may remember its history: lab 4's
    body-bias and mirror nodes), the second one is measured."""
    p, o = arc['from'], arc['to']
    vin, vio = swing(pin_info, p, cond), swing(pin_info, o, cond)   # vio: the output's level
    ramp = slew_ns / 0.6
    e = [T1 + k * WINDOW for k in range(4)]
    tstop = e[3] + WINDOW
    L = base_deck(cell, netlist, pin_info, corner, cond,
                  'arc %s %s->%s %s slew %g ns load %g pF' % (cell, p, o, corner, slew_ns, load_pf))
    for n in inputs:
        if n == p:
            pts = ['0 0']
            for k, t in enumerate(e):
                a, b = (0, vin) if k % 2 == 0 else (vin, 0)
                pts += ['%gn %g' % (t, a), '%gn %g' % (t + ramp, b)]
            L.append('V%s %s 0 PWL(%s)' % (n, common.node(n), ' '.join(pts)))
        else:
            L.append('V%s %s 0 %g' % (n, common.node(n), swing(pin_info, n, cond) * arc['side'][n]))
    L.append('CL %s 0 %gp' % (common.node(o), load_pf))
    tmax = 0.01    # ns; the PWL corners are breakpoints, so a fast ramp is still resolved
    first = 'rise' if arc['sense'] == 'positive_unate' else 'fall'
    second = 'fall' if first == 'rise' else 'rise'
    x, a = 'v(%s)' % common.node(o), 'v(%s)' % common.node(p)
    L += ['.control', 'set noaskquit', 'tran %gn %gn 0 %gn' % (tmax / 2, tstop, tmax)]
    m = []
    m.append('meas tran x_before find %s at=%gn' % (x, e[2]))
    m.append('meas tran x_mid find %s at=%gn' % (x, e[3]))
    m.append('meas tran x_end find %s at=%gn' % (x, tstop))
    m.append('meas tran d1 trig %s val=%g rise=2 targ %s val=%g %s=2' % (a, vin / 2, x, vio / 2, first))
    m.append('meas tran d2 trig %s val=%g fall=2 targ %s val=%g %s=2' % (a, vin / 2, x, vio / 2, second))
    for k, ed in (('t1', first), ('t2', second)):
        lo, hi = 0.2 * vio, 0.8 * vio
        if ed == 'rise':
            m.append('meas tran %s trig %s val=%g rise=2 targ %s val=%g rise=2' % (k, x, lo, x, hi))
        else:
            m.append('meas tran %s trig %s val=%g fall=2 targ %s val=%g fall=2' % (k, x, hi, x, lo))
    for k, lo, hi in (('1', e[2], e[3]), ('2', e[3], tstop)):
        m.append('meas tran qdd%s integ i(VVDD) from=%gn to=%gn' % (k, lo, hi))
        m.append('meas tran qio%s integ i(VIOVDD) from=%gn to=%gn' % (k, lo, hi))
        m.append('meas tran qin%s integ i(V%s) from=%gn to=%gn' % (k, p, lo, hi))
    L += m
    for n in ('x_before', 'x_mid', 'x_end', 'd1', 'd2', 't1', 't2', 'qdd1', 'qio1', 'qin1', 'qdd2', 'qio2', 'qin2'):
        L.append('echo RESULT %s $&%s' % (n, n))
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n', first


def run_arc_point(cell, netlist, pin_info, corner, arc, slew_ns, load_pf, inputs, run_dir):
    cond = common.corner_conditions(corner)
    deck, first = arc_deck(cell, netlist, pin_info, corner, cond, arc, slew_ns, load_pf, inputs)
    r, _ = common.run_deck(run_dir, deck, netlist)
    vio = swing(pin_info, arc['to'], cond)
    hi_first = first == 'rise'
    if all(r.get(k) is not None for k in ('x_before', 'x_mid', 'x_end')):
        # first: did X reach its rails at all (a cell slower than the window does not)
        levels = [(r['x_before'], not hi_first), (r['x_mid'], hi_first), (r['x_end'], not hi_first)]
        for v, high in levels:
            if (high and v < (1 - RAIL_TOL) * vio) or (not high and v > RAIL_TOL * vio):
                raise ViewsError('%s %s %s->%s slew %g load %g: X not settled at a rail %g ns after the input '
                                 'edge (X before / after the edges %s V; see %s)' % (
                                     cell, corner, arc['from'], arc['to'], slew_ns, load_pf, WINDOW,
                                     [round(l[0], 3) for l in levels], run_dir))
    missing = [k for k in ('x_before', 'x_mid', 'x_end', 'd1', 'd2', 't1', 't2', 'qdd1', 'qio1', 'qin1', 'qdd2',
                           'qio2', 'qin2') if r.get(k) is None]
    if missing:
        raise ViewsError('%s %s %s->%s slew %g load %g: no %s (see %s)' % (
            cell, corner, arc['from'], arc['to'], slew_ns, load_pf, ', '.join(missing), run_dir))
    # ngspice's i(V) flows into the source's + terminal: drawn current is -i.
    res = {}
    for k, edge in (('1', first), ('2', 'fall' if first == 'rise' else 'rise')):
        res[edge] = {'delay': r['d' + k] * 1e9, 'transition': r['t' + k] * 1e9,
                     'q_vdd': -r['qdd' + k], 'q_iovdd': -r['qio' + k], 'q_in': -r['qin' + k],
                     'input_edge': 'rise' if k == '1' else 'fall'}
    return res


# --------------------------------------------------------------------------- the whole cell
def characterize(cell, prep, corner, build, jobs=None, log=print):
    """Returns the data the Liberty writer needs."""
    t0 = time.time()
    pin_info, netlist = prep['pin_info'], prep['netlist']
    cond = common.corner_conditions(corner)
    run_root = os.path.join(build, cell, 'char_' + corner)
    tt = common.truth_table(cell, pin_info, work=os.path.join(run_root, 'iverilog'))
    arcs = common.arcs(tt)
    static = run_static(cell, netlist, pin_info, tt, corner, run_root)
    jobs = jobs or os.cpu_count() or 1
    tasks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        for ai, arc in enumerate(arcs):
            for i, s in enumerate(SLEWS):
                for j, c in enumerate(LOADS):
                    rd = os.path.join(run_root, '%s_%s_%d_%d' % (arc['from'], arc['to'], i, j))
                    tasks[(ai, i, j)] = ex.submit(run_arc_point, cell, netlist, pin_info, corner, arc, s, c,
                                                  tt['inputs'], rd)
        points = {k: f.result() for k, f in tasks.items()}

    # static current of each output state, to take off the windows' integrals
    def static_of(arc, out_high):
        for row in static:
            vec = dict(zip(tt['inputs'], row['vector']))
            side_ok = all(vec[n] == v for n, v in arc['side'].items())
            if side_ok and (row['model'][arc['to']] == '1') == out_high:
                return row['idd'], row['iio']
        raise ViewsError('no static state for %s' % arc)

    win = WINDOW * 1e-9
    arc_data = []
    for ai, arc in enumerate(arcs):
        tables = {k: [[None] * len(LOADS) for _ in SLEWS] for k in (
            'cell_rise', 'cell_fall', 'rise_transition', 'fall_transition',
            'rise_power_VDD', 'fall_power_VDD', 'rise_power_IOVDD', 'fall_power_IOVDD')}
        cap = {}
        for i in range(len(SLEWS)):
            for j, c in enumerate(LOADS):
                pt = points[(ai, i, j)]
                for edge in ('rise', 'fall'):
                    e = pt[edge]
                    idd, iio = static_of(arc, edge == 'rise')
                    q_vdd = e['q_vdd'] - idd * win
                    q_io = e['q_iovdd'] - iio * win
                    e_vdd = q_vdd * cond['vdd'] * 1e12           # pJ
                    e_io = q_io * cond['iovdd'] * 1e12
                    if edge == 'rise':                           # pF * V^2 = pJ, the load's own,
                        vo = swing(pin_info, arc['to'], cond)    # drawn from the output's supply
                        if common.level_of(pin_info, arc['to']) == 'VDD':
                            e_vdd -= c * vo ** 2
                        else:
                            e_io -= c * vo ** 2
                    tables['cell_' + edge][i][j] = e['delay']
                    tables[edge + '_transition'][i][j] = e['transition']
                    tables[edge + '_power_VDD'][i][j] = e_vdd
                    tables[edge + '_power_IOVDD'][i][j] = e_io
                    if (i, j) == MID:
                        v = swing(pin_info, arc['from'], cond)
                        q = e['q_in'] if e['input_edge'] == 'rise' else -e['q_in']
                        cap[e['input_edge']] = q / v * 1e12      # pF
        arc_data.append({'arc': arc, 'tables': tables, 'cap': cap})

    leak = []
    for row in static:
        leak.append({'vector': row['vector'], 'VDD': row['idd'] * cond['vdd'] * 1e12,
                     'IOVDD': row['iio'] * cond['iovdd'] * 1e12})   # pW
    log('characterized %s at %s: %d arcs x %d points in %.1f s' % (cell, corner, len(arcs), len(SLEWS) * len(LOADS),
                                                                    time.time() - t0))
    return {'cell': cell, 'corner': corner, 'cond': cond, 'pin_info': pin_info, 'truth': tt, 'arcs': arc_data,
            'leakage': leak, 'seconds': time.time() - t0}


# --------------------------------------------------------------------------- Liberty
def _table(name, template, rows, f, ind):
    L = ['%s%s (%s) {' % (ind, name, template)]
    vals = ', \\\n'.join('%s  "%s"' % (ind, ', '.join(f(v) for v in r)) for r in rows)
    L.append('%s  values ( \\\n%s);' % (ind, vals))
    L.append('%s}' % ind)
    return L


def when_string(inputs, vec):
    return ' & '.join(n if b else '!' + n for n, b in zip(inputs, vec))


def liberty_text(d):
    cell, corner, cond = d['cell'], d['corner'], d['cond']
    pin_info, tt = d['pin_info'], d['truth']
    lib = '%s_%s' % (cell, corner)
    idx1 = ', '.join('%g' % s for s in SLEWS)
    idx2 = ', '.join('%g' % c for c in LOADS)
    outputs = tt['outputs']
    # The output's level (IOVDD for an up-shifter, VDD for a down-shifter); data pins
    # come from the other domain, enable pins are in the output's.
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
    cond_key = {'VDD': 'vdd', 'IOVDD': 'iovdd'}
    L = []
    L.append('/* %s: NLDM timing and power of the apstep level shifter %s at corner %s' % (lib, cell, corner))
    L.append('   (%g C, VDD %.2f V, IOVDD %.2f V; kit PSP models mos_%s). Characterized with ngspice on the' % (
        cond['temp'], cond['vdd'], cond['iovdd'], corner))
    L.append('   Magic-extracted layout (parasitic C) by flow/views/characterize.py; regenerate with')
    L.append('   `make views`, do not edit. Slews 20-80 %, delays 50 % -> 50 % of each pin\'s own supply. */')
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
          '  nom_voltage : %.2f;' % cond[cond_key[out_level]],
          '  input_threshold_pct_rise : 50;',
          '  input_threshold_pct_fall : 50;',
          '  output_threshold_pct_rise : 50;',
          '  output_threshold_pct_fall : 50;',
          '  slew_lower_threshold_pct_rise : 20;',
          '  slew_lower_threshold_pct_fall : 20;',
          '  slew_upper_threshold_pct_rise : 80;',
          '  slew_upper_threshold_pct_fall : 80;',
          '  slew_derate_from_library : 1;',
          '  default_max_transition : %g;' % SLEWS[-1],
          '  voltage_map (VDD, %.2f);' % cond['vdd'],
          '  voltage_map (IOVDD, %.2f);' % cond['iovdd'],
          '  voltage_map (VSS, 0);',
          '  operating_conditions (%s) {' % corner,
          '    process : 1;',
          '    temperature : %g;' % cond['temp'],
          '    voltage : %.2f;' % cond[cond_key[out_level]],
          '  }',
          '  default_operating_conditions : %s;' % corner,
          '  lu_table_template (apstep_delay_%dx%d) {' % (len(SLEWS), len(LOADS)),
          '    variable_1 : input_net_transition;',
          '    variable_2 : total_output_net_capacitance;',
          '    index_1 ("%s");' % idx1,
          '    index_2 ("%s");' % idx2,
          '  }',
          '  power_lut_template (apstep_power_%dx%d) {' % (len(SLEWS), len(LOADS)),
          '    variable_1 : input_transition_time;',
          '    variable_2 : total_output_net_capacitance;',
          '    index_1 ("%s");' % idx1,
          '    index_2 ("%s");' % idx2,
          '  }']
    dt = 'apstep_delay_%dx%d' % (len(SLEWS), len(LOADS))
    pt = 'apstep_power_%dx%d' % (len(SLEWS), len(LOADS))
    leak_total = [r['VDD'] + r['IOVDD'] for r in d['leakage']]
    L.append('  cell (%s) {' % cell)
    L.append('    area : %s;' % ('%g' % (pin_info['width_um'] * pin_info['height_um'])))
    L.append('    dont_touch : true;')
    L.append('    is_level_shifter : true;')
    lo, hi = common.corner_conditions('ss'), common.corner_conditions('ff')   # the slowest and fastest supplies
    L.append('    level_shifter_type : %s;' % ('LH' if in_level == 'VDD' else 'HL'))
    L.append('    input_voltage_range (%.2f, %.2f);' % (lo[cond_key[in_level]], hi[cond_key[in_level]]))
    L.append('    output_voltage_range (%.2f, %.2f);' % (lo[cond_key[out_level]], hi[cond_key[out_level]]))
    if enable_pins:
        L.append('    is_isolation_cell : true;')
    L.append('    cell_leakage_power : %s;' % fmt_leak(sum(leak_total) / len(leak_total)))
    for r in d['leakage']:
        for s in powers:
            L += ['    leakage_power () {',
                  '      when : "%s";' % when_string(tt['inputs'], r['vector']),
                  '      related_pg_pin : %s;' % s,
                  '      value : %s;' % fmt_leak(r[s]),
                  '    }']
    # The main rail: a slice's IOVDD (its output domain); a row cell's power rail
    # (the supply drawn as the row's rail, SHAPE ABUTMENT: VDD).
    if common.is_row(pin_info):
        main = [p['name'] for p in pin_info['pins'] if p['use'] == 'POWER' and p.get('shape') == 'ABUTMENT']
    else:
        main = ['IOVDD']
    for sp in supplies:
        ground = sp not in powers
        L += ['    pg_pin (%s) {' % sp, '      voltage_name : %s;' % sp,
              '      pg_type : %s;' % ('primary_ground' if ground else 'primary_power')]
        if sp in main:
            L.append('      std_cell_main_rail : true;')
        L.append('    }')
    caps = {}
    for a in d['arcs']:
        caps.setdefault(a['arc']['from'], a['cap'])
    for n in tt['inputs']:
        sup = common.level_of(pin_info, n)
        c = caps[n]
        # a down-shifter's 3.3 V input has no IOVDD pin: its level is IOVDD's voltage,
        # its related power pin the cell's own supply
        rel = sup if sup in powers else powers[0]
        L += ['    pin (%s) {' % n,
              '      direction : input;',
              '      related_power_pin : %s;' % rel,
              '      related_ground_pin : VSS;',
              '      input_signal_level : %s;' % sup]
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
              '      max_transition : %g;' % SLEWS[-1],
              '    }']
    for o in outputs:
        # X is off when its own supply is; without an enable input also when the input's is
        need = [out_level] if enable_pins else [s for s in powers]
        pdf = ' + '.join(['!' + s for s in powers if s in need] + [g for g in supplies if g not in powers])
        L += ['    pin (%s) {' % o,
              '      direction : output;',
              '      function : "%s";' % common.function_string(tt, o),
              '      related_power_pin : %s;' % out_level,
              '      related_ground_pin : VSS;',
              '      power_down_function : "%s";' % pdf,
              '      max_capacitance : %g;' % LOADS[-1]]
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
    ap.add_argument('--corner', default='tt', choices=common.CORNERS)
    ap.add_argument('--tool', default=None, help='apstep-views (default build/cmake/apstep-views)')
    ap.add_argument('--build', default=os.path.join(common.REPO, 'build', 'views'))
    ap.add_argument('--out', default=None, help='Liberty file (default views/lib/CELL_CORNER.lib)')
    ap.add_argument('-j', '--jobs', type=int, default=None)
    a = ap.parse_args(argv)
    try:
        prep = common.prepare(a.cell, a.tool or common.default_tool(), a.build)
        d = characterize(a.cell, prep, a.corner, a.build, a.jobs)
        out = a.out or os.path.join(common.VIEWS_DIR, 'lib', '%s_%s.lib' % (a.cell, a.corner))
        write_text(out, liberty_text(d))
        print('wrote %s' % out)
    except ViewsError as e:
        print('characterize.py: %s' % e, file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
