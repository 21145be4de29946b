#!/usr/bin/env python3
"""iso_dc_test.py - the lab 5 DC isolation test for apstep_ls_iso (ngspice, kit models).

It reuses flow/spice/ls_bench.py for everything that is not specific to the isolation
test: the corner conditions (CORNERS), the kit model set-up (kit_dir, the kit's
.spiceinit), the port mapping of schematic or extracted netlists (subckt_ports,
map_ports, a substrate port goes to VSS) and the netlist copy (copy_netlist).

The stated DC test (all DC operating points / DC sweeps, no transient):

  iso_vdd0      ISO = IOVDD, VDD = 0 V (driven), A = 0 V
  iso_vdd0_a    ISO = IOVDD, VDD = 0 V, A swept 0 .. VDDnom (the dead core's output
                is not defined): worst case over the sweep
  iso_float     ISO = IOVDD, VDD floating (1 GOhm to VSS, no source), A swept
                0 .. VDDnom: worst case over the sweep
  iso_ramp      ISO = IOVDD, VDD swept 0 .. VDDnom with A = VDD/2 (a core supply
                that is ramping with its outputs half way): worst case
  run_a0/run_a1 ISO = 0, VDD = VDDnom, A = 0 / A = VDDnom (normal operation)

Measured in each case: V(X) (max over a sweep) and the current drawn from IOVDD
(max over a sweep; positive = drawn from the supply), plus the VDD current and,
for iso_float, the level the floating VDD node settles at.

Pass (stated limits, every corner):
  * ISO asserted: V(X) <= 5 % of IOVDD (the bench's rail tolerance) and
    I(IOVDD) <= 1 nA (leakage only: no crowbar path);
  * ISO deasserted: V(X) within 5 % of 0 for A = 0 and of IOVDD for A = 1.
The transient shifting with ISO = 0 is checked separately with ls_bench.py
(--tie ISO=VSS).

Usage:
  iso_dc_test.py [NETLIST] [--subckt apstep_ls_iso] [--corners tt,ss,ff]
                 [--pins A=..,X=..,VDD=..,IOVDD=..,VSS=..] [--iso-port ISO]
                 [--reference] [--json]
  --reference also runs the same cases on a netlist without isolation
  (lab 1's apstep_ls_cc6t, ISO cases only) to show what the clamp buys.
Exit status 0 when every corner passes.
"""

import argparse
import json
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
from flow import kit  # noqa: E402
from flow.spice import ls_bench  # noqa: E402

DEFAULT_NETLIST = os.path.join(HERE, 'apstep_ls_iso.spice')
LAB1 = os.path.join(REPO, 'labs', 'lab1_cross_coupled', 'apstep_ls_cc6t.spice')
DEFAULT_BUILD = os.path.join(REPO, 'build', 'lab45', 'iso_dc')

X_TOL = 0.05          # fraction of IOVDD
I_LIMIT = 1e-9        # A, IOVDD current with ISO asserted

# (case, ISO asserted?, VDD mode, A mode)
CASES = ['iso_vdd0', 'iso_vdd0_a', 'iso_float', 'iso_ramp', 'run_a0', 'run_a1']


def deck(ncopy, subckt, nodes, cond, corner, case, has_iso):
    k = ls_bench.kit_dir()
    mdl = os.path.join(k, 'libs.tech', 'ngspice', 'models')
    vdd, vio = cond['vdd'], cond['iovdd']
    L = ['* iso_dc_test %s corner %s case %s' % (subckt, corner, case),
         '.lib %s/cornerMOSlv.lib mos_%s' % (mdl, corner),
         '.lib %s/cornerMOShv.lib mos_%s' % (mdl, corner),
         '.lib %s/cornerRES.lib res_typ' % mdl,
         '.include %s' % os.path.basename(ncopy),
         '.temp %g' % cond['temp'],
         '.options reltol=1e-4 abstol=1e-15 gmin=1e-15',
         'VIOVDD iovdd 0 %g' % vio,
         'VVSS vss 0 0']
    iso_on = case.startswith('iso')
    if has_iso:
        L.append('VISO iso 0 %g' % (vio if iso_on else 0.0))
    sweep = None
    if case == 'iso_vdd0':
        L += ['VVDD vdd 0 0', 'VA a 0 0']
    elif case == 'iso_vdd0_a':
        L += ['VVDD vdd 0 0', 'VA a 0 0']
        sweep = 'dc VA 0 %g %g' % (vdd, vdd / 24)
    elif case == 'iso_float':
        L += ['RVDD vdd 0 1G', 'VVDD vddm vdd 0', 'VA a 0 0']
        # VVDD is a 0 V ammeter between the 1 GOhm and the cell's VDD pin: the pin is
        # connected to 'vdd' through it, so the cell's VDD node floats on 1 GOhm.
        sweep = 'dc VA 0 %g %g' % (vdd, vdd / 24)
    elif case == 'iso_ramp':
        L += ['VVDD vdd 0 0', 'EA a 0 vdd 0 0.5']
        sweep = 'dc VVDD 0 %g %g' % (vdd, vdd / 24)
    elif case == 'run_a0':
        L += ['VVDD vdd 0 %g' % vdd, 'VA a 0 0']
    elif case == 'run_a1':
        L += ['VVDD vdd 0 %g' % vdd, 'VA a 0 %g' % vdd]
    vdd_node = 'vddm' if case == 'iso_float' else 'vdd'
    dut = [vdd_node if n == 'vdd' else n for n in nodes]
    L.append('XDUT %s %s' % (' '.join(dut), subckt))
    L += ['.control', 'set noaskquit']
    L.append(sweep if sweep else 'op')
    L += ['let iio = -i(VIOVDD)', 'let idd = -i(VVDD)', 'let vxx = v(x)', 'let vdn = v(%s)' % vdd_node]
    for n, e in (('x_max', 'vecmax(vxx)'), ('x_min', 'vecmin(vxx)'), ('iio_max', 'vecmax(iio)'),
                 ('iio_min', 'vecmin(iio)'), ('idd_max', 'vecmax(idd)'), ('idd_min', 'vecmin(idd)'),
                 ('vdd_max', 'vecmax(vdn)'), ('vdd_min', 'vecmin(vdn)')):
        L.append('let %s = %s' % (n, e))
        L.append('echo RESULT %s $&%s' % (n, n))
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def run_case(netlist, subckt, corner, case, pins, iso_port, build, has_iso=True):
    cond = dict(ls_bench.CORNERS[corner])
    name, ports = ls_bench.subckt_ports(netlist, subckt)
    ties = {iso_port: 'iso'} if has_iso else {}
    nodes = ls_bench.map_ports(ports, pins, ties)
    run = os.path.join(build, '%s_%s_%s' % (name, corner, case))
    os.makedirs(run, exist_ok=True)
    shutil.copy(os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', '.spiceinit'),
                os.path.join(run, '.spiceinit'))
    ncopy = os.path.join(run, 'dut.spice')
    ls_bench.copy_netlist(netlist, ncopy)
    with open(os.path.join(run, 'iso_dc.sp'), 'w') as f:
        f.write(deck(ncopy, name, nodes, cond, corner, case, has_iso))
    env = dict(os.environ)
    env = kit.tool_env(env)
    p = subprocess.run(['ngspice', '-b', 'iso_dc.sp'], cwd=run, env=env, capture_output=True,
                       text=True, timeout=300)
    log = p.stdout + '\n' + p.stderr
    with open(os.path.join(run, 'ngspice.log'), 'w') as f:
        f.write(log)
    r = ls_bench.parse_results(log)
    r['IOVDD'] = cond['iovdd']
    r['VDD'] = cond['vdd']
    return r


