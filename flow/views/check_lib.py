#!/usr/bin/python3
"""check_lib.py - what a Liberty file of an apstep cell must be, each check printed PASS/FAIL.

    check_lib.py --lib CELL_OP.lib --cell CELL --op OP [--netlist EXTRACTED.spice] [--build DIR] [--tol 0.05]

  leakage   no negative leakage: cell_leakage_power and every leakage_power (per state
            and pg pin) >= 0 (liberty.py reads the file, no regular expressions);
  energy    no arc whose internal energy summed over its pg pins is negative, at any
            table point, rising or falling;
  monotonic delay and transition never fall as the load rises (every row of every
            cell_rise/cell_fall/rise_transition/fall_transition table);
  sta       `sta` reads the file alone with no warning: the function, the pg_pins and
            the arcs the Verilog model implies (report_lib_cell);
  sta_kit   `sta` reads the kit's stdcell Liberty of the same corner and then this file
            with no warning, and in a design with a kit buffer on the cell's VDD side
            reports a path through every arc of the cell and its power (internal and
            leakage above zero);
  mid       (with --netlist) every arc re-simulated at one middle table point (index
            3 of 7 in slew and in load) with flow/spice/ls_bench.py, a bench written
            apart from the characterizer, through a wrapper subckt that hands the
            bench's A the arc's input (an ideal inversion for a negative-unate arc),
            its "VDD" the input's level and its "IOVDD" the output's, every other supply
            of the cell its own source; rise and fall delay each within --tol of the
            table value.
"""
import argparse
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
from flow.views import common  # noqa: E402
from flow import kit  # noqa: E402
from flow.spice import ls_bench  # noqa: E402
from flow.views import liberty  # noqa: E402

MID_POINT = (3, 3)      # (slew, load) index of the re-simulated table point: the middle of 7
KIT_BUFFER = 'sg13g2_buf_1'


def run_sta(script, cwd):
    tcl = os.path.join(cwd, 'sta.tcl')
    with open(tcl, 'w') as f:
        f.write(script + '\nexit\n')
    p = subprocess.run(['sta', '-no_init', '-no_splash', '-exit', tcl], capture_output=True, text=True, cwd=cwd,
                       timeout=300)
    return p.returncode, p.stdout + p.stderr


def lib_cell_pins(lib):
    """Pins of the (single) cell, read off the Liberty text: {name: direction}."""
    with open(lib) as f:
        text = f.read()
    return dict(re.findall(r'pin \((\w+)\) \{\s*direction : (\w+);', text))


def want_pg_pins(cell):
    """The supply pins the cell's CDL declares (*.PININFO ...:B): ['VDD power', ...]."""
    info = common.cdl_pininfo(cell)
    sup = [n for n, d in info.items() if d == 'B'] or ['VDD', 'IOVDD', 'VSS']
    return ['%s %s' % (n, 'ground' if n == 'VSS' else 'power') for n in sup]


def sta_check(lib, cell, want_function=None, want_arcs=()):
    with tempfile.TemporaryDirectory(prefix='apstep_sta_') as d:
        rc, out = run_sta('read_liberty {%s}\nreport_lib_cell {%s}' % (os.path.abspath(lib), cell), d)
    bad = [l for l in out.splitlines() if re.search(r'warning|error', l, re.I)]
    problems = list(bad[:5])
    if rc != 0:
        problems.append('sta exit %d' % rc)
    if 'Cell %s' % cell not in out:
        problems.append('no cell %s in the report' % cell)
    for s in want_pg_pins(cell):
        if not re.search(r'^\s*%s\s*$' % s, out, re.M):
            problems.append('no pg_pin "%s"' % s)
    if want_function and ('function=%s' % want_function) not in out:
        problems.append('function is not %s' % want_function)
    for a, x in want_arcs:
        if not re.search(r'^\s*%s -> %s\s*$' % (a, x), out, re.M):
            problems.append('no arc %s -> %s' % (a, x))
    return not problems, '; '.join(problems), out


def lib_cell(lib):
    g = liberty.parse(lib)
    cells = g.find('cell')
    if len(cells) != 1:
        raise common.ViewsError('%s: %d cells (one expected)' % (lib, len(cells)))
    return g, cells[0]


