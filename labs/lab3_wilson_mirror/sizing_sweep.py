#!/usr/bin/env python3
"""Sizing sweep for apstep_ls_wilson (schematic level) with flow/spice/ls_bench.py.

Writes a parameterised copy of the netlist per point under build/lab23/lab3_sizing/
and runs the bench at the requested corners (sfx = stress point: sf models,
VDD 1.08 V, IOVDD 3.6 V, -40 C; ssl = ss at VDD 0.9 V). One line per point.

    python3 -m labs.lab3_wilson_mirror.sizing_sweep [--corners tt,ss,ff,sfx,ssl]
        [--wn1 4] [--wb 0.5] [--wm 6] [--wn2 6] [--wk 0.5] [--lk 0.6] [--win 0.5] [--wip 0.5] [--wr 0.5]
    (defaults: the reference sizes; give comma lists to sweep)
"""
import argparse
import itertools
import os

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
from flow.spice import ls_bench  # noqa: E402

BUILD = os.path.join(REPO, 'build', 'lab23', 'lab3_sizing')

# wn1: input leg NMOS MN1 and feedback MN3; wb: Wilson input PMOS MPB;
# wm: diode MPA and output PMOS MPC; wn2: output pull-down MN2;
# wr: NI reset PMOS MPR (gated by XB); wk/lk: keeper MP5; wi_n/wi_p: output-sense inverter MN4/MP4.
TEMPLATE = """.subckt apstep_ls_wilson A X VDD IOVDD VSS
XMN0 AB A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMP0 AB A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
XMN1 N1 A  VSS VSS sg13_hv_nmos w={wn1}u l=0.45u ng={ng_n1}
XMN3 NI XB N1  VSS sg13_hv_nmos w={wn1}u l=0.45u ng={ng_n1}
XMPB NI NA IOVDD IOVDD sg13_hv_pmos w={wb}u l=0.40u ng={ng_b}
XMPA NA NA IOVDD IOVDD sg13_hv_pmos w={wm}u l=0.40u ng={ng_m}
XMPC X  NI NA  IOVDD sg13_hv_pmos w={wm}u l=0.40u ng={ng_m}
XMPR NI XB IOVDD IOVDD sg13_hv_pmos w={wr}u l=0.40u ng=1
XMN2 X  AB VSS VSS sg13_hv_nmos w={wn2}u l=0.45u ng={ng_n2}
XMN4 XB X  VSS VSS sg13_hv_nmos w={win}u l=0.45u ng=1
XMP4 XB X  IOVDD IOVDD sg13_hv_pmos w={wip}u l=0.40u ng=1
XMP5 X  XB IOVDD IOVDD sg13_hv_pmos w={wk}u l={lk}u ng=1
.ends
"""


def ng(w):
    # fingers as drawn in the references: at most 3.0 um per finger
    return max(1, int(-(-w // 3.0)))


def run(p, corners):
    tag = 'n1%g_b%g_m%g_n2%g_k%g-%g_i%g-%g_r%g' % (p['wn1'], p['wb'], p['wm'], p['wn2'], p['wk'], p['lk'],
                                                 p['win'], p['wip'], p['wr'])
    for k in ('wn1', 'wb', 'wm', 'wn2'):
        p['ng_' + k[1:]] = ng(p[k])
    d = os.path.join(BUILD, tag)
    os.makedirs(d, exist_ok=True)
    net = os.path.join(d, 'wilson.spice')
    with open(net, 'w') as f:
        f.write(TEMPLATE.format(**p))
    res = {}
    for c in corners:
        kw = {}
        name = c
        if c == 'sfx':
            c, kw = 'sf', dict(vdd=1.08, iovdd=3.6, temp=-40.0)
        if c == 'ssl':
            c, kw = 'ss', dict(vdd=0.9)
        res[name] = ls_bench.run_bench(net, 'apstep_ls_wilson', c, build_dir=d, tag=name, **kw)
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
    for k, v in (('wn1', '4'), ('wb', '0.5'), ('wm', '6'), ('wn2', '6'), ('wk', '0.5'), ('lk', '0.6'),
                 ('win', '0.5'), ('wip', '0.5'), ('wr', '0.5')):
        ap.add_argument('--' + k, default=v)
    a = ap.parse_args()
    corners = a.corners.split(',')
    fl = lambda s: [float(x) for x in s.split(',')]
    keys = ('wn1', 'wb', 'wm', 'wn2', 'wk', 'lk', 'win', 'wip', 'wr')
    for vals in itertools.product(*[fl(getattr(a, k)) for k in keys]):
        tag, res = run(dict(zip(keys, vals)), corners)
        print('%-36s ' % tag + ' | '.join('%s %s' % (c, fmt(res[c])) for c in corners), flush=True)


if __name__ == '__main__':
    main()