def judge(case, r):
    vio = r['IOVDD']
    tol = X_TOL * vio
    if any(r.get(k) is None for k in ('x_max', 'x_min', 'iio_max')):
        return False
    if case.startswith('iso'):
        return r['x_max'] <= tol and r['iio_max'] <= I_LIMIT
    if case == 'run_a0':
        return r['x_max'] <= tol
    return r['x_min'] >= vio - tol


def si(v, unit):
    return ls_bench.si(v, unit)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('netlist', nargs='?', default=DEFAULT_NETLIST)
    ap.add_argument('--subckt', default='apstep_ls_iso')
    ap.add_argument('--corners', default='tt,ss,ff')
    ap.add_argument('--pins', default='')
    ap.add_argument('--iso-port', default='ISO')
    ap.add_argument('--build-dir', default=DEFAULT_BUILD)
    ap.add_argument('--reference', action='store_true',
                    help='also run the ISO cases on lab 1 (no isolation) for comparison')
    ap.add_argument('--json', action='store_true')
    a = ap.parse_args(argv)
    pins = ls_bench.parse_map(a.pins)
    for r_ in ls_bench.ROLES:
        pins.setdefault(r_, r_)
    out = {'netlist': a.netlist, 'subckt': a.subckt, 'limits': {'x_max_frac_iovdd': X_TOL,
           'iovdd_current_max_A': I_LIMIT}, 'corners': {}}
    ok_all = True
    for c in a.corners.split(','):
        res = {}
        for case in CASES:
            r = run_case(a.netlist, a.subckt, c, case, pins, a.iso_port, a.build_dir)
            r['pass'] = judge(case, r)
            ok_all = ok_all and r['pass']
            res[case] = r
        if a.reference:
            for case in CASES[:4]:
                r = run_case(LAB1, 'apstep_ls_cc6t', c, case, {k: k for k in ls_bench.ROLES},
                             None, os.path.join(a.build_dir, 'reference'), has_iso=False)
                res['lab1_' + case] = r
        out['corners'][c] = res
    out['pass'] = ok_all
    if a.json:
        json.dump(out, sys.stdout, indent=2)
        sys.stdout.write('\n')
    else:
        print('iso_dc_test  %s  (%s)' % (a.subckt, a.netlist))
        print('  limits: ISO=1 -> X <= %g %% IOVDD and I(IOVDD) <= %s; ISO=0 -> X at the rails (%g %%)'
              % (100 * X_TOL, si(I_LIMIT, 'A'), 100 * X_TOL))
        for c, res in out['corners'].items():
            print('corner %s' % c)
            for case, r in res.items():
                extra = ''
                if case.endswith('iso_float'):
                    extra = '  VDD node %s .. %s' % (si(r.get('vdd_min'), 'V'), si(r.get('vdd_max'), 'V'))
                print('  %-18s X %s .. %s   I(IOVDD) max %s   I(VDD) %s .. %s%s%s' % (
                    case, si(r.get('x_min'), 'V'), si(r.get('x_max'), 'V'), si(r.get('iio_max'), 'A'),
                    si(r.get('idd_min'), 'A'), si(r.get('idd_max'), 'A'), extra,
                    '' if 'pass' not in r else ('  PASS' if r['pass'] else '  FAIL')))
        print('RESULT %s' % ('PASS' if ok_all else 'FAIL'))
    return 0 if ok_all else 1


if __name__ == '__main__':
    sys.exit(main())