def leakage_check(lib):
    _, c = lib_cell(lib)
    bad = []
    total = float(c.attrs.get('cell_leakage_power', 'nan'))
    if not total >= 0:
        bad.append('cell_leakage_power %s' % c.attrs.get('cell_leakage_power'))
    n = 0
    for lp in c.find('leakage_power'):
        n += 1
        v = float(lp.attrs.get('value', 'nan'))
        if not v >= 0:
            bad.append('when "%s" %s: %s pW' % (lp.attrs.get('when', ''), lp.attrs.get('related_pg_pin', ''), v))
    if not n:
        bad.append('no leakage_power group')
    return not bad, '; '.join(bad), '%d leakage_power values, cell_leakage_power %s pW' % (n, total)


def energy_check(lib):
    _, c = lib_cell(lib)
    bad, n = [], 0
    for pin in c.find('pin'):
        sums = {}
        for ip in pin.find('internal_power'):
            for kind in ('rise_power', 'fall_power'):
                for t in ip.find(kind):
                    vals = liberty.table_values(t)
                    key = (ip.attrs.get('related_pin'), kind)
                    acc = sums.setdefault(key, [[0.0] * len(r) for r in vals])
                    for i, r in enumerate(vals):
                        for j, v in enumerate(r):
                            acc[i][j] += v
        for (rel, kind), acc in sorted(sums.items()):
            n += 1
            worst = min((v, i, j) for i, r in enumerate(acc) for j, v in enumerate(r))
            if worst[0] < 0:
                bad.append('%s -> %s %s summed over the pg pins is %.5f pJ at slew index %d, load index %d' % (
                    rel, pin.name, kind, worst[0], worst[1], worst[2]))
    if not n:
        bad.append('no internal_power')
    return not bad, '; '.join(bad), '%d arc edges' % n


def monotonic_check(lib):
    _, c = lib_cell(lib)
    bad, n = [], 0
    for pin in c.find('pin'):
        for tg in pin.find('timing'):
            for kind in ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'):
                for t in tg.find(kind):
                    n += 1
                    for i, r in enumerate(liberty.table_values(t)):
                        for j in range(1, len(r)):
                            if r[j] < r[j - 1]:
                                bad.append('%s -> %s %s slew index %d: %.4f at load index %d, %.4f at %d' % (
                                    tg.attrs.get('related_pin'), pin.name, kind, i, r[j - 1], j - 1, r[j], j))
    if not n:
        bad.append('no timing table')
    return not bad, '; '.join(bad[:4]), '%d tables' % n


def kit_lib_of(lib):
    """The kit's stdcell Liberty of the file's corner (its operating_conditions name the
    kit's IO library of that corner; flow/corners.json gives the stdcell one)."""
    g, _ = lib_cell(lib)
    oc = g.find('operating_conditions')
    if len(oc) != 1:
        raise common.ViewsError('%s: %d operating_conditions' % (lib, len(oc)))
    for p in kit.corner_names():
        k = kit.corner(p)
        if oc[0].name.startswith(k['kit_io']):
            return os.path.join(common.kit_dir(), 'libs.ref', 'sg13g2_stdcell', 'lib', k['kit_stdcell'] + '.lib')
    raise common.ViewsError('%s: operating_conditions %s names no kit corner' % (lib, oc[0].name))


