#!/usr/bin/env python3
"""Sizing sweep for apstep_ls_cc6t (schematic level) with flow/spice/ls_bench.py.

Writes a parameterised copy of the 6T netlist per point under build/lab1_sizing/ and
runs the bench at the requested corners.  Prints one line per point.

    python3 -m labs.lab1_cross_coupled.sizing_sweep [--corners tt,ss,ff] [--quick]
"""
import argparse
import itertools
import os

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
from flow.spice import ls_bench  # noqa: E402

BUILD = os.path.join(REPO, 'build', 'lab1_sizing')

TEMPLATE = """.subckt apstep_ls_cc6t A X VDD IOVDD VSS
XMN0 AB A VSS VSS sg13_lv_nmos w={wn0}u l=0.13u ng={ng0}
XMP0 AB A VDD VDD sg13_lv_pmos w={wp0}u l=0.13u ng={gp0}
XMN1 XB A VSS VSS sg13_hv_nmos w={wn}u l={ln}u ng={ngn}
XMN2 X AB VSS VSS sg13_hv_nmos w={wn}u l={ln}u ng={ngn}
XMP1 XB X IOVDD IOVDD sg13_hv_pmos w={wp}u l={lp}u ng=1
XMP2 X XB IOVDD IOVDD sg13_hv_pmos w={wp}u l={lp}u ng=1
.ends
"""


def point(wn, ln, wp, lp, wn0=1.0, wp0=2.0):
    ngn = max(1, int(-(-wn // 4.0)))
    return dict(wn=wn, ln=ln, wp=wp, lp=lp, ngn=ngn, wn0=wn0, wp0=wp0, ng0=1, gp0=1)


def run(p, corners, stress=False):
    tag = 'wn%g_ln%g_wp%g_lp%g' % (p['wn'], p['ln'], p['wp'], p['lp'])
    d = os.path.join(BUILD, tag)
    os.makedirs(d, exist_ok=True)
    net = os.path.join(d, 'cc6t.spice')
    with open(net, 'w') as f:
        f.write(TEMPLATE.format(**p))
    res = {}
    for c in corners:
        kw = {}
        name = c
        if c == 'sfx':   # contention stress: slow N / fast P, low VDD, high IOVDD
            c, kw = 'sf', dict(vdd=1.08, iovdd=3.6, temp=-40.0)
        if c == 'sfh':
            c, kw = 'sf', dict(vdd=1.08, iovdd=3.6, temp=125.0)
        res[name] = ls_bench.run_bench(net, 'apstep_ls_cc6t', c, build_dir=d, tag=name, **kw)
    return tag, res


def fmt(r):
    if not r['functional']:
        return 'FAIL(rails=%s tr=%s tf=%s)' % (r['rails_ok'], r['tpd_rise_s'], r['tpd_fall_s'])
    return '%4.0f/%4.0f ps d%4.1f%% E%3.0f/%3.0f' % (
        r['tpd_rise_s'] * 1e12, r['tpd_fall_s'] * 1e12, 100 * r['duty_out'],
        r['E_rise_total_J'] * 1e15, r['E_fall_total_J'] * 1e15)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--corners', default='tt,ss,ff')
    ap.add_argument('--wn', default='1,2,3,4,6,8')
    ap.add_argument('--wp', default='0.3,0.5,0.8,1.2,2')
    ap.add_argument('--ln', default='0.45')
    ap.add_argument('--lp', default='0.4')
    a = ap.parse_args()
    corners = a.corners.split(',')
    fl = lambda s: [float(x) for x in s.split(',')]
    for wn, ln, wp, lp in itertools.product(fl(a.wn), fl(a.ln), fl(a.wp), fl(a.lp)):
        tag, res = run(point(wn, ln, wp, lp), corners)
        print('%-28s ' % tag + ' | '.join('%s %s' % (c, fmt(res[c])) for c in corners), flush=True)


if __name__ == '__main__':
    main()
