#!/usr/bin/env python3
"""power_seq.py - power-sequencing bench of a level shifter (IHP-Open-PDK issue 761:
"verified across corners and during power up/down").

Every run starts from nothing (every node at 0 V, a transient with `uic`): IOVDD ramps up
first with VDD off, so the latch settles as the devices and capacitances of the layout make
it (a DC operating point of a bistable latch with both pull-downs off is whatever state the
solver finds). Then IOVDD stays on (the corner's value, from ls_bench.CORNERS) and VDD, the
core supply, is off, ramps up, stays on, ramps down and stays off:

    IOVDD 0 -> IOVDD in T_IOUP, then on; VDD 0 V through T_IOUP, then
    VDD   0 V for T_OFF1 | 0 -> VDD in T_RAMP | VDD for T_ON | VDD -> 0 in T_RAMP | 0 V for T_OFF2
          defaults 1 us; 200 ns, 1 us, 500 ns, 1 us, 300 ns (4 us in all; --times)

and VDD floating: the same IOVDD power-up with VDD held at 0 V, then VDD let go (no source;
1 GOhm to VSS) for FLOAT_HOLD (10 us, five times 1 GOhm by the cell's few fF on VDD): the
values at the end.
The input A is held in one state per run:
    up shifter   (A in the VDD domain)    'A=0' (held at VSS) and 'A=VDD' (A follows VDD:
                                          a core driver whose input is high)
    down shifter (A in the 3.3 V domain)  'A=0' and 'A=IOVDD'
An isolation input (rowcells.info: ISO / EN with its stated level) is run asserted and
released. X has 10 fF to ground (ls_bench's load).

Measured per window (ioup, off1, up, on, down, off2) and for the floating point: X min / max,
I(IOVDD) and I(VDD) peak (largest |i|), average, and the value at the window's end
(positive = drawn from the supply). The verdict of an up shifter's run (check_power_down,
the issue-17 rule: a 3.3 V load stays off while the core is off or ramping): X within
rail_tol (5 %) of IOVDD of 0 V once IOVDD is up with VDD off (end of ioup), while VDD stays
off (off1), with VDD floating, and, with A held at 0, in every window with IOVDD up; X while
IOVDD itself ramps is reported. The verdict of an
isolated run (check_isolation):
X within rail_tol (5 %) of IOVDD of its stated level at every time point with IOVDD up and
in the floating point; the peak |I(IOVDD)| over the sequence with IOVDD up at most ISO_IOVDD_PEAK_MAX_A =
1 uA (charging junction and gate capacitances as internal nodes move with VDD peaks at
0.1-0.3 uA; a latch or output crowbar draws 40-250 uA); and with VDD floating the static
I(IOVDD) at most ISO_IOVDD_STATIC_MAX_A = 1 nA (lab 5's isolation_dc bound).

    power_seq.py NETLIST --subckt C [--corner tt] [--pins A=..] [--tie ISO=IOVDD] [--down] [--json]
As a module: run(netlist, subckt, corner, pins, ties, shift, a_case, ...) -> dict.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
os.environ.setdefault('OMP_WAIT_POLICY', 'passive')
from flow import kit  # noqa: E402
from flow.spice import ls_bench  # noqa: E402

DEFAULT_TIMES = {'ioup': 1e-6, 'off1': 200e-9, 'ramp': 1e-6, 'on': 500e-9, 'off2': 300e-9}
ISO_IOVDD_PEAK_MAX_A = 1e-6
ISO_IOVDD_STATIC_MAX_A = 1e-9
WINDOWS = ('ioup', 'off1', 'up', 'on', 'down', 'off2')
IOVDD_ON = WINDOWS[1:]   # the windows with IOVDD up
LOAD_F = 10e-15
FLOAT_HOLD = 10e-6   # VDD floating: held this long after IOVDD is up (5 x 1 GOhm x a few fF), then read


def a_cases(shift):
    return ('A=0', 'A=VDD') if shift == 'up' else ('A=0', 'A=IOVDD')


def edges(times):
    t0 = times['ioup']
    t1 = t0 + times['off1']
    t2 = t1 + times['ramp']
    t3 = t2 + times['on']
    t4 = t3 + times['ramp']
    t5 = t4 + times['off2']
    return {'ioup': (0.0, t0), 'off1': (t0, t1), 'up': (t1, t2), 'on': (t2, t3), 'down': (t3, t4),
            'off2': (t4, t5)}


def _a_line(a_case):
    if a_case == 'A=0':
        return 'VA a 0 0'
    if a_case == 'A=VDD':
        return 'EA a 0 vdd 0 1'
    if a_case == 'A=IOVDD':
        return 'EA a 0 iovdd 0 1'
    raise ls_bench.BenchError('APS-PSEQ-001', 'unknown input case %s' % a_case)


# What the decks write when given vectors to save (the stress check, flow/spice/stress.py):
# the transient (first column time) and the floating transient (IOVDD up, VDD let go).
SAVE_FILES = {'seq': 'saved_seq.txt', 'floating': 'saved_floating.txt'}


def _save_lines(save, key):
    if not save:
        return []
    return ['set wr_singlescale', 'set wr_vecnames', 'option numdgt=7',
            'wrdata %s %s' % (SAVE_FILES[key], ' '.join('v(%s)' % v for v in save))]


def build_deck(netlist_copy, subckt, nodes, cond, corner, a_case, times, load=LOAD_F, save=()):
    mdl = os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', 'models')
    w = edges(times)
    vdd, vio = cond['vdd'], cond['iovdd']
    t0, t1, t2, t3, t4, t5 = (w[k][1] for k in WINDOWS)
    L = ['* power_seq deck: %s corner %s %s' % (subckt, corner, a_case),
         '.lib %s/cornerMOSlv.lib mos_%s' % (mdl, corner),
         '.lib %s/cornerMOShv.lib mos_%s' % (mdl, corner),
         '.lib %s/cornerRES.lib res_typ' % mdl,
         '.include %s' % os.path.basename(netlist_copy),
         '.temp %g' % cond['temp'],
         '.options savecurrents=0 reltol=1e-4 abstol=1e-14 chgtol=1e-17',
         'VIOVDD iovdd 0 PWL(0 0 %g %g)' % (t0, vio),
         'VVSS vss 0 0',
         'VVDD vdd 0 PWL(0 0 %g 0 %g %g %g %g %g 0 %g 0)' % (t1, t2, vdd, t3, vdd, t4, t5),
         _a_line(a_case),
         'CL x 0 %g' % load,
         'XDUT %s %s' % (' '.join(nodes), subckt),
         '.control', 'set noaskquit',
         'tran 0.5n %g 0 2n uic' % t5] + _save_lines(save, 'seq') + [
         'let iio = -i(VIOVDD)', 'let idd = -i(VVDD)', 'let vx = v(x)']
    names = []
    for win, (a, b) in w.items():
        for q, sig in (('x', 'vx'), ('io', 'iio'), ('dd', 'idd')):
            for fn in ('min', 'max', 'avg'):
                n = '%s_%s_%s' % (win, q, fn)
                L.append('meas tran %s %s %s from=%g to=%g' % (n, fn, sig, a, b))
                names.append(n)
            n = '%s_%s_end' % (win, q)
            L.append('meas tran %s find %s at=%g' % (n, sig, b * (1 - 1e-6)))
            names.append(n)
    for n in names:
        L.append('echo RESULT %s $&%s' % (n, n))
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def build_float_deck(netlist_copy, subckt, nodes, cond, corner, a_case, load=LOAD_F, times=None, save=()):
    """VDD floating: IOVDD ramped from 0 V as in the sequence with VDD held at 0 V (every node
    starting at 0 V), then VDD let go (a switch opens, 1 GOhm to VSS stays) and left to settle
    for FLOAT_HOLD; the values at the end. `save`: the vectors written after the transient."""
    times = dict(DEFAULT_TIMES, **(times or {}))
    t0, t1 = times['ioup'], times['ioup'] + FLOAT_HOLD
    mdl = os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', 'models')
    L = ['* power_seq deck, VDD floating: %s corner %s %s' % (subckt, corner, a_case),
         '.lib %s/cornerMOSlv.lib mos_%s' % (mdl, corner),
         '.lib %s/cornerMOShv.lib mos_%s' % (mdl, corner),
         '.lib %s/cornerRES.lib res_typ' % mdl,
         '.include %s' % os.path.basename(netlist_copy),
         '.temp %g' % cond['temp'],
         '.options savecurrents=0 reltol=1e-4 abstol=1e-14 chgtol=1e-17',
         'VIOVDD iovdd 0 PWL(0 0 %g %g)' % (t0, cond['iovdd']),
         'VVSS vss 0 0',
         'RVDD vdd 0 1G',
         'SVDD vdd 0 hold 0 SHOLD',
         'VHOLD hold 0 PWL(0 1 %g 1 %g 0)' % (t0, t0 + 1e-9),
         '.model SHOLD sw vt=0.5 vh=0.1 ron=1 roff=1e16',
         _a_line(a_case),
         'CL x 0 %g' % load,
         'XDUT %s %s' % (' '.join(nodes), subckt),
         '.control', 'set noaskquit', 'tran 1n %g 0 5n uic' % t1] + _save_lines(save, 'floating') + [
         'let iio = -i(VIOVDD)',
         'meas tran fl_x find v(x) at=%.9e' % (t1 - 1e-9),
         'meas tran fl_vdd find v(vdd) at=%.9e' % (t1 - 1e-9),
         'meas tran fl_io find iio at=%.9e' % (t1 - 1e-9),
         'echo RESULT fl_x $&fl_x', 'echo RESULT fl_vdd $&fl_vdd', 'echo RESULT fl_io $&fl_io',
         'quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def _ngspice(run_dir, deck_name, text, timeout):
    with open(os.path.join(run_dir, deck_name), 'w') as f:
        f.write(text)
    env = dict(os.environ)
    k = ls_bench.kit_dir()
    env = kit.tool_env(env)
    p = subprocess.run(['ngspice', '-b', deck_name], cwd=run_dir, env=env, capture_output=True, text=True,
                       timeout=timeout)
    log = p.stdout + '\n' + p.stderr
    with open(os.path.join(run_dir, deck_name + '.log'), 'w') as f:
        f.write(log)
    return ls_bench.parse_results(log), p.returncode


def run(netlist, subckt, corner='tt', pins=None, ties=None, shift='up', a_case='A=0', times=None,
        build_dir=None, tag=None, timeout=600, save=None, vdd=None, iovdd=None, temp=None):
    """save: None, or a function port_map -> [ngspice vectors] ({port: bench node}, lower
    case), written after the transient and the floating point: out['saved'] gives the
    files ({'seq': path, 'floating': path}) and out['port_map'].
    vdd / iovdd / temp override the corner's values (as ls_bench.run_bench's do): a
    wide-range cell maps its VDDL to the bench's VDD and its VDD to the bench's IOVDD."""
    times = dict(DEFAULT_TIMES, **(times or {}))
    cond = dict(ls_bench.CORNERS[corner])
    for k, v in (('vdd', vdd), ('iovdd', iovdd), ('temp', temp)):
        if v is not None:
            cond[k] = v
    pins = dict(pins or {})
    for r in ls_bench.ROLES:
        pins.setdefault(r, r)
    name, ports = ls_bench.subckt_ports(netlist, subckt)
    nodes = ls_bench.map_ports(ports, pins, ties or {}, optional=('IOVDD',) if shift == 'down' else ())
    run_dir = os.path.join(build_dir or os.path.join(ls_bench.REPO, 'build', 'power_seq'),
                           tag or '%s_%s_%s' % (name, corner, re.sub(r'\W', '', a_case)))
    os.makedirs(run_dir, exist_ok=True)
    shutil.copy(os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', '.spiceinit'),
                os.path.join(run_dir, '.spiceinit'))
    ncopy = os.path.join(run_dir, 'dut.spice')
    ls_bench.copy_netlist(netlist, ncopy)
    port_map = {p.lower(): n for p, n in zip(ports, nodes)}
    vectors = list(save(port_map)) if save else []
    for f in SAVE_FILES.values():   # never read a file an earlier run left behind
        if os.path.exists(os.path.join(run_dir, f)):
            os.remove(os.path.join(run_dir, f))
    r, rc = _ngspice(run_dir, 'seq.sp', build_deck(ncopy, name, nodes, cond, corner, a_case, times,
                                                   save=vectors), timeout)
    fl, rc2 = _ngspice(run_dir, 'float.sp', build_float_deck(ncopy, name, nodes, cond, corner, a_case,
                                                             times=times, save=vectors), timeout)
    out = {'subckt': name, 'corner': corner, 'temp_C': cond['temp'], 'VDD': cond['vdd'], 'IOVDD': cond['iovdd'],
           'a_case': a_case, 'ties': dict(ties or {}), 'shift': shift, 'times_s': times,
           'windows_s': edges(times), 'load_F': LOAD_F, 'run_dir': run_dir, 'ngspice_rc': [rc, rc2],
           'windows': {}}
    if save:
        out['port_map'] = port_map
        out['saved'] = {k: os.path.join(run_dir, f) for k, f in SAVE_FILES.items()}
    for win in WINDOWS:
        d = {}
        for q in ('x', 'io', 'dd'):
            for fn in ('min', 'max', 'avg', 'end'):
                d['%s_%s' % (q, fn)] = r.get('%s_%s_%s' % (win, q, fn))
        for q in ('io', 'dd'):
            a, b = d['%s_min' % q], d['%s_max' % q]
            d['%s_peak' % q] = None if a is None or b is None else max(abs(a), abs(b))
        out['windows'][win] = d
    out['floating'] = {'x': fl.get('fl_x'), 'vdd': fl.get('fl_vdd'), 'io': fl.get('fl_io')}
    vals = [out['windows'][w]['io_peak'] for w in IOVDD_ON]
    out['io_peak'] = None if None in vals else max(vals)
    xs = [out['windows'][w][k] for w in IOVDD_ON for k in ('x_min', 'x_max')]
    out['x_range'] = None if None in xs else [min(xs), max(xs)]
    out['complete'] = None not in vals and None not in xs and out['floating']['x'] is not None
    return out


def check_power_down(res, rail_tol=0.05):
    """Problems (list of str) of an up shifter's run against the power-down rule: X at 0 V
    (within rail_tol of IOVDD) once IOVDD has powered up with VDD off (end of window ioup),
    while VDD stays off (window off1) and with VDD floating; with A held at 0, X at 0 V in
    every window with IOVDD up. X while IOVDD itself ramps (the peak of window ioup) is
    reported, not judged: the rule is about IOVDD on."""
    if res['shift'] != 'up':
        return []
    tol = rail_tol * res['IOVDD']
    if not res['complete']:
        return ['ngspice gave no complete result (%s)' % res['run_dir']]
    bad = []
    w = res['windows']
    if abs(w['ioup']['x_end']) > tol:
        bad.append('X = %.2f V once IOVDD is up with VDD off' % w['ioup']['x_end'])
    if w['off1']['x_max'] > tol:
        bad.append('X up to %.2f V while VDD is off' % w['off1']['x_max'])
    if abs(res['floating']['x']) > tol:
        bad.append('X = %.2f V with VDD floating' % res['floating']['x'])
    if res['a_case'] == 'A=0':
        for win in IOVDD_ON[1:]:
            if w[win]['x_max'] > tol:
                bad.append('X up to %.2f V with A = 0 in window %s' % (w[win]['x_max'], win))
    return bad


def damage_output_node(netlist, dst):
    """A damaged copy of an up shifter's extracted netlist whose output follows the other node
    of its latch (the fault of apstep_lsup_2 and _4 before issue 17): the cross-coupled PMOS
    pair is found by its connections (gate of each = drain of the other), and every MOS gated
    by one latch node whose drain is neither node (the output stage or its buffer) is moved to
    the other node. Returns the names moved ([] when no latch pair is found)."""
    lines = open(netlist).read().splitlines()
    mos = []
    for i, line in enumerate(lines):
        t = line.split()
        if len(t) >= 6 and t[0][0] in 'Xx' and 'mos' in t[5]:
            mos.append((i, t))
    pair = None
    pm = [t for _, t in mos if 'pmos' in t[5]]
    for a in pm:          # drain and source in either order, as extractors write them
        for b in pm:
            if a is not b and a[2] != b[2] and a[2] in (b[1], b[3]) and b[2] in (a[1], a[3]):
                pair = (a[2], b[2])
    if not pair:
        return []
    other = {pair[0]: pair[1], pair[1]: pair[0]}
    moved = []
    for i, t in mos:
        d, g, s_ = t[1], t[2], t[3]
        if g in other and d not in other and s_ not in other:
            t = list(t)
            t[2] = other[g]
            lines[i] = ' '.join(t)
            moved.append(t[0])
    with open(dst, 'w') as f:
        f.write('\n'.join(lines) + '\n')
    return moved


def check_isolation(res, x_level, rail_tol=0.05, imax=ISO_IOVDD_PEAK_MAX_A, istatic=ISO_IOVDD_STATIC_MAX_A):
    """Problems (list of str) of an isolated run: X off its stated level, IOVDD peak."""
    bad = []
    if not res['complete']:
        return ['ngspice gave no complete result (%s)' % res['run_dir']]
    vio = res['IOVDD']
    target = vio * x_level
    tol = rail_tol * vio
    lo, hi = res['x_range']
    if lo < target - tol or hi > target + tol:
        bad.append('X left its stated level %g V: %.3f..%.3f V (tolerance %.3f V)' % (target, lo, hi, tol))
    fx = res['floating']['x']
    if abs(fx - target) > tol:
        bad.append('X = %.3f V with VDD floating (stated %g V)' % (fx, target))
    if res['io_peak'] > imax:
        w = max(WINDOWS, key=lambda k: res['windows'][k]['io_peak'])
        bad.append('peak I(IOVDD) %.3g A > %.3g A (window %s)' % (res['io_peak'], imax, w))
    if abs(res['floating']['io']) > istatic:
        bad.append('I(IOVDD) %.3g A with VDD floating > %.3g A' % (res['floating']['io'], istatic))
    return bad


def damage_isolation(netlist, dst, iso_pin, devices=None):
    """A damaged copy of an extracted netlist with its isolation taken out: every MOS whose
    gate is `iso_pin` (or only those named in `devices`) is undone, a PMOS (a series
    cut-off) shorted drain to source, an NMOS (a clamp) removed. Returns the names undone."""
    done, out = [], []
    for line in open(netlist).read().splitlines():
        t = line.split()
        if (len(t) >= 6 and t[0][0] in 'Xx' and t[2] == iso_pin and 'mos' in t[5]
                and (devices is None or t[0] in devices)):
            done.append(t[0])
            if 'pmos' in t[5]:
                out.append('Rdamage_%s %s %s 1m' % (t[0], t[1], t[3]))
            continue
        out.append(line)
    with open(dst, 'w') as f:
        f.write('\n'.join(out) + '\n')
    return done


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('netlist')
    ap.add_argument('--subckt', required=True)
    ap.add_argument('--corner', default='tt', choices=sorted(ls_bench.CORNERS))
    ap.add_argument('--pins', default='')
    ap.add_argument('--tie', default='')
    ap.add_argument('--down', action='store_true')
    ap.add_argument('--a-case', default=None, help='A=0, A=VDD (up) or A=IOVDD (down); default all')
    ap.add_argument('--times', default='', help='off1=,ramp=,on=,off2= in s')
    ap.add_argument('--build-dir', default=None)
    ap.add_argument('--json', action='store_true')
    a = ap.parse_args(argv)
    shift = 'down' if a.down else 'up'
    times = {k: float(v) for k, v in ls_bench.parse_map(a.times).items()}
    res = [run(a.netlist, a.subckt, a.corner, ls_bench.parse_map(a.pins), ls_bench.parse_map(a.tie), shift, c,
               times, a.build_dir) for c in ([a.a_case] if a.a_case else a_cases(shift))]
    if a.json:
        json.dump(res, sys.stdout, indent=1)
        print()
        return 0
    for r in res:
        print('%s %s %s ties %s' % (r['subckt'], r['corner'], r['a_case'], r['ties']))
        for w in WINDOWS:
            d = r['windows'][w]
            print('  %-5s X %.3f..%.3f V  I(IOVDD) peak %s avg %s  I(VDD) peak %s' % (
                w, d['x_min'] or 0, d['x_max'] or 0, ls_bench.si(d['io_peak'], 'A'), ls_bench.si(d['io_avg'], 'A'),
                ls_bench.si(d['dd_peak'], 'A')))
        print('  VDD floating: X %s V, VDD %s V, I(IOVDD) %s' % (r['floating']['x'], r['floating']['vdd'],
                                                                ls_bench.si(r['floating']['io'], 'A')))
    return 0


if __name__ == '__main__':
    sys.exit(main())