def sta_kit_check(lib, cell):
    """The kit's library of the same corner and this one in one OpenSTA: no warning, a
    path through every arc, power of the cell."""
    g, c = lib_cell(lib)
    kit_lib = kit_lib_of(lib)
    pins = {p.name: p.attrs.get('direction') for p in c.find('pin')}
    ins = [n for n, d in pins.items() if d == 'input']
    outs = [n for n, d in pins.items() if d == 'output']
    arcs = [(tg.attrs['related_pin'], p.name) for p in c.find('pin') for tg in p.find('timing')]
    lh = c.attrs.get('level_shifter_type') == 'LH'
    data = [p.name for p in c.find('pin') if p.attrs.get('level_shifter_data_pin') == 'true']
    v = ['module top (%s);' % ', '.join(ins + outs)]
    v += ['  input %s;' % n for n in ins] + ['  output %s;' % n for n in outs]
    conn = {n: n for n in ins + outs}
    # the kit's buffer on the cell's VDD side: before the data input of an up shifter,
    # after the output of a down shifter
    if lh:
        for n in data:
            v.append('  wire %s_k;' % n)
            v.append('  %s kb_%s (.A(%s), .X(%s_k));' % (KIT_BUFFER, n, n, n))
            conn[n] = n + '_k'
    else:
        for o in outs:
            v.append('  wire %s_k;' % o)
            v.append('  %s kb_%s (.A(%s_k), .X(%s));' % (KIT_BUFFER, o, o, o))
            conn[o] = o + '_k'
    v.append('  %s u (%s);' % (cell, ', '.join('.%s(%s)' % (n, conn[n]) for n in ins + outs)))
    v.append('endmodule')
    with tempfile.TemporaryDirectory(prefix='apstep_sta_') as d:
        with open(os.path.join(d, 'top.v'), 'w') as f:
            f.write('\n'.join(v) + '\n')
        s = ['read_liberty {%s}' % kit_lib, 'read_liberty {%s}' % os.path.abspath(lib), 'read_verilog top.v',
             'link_design top', 'create_clock -name vclk -period 50',
             'set_input_delay 0 -clock vclk [all_inputs]', 'set_output_delay 0 -clock vclk [all_outputs]',
             'set_input_transition 0.1 [all_inputs]', 'set_load 0.01 [all_outputs]']
        for a, x in arcs:
            s += ['puts "ARC %s %s"' % (a, x),
                  'report_checks -through [get_pins u/%s] -through [get_pins u/%s] -format full -digits 4' % (a, x)]
        s += ['set_power_activity -global -activity 0.2 -duty 0.5', 'puts "POWER"',
              'report_power -instances [get_cells u] -digits 6']
        rc, out = run_sta('\n'.join(s), d)
    problems = [l.strip() for l in out.splitlines() if re.search(r'warning|error', l, re.I)][:5]
    if rc != 0:
        problems.append('sta exit %d' % rc)
    parts = re.split(r'^ARC (\S+) (\S+)$', out, flags=re.M)
    seen = {}
    for k in range(1, len(parts) - 2, 3):
        body = parts[k + 2].split('POWER')[0]
        seen[(parts[k], parts[k + 1])] = ('u/%s' % parts[k + 1] in body and 'slack' in body
                                           and 'No paths found' not in body)
    for a in arcs:
        if not seen.get(a):
            problems.append('no path through %s -> %s' % a)
    pw = out.split('POWER', 1)[1] if 'POWER' in out else ''
    m = re.search(r'^\s*([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+u\s*$', pw, re.M)
    if not m:
        problems.append('report_power gives no line for the instance u')
        nums = 'no power line'
    else:
        internal, switching, leak, total = (float(x) for x in m.groups())
        nums = 'u: internal %.3g W, switching %.3g W, leakage %.3g W' % (internal, switching, leak)
        if not internal > 0:
            problems.append('internal power of u is %g W' % internal)
        if not leak > 0:
            problems.append('leakage of u is %g W' % leak)
    return not problems, '; '.join(problems), '%s with %s: arcs %s; %s' % (
        os.path.basename(lib), os.path.basename(kit_lib), ', '.join('%s->%s' % a for a in arcs), nums)


def _pin_voltage(c, pin, vmap):
    """A signal's swing: its input_signal_level's voltage, else (a down shifter's input with
    no pg pin of its level) the top of input_voltage_range at a data input, else its
    related power pin's."""
    p = c.find('pin', pin)[0]
    if p.attrs.get('input_signal_level'):
        return vmap[p.attrs['input_signal_level']]
    if p.attrs.get('direction') == 'input' and p.attrs.get('level_shifter_data_pin') == 'true':
        return None
    return vmap[p.attrs['related_power_pin']]


