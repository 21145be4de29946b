#!/usr/bin/env python3
"""Sizing sweep for apstep_ls_diode (schematic level) with flow/spice/ls_bench.py.

Writes a parameterised copy of the netlist per point under build/lab23/lab2_sizing/
and runs the bench at the requested corners (sfx = contention stress point: sf
models, VDD 1.08 V, IOVDD 3.6 V, -40 C). Prints one line per point.

    python3 -m labs.lab2_diode_pullup.sizing_sweep [--corners tt,ss,ff,sfx]
        [--wn 6] [--wp 1] [--wd 6] [--wno 1] [--wpo 1]
    (defaults: the reference sizes; give comma lists to sweep)
"""
import argparse
import itertools
import os

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
from flow.spice import ls_bench  # noqa: E402

BUILD = os.path.join(REPO, 'build', 'lab23', 'lab2_sizing')

TEMPLATE = """.subckt apstep_ls_diode A X VDD IOVDD VSS
XMN0 AB A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMP0 AB A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
XMN1 YB A  VSS VSS sg13_hv_nmos w={wn}u l=0.45u ng={ngn}
XMN2 Y  AB VSS VSS sg13_hv_nmos w={wn}u l=0.45u ng={ngn}
XMD1 S1 S1 IOVDD IOVDD sg13_hv_pmos w={wd}u l=0.40u ng={ngd}
XMD2 S2 S2 IOVDD IOVDD sg13_hv_pmos w={wd}u l=0.40u ng={ngd}
XMP1 YB Y  S1 IOVDD sg13_hv_pmos w={wp}u l=0.40u ng={ngp}
XMP2 Y  YB S2 IOVDD sg13_hv_pmos w={wp}u l=0.40u ng={ngp}
XMN3 X YB VSS VSS sg13_hv_nmos w={wno}u l=0.45u ng=1
XMP3 X YB IOVDD IOVDD sg13_hv_pmos w={wpo}u l=0.40u ng={ngpo}
.ends
"""


def ng(w):
    # fingers as drawn in the references: at most 3.0 um per finger
    return max(1, int(-(-w // 3.0)))


def point(wn, wp, wd, wno, wpo):
    return dict(wn=wn, wp=wp, wd=wd, wno=wno, wpo=wpo, ngn=ng(wn), ngp=ng(wp), ngd=ng(wd),
                ngpo=ng(wpo))


def run(p, corners):
    tag = 'wn%g_wp%g_wd%g_no%g_po%g' % (p['wn'], p['wp'], p['wd'], p['wno'], p['wpo'])
    d = os.path.join(BUILD, tag)
    os.makedirs(d, exist_ok=True)
    net = os.path.join(d, 'diode.spice')
    with open(net, 'w') as f:
        f.write(TEMPLATE.format(**p))
    res = {}
    for c in corners:
        kw = {}
        name = c
        if c == 'sfx':
            c, kw = 'sf', dict(vdd=1.08, iovdd=3.6, temp=-40.0)
        res[name] = ls_bench.run_bench(net, 'apstep_ls_diode', c, build_dir=d, tag=name, **kw)
    return tag, res


def fmt(r):
    if not r['functional']:
        return 'FAIL(rails=%s tr=%s tf=%s)' % (r['rails_ok'], r['tpd_rise_s'], r['tpd_fall_s'])
    return '%4.0f/%4.0f ps d%4.1f%% E%3.0f/%3.0f Is%.0e' % (
        r['tpd_rise_s'] * 1e12, r['tpd_fall_s'] * 1e12, 100 * r['duty_out'],
        r['E_rise_total_J'] * 1e15, r['E_fall_total_J'] * 1e15,
        max(r['I_static_IOVDD_A_lo'] or 0, r['I_static_IOVDD_A_hi'] or 0))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--corners', default='tt,ss,ff,sfx')
    ap.add_argument('--wn', default='6')
    ap.add_argument('--wp', default='1')
    ap.add_argument('--wd', default='6')
    ap.add_argument('--wno', default='1')
    ap.add_argument('--wpo', default='1')
    a = ap.parse_args()
    corners = a.corners.split(',')
    fl = lambda s: [float(x) for x in s.split(',')]
    for wn, wp, wd, wno, wpo in itertools.product(fl(a.wn), fl(a.wp), fl(a.wd), fl(a.wno), fl(a.wpo)):
        tag, res = run(point(wn, wp, wd, wno, wpo), corners)
        print('%-30s ' % tag + ' | '.join('%s %s' % (c, fmt(res[c])) for c in corners), flush=True)


if __name__ == '__main__':
    main()
