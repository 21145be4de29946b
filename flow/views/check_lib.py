#!/usr/bin/python3
"""check_lib.py - a Liberty file reads cleanly in OpenSTA, and one arc re-simulated
independently lands within 10 % of what OpenSTA computes from the tables.

    check_lib.py --lib CELL_CORNER.lib --cell CELL --corner tt [--netlist EXTRACTED.spice]
                 [--build DIR] [--tol 0.10]

Checks (each printed PASS/FAIL; exit 1 on any failure):
  sta      `sta` reads the file with no warning or error; the cell has the function, the
           pg_pins and the timing arcs the Verilog model implies (report_lib_cell).
  arc      (with --netlist) the A -> X arc: flow/spice/ls_bench.py, a bench written
           apart from the characterizer (10-90 % input edge 50 ps = 37.5 ps 20-80 %,
           10 fF, 20 ns period, second period measured; other inputs at the values
           that let A through, lab 5 and row cells with ISO: ISO tied to VSS; a
           down-shifter (level_shifter_type HL) through a wrapper that gives the bench's
           "VDD" role, the input level, 3.3 V and its "IOVDD" role, the output's, to the
           cell's VDD), against OpenSTA's report_dcalc
           of the same arc at input slew 0.0375 ns and load 0.01 pF (interpolated from
           the tables). Rise and fall delay each within --tol.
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
from flow.spice import ls_bench  # noqa: E402

BENCH_EDGE_1090 = 50e-12
BENCH_LOAD = 10e-15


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


def sta_delays(lib, cell, pins, frm, to, slew_ns, load_pf, side):
    """OpenSTA's delays of the arc frm -> to at the given slew and load: (rise, fall) in ns,
    rise/fall named by the output edge."""
    ins = [n for n, d in pins.items() if d == 'input']
    outs = [n for n, d in pins.items() if d == 'output']
    v = ['module top (%s);' % ', '.join(ins + outs)]
    v += ['  input %s;' % n for n in ins] + ['  output %s;' % n for n in outs]
    v.append('  %s u (%s);' % (cell, ', '.join('.%s(%s)' % (n, n) for n in ins + outs)))
    v.append('endmodule')
    with tempfile.TemporaryDirectory(prefix='apstep_sta_') as d:
        with open(os.path.join(d, 'top.v'), 'w') as f:
            f.write('\n'.join(v) + '\n')
        s = ['read_liberty {%s}' % os.path.abspath(lib), 'read_verilog top.v', 'link_design top',
             'set_input_transition %g [get_ports %s]' % (slew_ns, frm),
             'set_load %g [get_ports %s]' % (load_pf, to)]
        s += ['set_case_analysis %d [get_ports %s]' % (val, n) for n, val in sorted(side.items())]
        s.append('report_dcalc -from [get_pins u/%s] -to [get_pins u/%s] -digits 5' % (frm, to))
        rc, out = run_sta('\n'.join(s), d)
    res = {}
    cur = None
    for line in out.splitlines():
        m = re.match(r'^\S+ ([\^v]) -> \S+ ([\^v])', line.strip())
        if m:
            cur = 'rise' if m.group(2) == '^' else 'fall'
        m = re.match(r'^Delay = ([-0-9.eE+]+)', line.strip())
        if m and cur and cur not in res:
            res[cur] = float(m.group(1))
    if 'rise' not in res or 'fall' not in res:
        raise common.ViewsError('report_dcalc gave no delays for %s -> %s:\n%s' % (frm, to, out))
    return res['rise'], res['fall']


def arc_check(lib, cell, corner, netlist, build, tol=0.10):
    """(ok, detail, numbers) of the A -> X arc against ls_bench."""
    pins = lib_cell_pins(lib)
    data = [n for n in pins if pins[n] == 'input' and n == 'A']
    outs = [n for n in pins if pins[n] == 'output']
    if not data or outs != ['X']:
        return False, 'cell has no A -> X (pins %s)' % pins, {}
    side = {n: 0 for n in pins if pins[n] == 'input' and n != 'A'}   # lab 5: ISO = 0 lets A through
    ties = {n: 'VSS' for n in side}
    slew = BENCH_EDGE_1090 / 0.8 * 0.6 * 1e9                         # 20-80 % of the bench's linear ramp, ns
    rise, fall = sta_delays(lib, cell, pins, 'A', 'X', slew, BENCH_LOAD * 1e12, side)
    kind = re.search(r'level_shifter_type : (\w+);', open(lib).read())
    os.makedirs(build, exist_ok=True)
    if kind and kind.group(1) == 'HL':
        # ls_bench drives A from 0 to its "VDD" and measures X at half its "IOVDD": a
        # down-shifter's input is 3.3 V and its output (and only supply) is VDD. A
        # wrapper with the bench's five roles hands the cell its VDD from "IOVDD".
        cond = common.corner_conditions(corner)
        _, ports = ls_bench.subckt_ports(netlist, cell)
        role = {'VDD': 'IOVDD'}
        wrap = os.path.join(build, '%s_hl_wrapper.spice' % cell)
        with open(netlist) as f:
            body = f.read()
        with open(wrap, 'w') as f:
            f.write(body.rstrip('\n') + '\n* the bench roles: A at 3.3 V ("VDD"), the cell\'s VDD from "IOVDD"\n')
            f.write('.subckt hl_wrap A X VDD IOVDD VSS %s\n' % ' '.join(ties))
            f.write('XW %s %s\n' % (' '.join(role.get(p, p) if not ls_bench.SUB_RE.match(p) else 'VSS'
                                              for p in ports), cell))
            f.write('.ends\n')
        r = ls_bench.run_bench(wrap, 'hl_wrap', corner, ties=ties, load=BENCH_LOAD, edge1090=BENCH_EDGE_1090,
                               build_dir=build, tag='%s_%s_arccheck' % (cell, corner),
                               vdd=cond['iovdd'], iovdd=cond['vdd'])
    else:
        r = ls_bench.run_bench(netlist, cell, corner, ties=ties, load=BENCH_LOAD, edge1090=BENCH_EDGE_1090,
                               build_dir=build, tag='%s_%s_arccheck' % (cell, corner))
    sim_r, sim_f = r['tpd_rise_s'], r['tpd_fall_s']
    if sim_r is None or sim_f is None:
        return False, 'ls_bench measured no delay (%s)' % r.get('deck'), {}
    sim_r, sim_f = sim_r * 1e9, sim_f * 1e9
    er, ef = abs(rise - sim_r) / sim_r, abs(fall - sim_f) / sim_f
    nums = {'sta_rise': rise, 'sta_fall': fall, 'sim_rise': sim_r, 'sim_fall': sim_f, 'err_rise': er, 'err_fall': ef}
    detail = ('A->X at %.4f ns / %g pF: Liberty (OpenSTA) rise %.4f fall %.4f ns, ngspice (ls_bench) rise %.4f '
              'fall %.4f ns, off by %.1f %% / %.1f %%' % (slew, BENCH_LOAD * 1e12, rise, fall, sim_r, sim_f,
                                                          100 * er, 100 * ef))
    return er <= tol and ef <= tol, detail, nums


def check(lib, cell, corner, netlist=None, build=None, tol=0.10):
    results = []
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
    if netlist:
        build = build or tempfile.mkdtemp(prefix='apstep_arc_')
        try:
            ok, detail, _ = arc_check(lib, cell, corner, netlist, build, tol)
        except common.ViewsError as e:
            ok, detail = False, str(e)
        results.append(('arc: re-simulated A->X within %d %% of the Liberty' % round(100 * tol), ok, detail,
                        detail if ok else ''))
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--lib', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--corner', required=True)
    ap.add_argument('--netlist', default=None)
    ap.add_argument('--build', default=None)
    ap.add_argument('--tol', type=float, default=0.10)
    a = ap.parse_args(argv)
    from flow.views import check_lef
    return 0 if check_lef.report(check(a.lib, a.cell, a.corner, a.netlist, a.build, a.tol)) else 1


if __name__ == '__main__':
    sys.exit(main())