def mid_check(lib, cell, op, netlist, build, tol=0.05):
    """[(name, ok, detail, note)] per arc: the table's middle point against ls_bench."""
    g, c = lib_cell(lib)
    c._lib = g
    cond = common.corner_conditions(kit.operating_point(cell, op)['name'])
    cond_op = kit.operating_point(cell, op)
    tmpl = {t.name: t for t in g.find('lu_table_template')}
    out = []
    for pin in c.find('pin'):
        for tg in pin.find('timing'):
            a, x, sense = tg.attrs['related_pin'], pin.name, tg.attrs['timing_sense']
            tabs = {k: liberty.table_values(tg.find(k)[0]) for k in ('cell_rise', 'cell_fall', 'rise_transition',
                                                                     'fall_transition')}
            t = tmpl[tg.find('cell_rise')[0].name]
            idx = {k: [float(v) for v in args[0].split(',')] for k, args in t.complex if k.startswith('index_')}
            i, j = MID_POINT
            slew, load = idx['index_1'][i], idx['index_2'][j]
            want = {'rise': tabs['cell_rise'][i][j], 'fall': tabs['cell_fall'][i][j]}
            # the arc's other inputs at the values that let it through (the model's first such)
            tt = common.truth_table(cell, common_pin_info(cell, netlist), work=os.path.join(build, 'iv_%s_%s_%s' % (cell, op, a)))
            arc = [r for r in common.arcs(tt) if r['from'] == a and r['to'] == x][0]
            wrap = os.path.join(build, '%s_%s_%s_mid_wrapper.spice' % (cell, op, a))
            os.makedirs(build, exist_ok=True)
            vmap = {k: float(v) for k, v in (ar for name, ar in g.complex if name == 'voltage_map')}
            v_in = _pin_voltage(c, a, vmap)
            if v_in is None:                        # a down shifter's input: its level's voltage at this op
                v_in = cond_op['supplies'][common.level_of(common_pin_info(cell, netlist), a)]
            v_out = _pin_voltage(c, x, vmap)
            _wrapper_with(netlist, cell, c, a, x, sense, arc['side'], wrap, vmap, v_in, v_out)
            ramp = slew / 0.6
            period = max(20.0, 2 * (2 * ramp + 4 * (max(want.values()) + max(tabs['rise_transition'][i][j],
                                                                           tabs['fall_transition'][i][j]))))
            r = ls_bench.run_bench(wrap, 'apstep_mid_wrap', cond_op['name'], load=load * 1e-12,
                                   edge1090=ramp * 0.8 * 1e-9, period=period * 1e-9, build_dir=build,
                                   tag='%s_%s_%s_mid' % (cell, op, a), vdd=v_in, iovdd=v_out,
                                   temp=cond_op['temp'])
            got = {'rise': r['tpd_rise_s'], 'fall': r['tpd_fall_s']}
            name = 'mid: %s->%s at slew %g ns, load %g pF re-simulated (ls_bench) within %d %%' % (
                a, x, slew, load, round(100 * tol))
            if got['rise'] is None or got['fall'] is None:
                out.append((name, False, 'ls_bench measured no delay (%s)' % r.get('deck')))
                continue
            err = {e: abs(want[e] - got[e] * 1e9) / (got[e] * 1e9) for e in want}
            detail = 'Liberty rise %.4f fall %.4f ns, ngspice rise %.4f fall %.4f ns: off by %.1f %% / %.1f %%' % (
                want['rise'], want['fall'], got['rise'] * 1e9, got['fall'] * 1e9, 100 * err['rise'],
                100 * err['fall'])
            out.append((name, err['rise'] <= tol and err['fall'] <= tol, detail, detail))
    return out


_pin_cache = {}


def common_pin_info(cell, netlist):
    """The cell's pins (with levels) from the pins JSON apstep-views wrote beside the netlist."""
    p = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(netlist))), cell + '.pins.json')
    if p not in _pin_cache:
        _pin_cache[p] = common.load_pins(p)
    return _pin_cache[p]


def _wrapper_with(netlist, cell, c, arc_from, arc_to, sense, side, path, vmap, v_in, v_out):
    grounds = [p.name for p in c.find('pg_pin') if p.attrs.get('pg_type') == 'primary_ground']
    _, ports = ls_bench.subckt_ports(netlist, cell)
    lines = ['.subckt apstep_mid_wrap A X VDD IOVDD VSS']
    node = {}
    for s, v in vmap.items():
        if s in grounds:
            node[s] = 'VSS'
        elif abs(v - v_in) < 1e-9:
            node[s] = 'VDD'
        elif abs(v - v_out) < 1e-9:
            node[s] = 'IOVDD'
        else:
            node[s] = 'w_' + s.lower()
            lines.append('Vw_%s w_%s VSS %g' % (s.lower(), s.lower(), v))
    if sense == 'negative_unate':
        lines.append('Bw_inv w_in VSS V = v(VDD) - v(A)')
        node[arc_from] = 'w_in'
    else:
        node[arc_from] = 'A'
    node[arc_to] = 'X'
    for n, val in side.items():
        vs = _pin_voltage(c, n, vmap)
        if not val:
            node[n] = 'VSS'
        else:
            src = [s for s, v in vmap.items() if s not in grounds and vs is not None and abs(v - vs) < 1e-9]
            if not src:
                raise common.ViewsError('%s: no supply node for %s = 1' % (cell, n))
            node[n] = node[src[0]]
    conn = []
    for p in ports:
        if p in node:
            conn.append(node[p])
        elif ls_bench.SUB_RE.match(p):
            conn.append('VSS')
        else:
            raise common.ViewsError('port %s of %s has no node in the mid-point wrapper' % (p, cell))
    lines.append('XW %s %s' % (' '.join(conn), cell))
    lines.append('.ends')
    with open(netlist) as f:
        body = f.read()
    with open(path, 'w') as f:
        f.write(body.rstrip('\n') + '\n* check_lib.py: ls_bench roles around the cell\n' + '\n'.join(lines) + '\n')


def check(lib, cell, op, netlist=None, build=None, tol=0.05, sta_alone=True):
    results = []
    try:
        lib_cell(lib)
    except (liberty.LibertyError, common.ViewsError) as e:
        return [('read: %s parses' % os.path.basename(lib), False, str(e))]
    for name, fn in (('leakage: no negative leakage', leakage_check),
                     ('energy: no arc with negative internal energy summed over its pg pins', energy_check),
                     ('monotonic: delay and transition never fall as the load rises', monotonic_check)):
        ok, detail, note = fn(lib)
        results.append((name, ok, detail, note))
    if sta_alone:
        pin_dirs = lib_cell_pins(lib)
        want_arcs = [(n, 'X') for n, d in sorted(pin_dirs.items()) if d == 'input']
        fn = None
        try:
            fn = re.search(r'function : "([^"]*)"', open(lib).read()).group(1).replace(' & ', '*').replace(' | ', '+')
        except AttributeError:
            pass
        ok, detail, _ = sta_check(lib, cell, fn, want_arcs)
        results.append(('sta: %s reads with no warning; function %s, arcs %s' % (
            os.path.basename(lib), fn, ', '.join('%s->%s' % a for a in want_arcs)), ok, detail))
    try:
        ok, detail, note = sta_kit_check(lib, cell)
    except common.ViewsError as e:
        ok, detail, note = False, str(e), ''
    results.append(('sta_kit: with the kit\'s library of the corner, no warning, timing and power through the cell',
                    ok, detail, note))
    if netlist:
        build = build or tempfile.mkdtemp(prefix='apstep_mid_')
        try:
            results += mid_check(lib, cell, op, netlist, build, tol)
        except (common.ViewsError, ls_bench.BenchError, kit.KitError) as e:
            results.append(('mid: table middle point re-simulated', False, str(e)))
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--lib', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--op', required=True)
    ap.add_argument('--netlist', default=None)
    ap.add_argument('--build', default=None)
    ap.add_argument('--tol', type=float, default=0.05)
    a = ap.parse_args(argv)
    from flow.views import check_lef
    return 0 if check_lef.report(check(a.lib, a.cell, a.op, a.netlist, a.build, a.tol)) else 1


if __name__ == '__main__':
    sys.exit(main())
