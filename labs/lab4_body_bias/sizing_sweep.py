#!/usr/bin/env python3
"""Sizing sweep for apstep_ls_bodybias (schematic level) with flow/spice/ls_bench.py.

Writes a parameterised copy of the netlist per point under build/lab4_sizing/ and runs
the bench at the requested corners.  Prints one line per point.  Any size of the
reference can be swept: give a JSON object of lists, e.g.

    python3 -m labs.lab4_body_bias.sizing_sweep --grid '{"wnp":[2,4],"wd":[1,4]}'
    python3 -m labs.lab4_body_bias.sizing_sweep --grid '{"wk":[0.3,0.5]}' --corners tt,ss,sfx
    python3 -m labs.lab4_body_bias.sizing_sweep --bulk VDD      # input PMOS bulk on VDD
    python3 -m labs.lab4_body_bias.sizing_sweep --bulk NBL      # tap after two diodes

--bulk chooses the body of the input PMOS: NB (the reference: VDD - 1 VGS), NBL (the
paper's VDD - 2 VGS, i.e. about VDD/3) or VDD (no body bias, for comparison).
Corners: tt ss ff sf fs, plus the stress points sfx (sf, VDD 1.08, IOVDD 3.6, -40 C),
sfh (same at 125 C) and fsh (fs, VDD 1.08, IOVDD 3.0, 125 C).
"""
import argparse
import itertools
import json
import os

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
from flow.spice import ls_bench  # noqa: E402

BUILD = os.path.join(REPO, 'build', 'lab45', 'lab4_sizing')

TEMPLATE = """.subckt apstep_ls_bodybias A X VDD IOVDD VSS
XMB1 VDD VDD NB  VSS sg13_lv_nmos w={wb}u l={lb}u ng=1
XMB2 NB  NB  NBL VSS sg13_lv_nmos w={wb}u l={lb}u ng=1
XMB3 NBL NBL VSS VSS sg13_lv_nmos w={wb}u l={lb}u ng=1
XMPI AB A VDD {bulk} sg13_lv_pmos w={wpi}u l=0.13u ng=1
XMNI AB A VSS VSS sg13_lv_nmos w={wni}u l=0.13u ng=1
XMP1 G G IOVDD IOVDD sg13_hv_pmos w={wm1}u l=0.40u ng=1
XMP2 P G IOVDD IOVDD sg13_hv_pmos w={wm2}u l=0.40u ng={ngm2}
XMNF G X  E   VSS sg13_hv_nmos w={wen}u l=0.45u ng={ngen}
XMNE E AB VSS VSS sg13_hv_nmos w={wen}u l=0.45u ng={ngen}
XMPK P X IOVDD IOVDD sg13_hv_pmos w={wk}u l={lk}u ng=1
XMNP P A VSS   VSS   sg13_hv_nmos w={wnp}u l=0.45u ng={ngnp}
XMPB P M M IOVDD sg13_hv_pmos w={wd}u l=0.40u ng={ngd}
XMPC M N N IOVDD sg13_hv_pmos w={wd}u l=0.40u ng={ngd}
XMNA N A VSS VSS sg13_hv_nmos w={wna}u l=0.45u ng=1
XMNM M A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPU X P IOVDD IOVDD sg13_hv_pmos w={wpu}u l=0.40u ng={ngpu}
XMND X N VSS   VSS   sg13_hv_nmos w={wnd}u l=0.45u ng=1
.ends
"""

# the reference sizes (README); W in um, total over the fingers
REFERENCE = dict(wb=0.3, lb=0.13, wpi=1.0, wni=1.0, wm1=1.0, wm2=4.0, wen=4.0, wk=0.3, lk=0.40,
                 wnp=4.0, wd=4.0, wna=2.0, wpu=2.0, wnd=2.0)

STRESS = {'sfx': ('sf', dict(vdd=1.08, iovdd=3.6, temp=-40.0)),
          'sfh': ('sf', dict(vdd=1.08, iovdd=3.6, temp=125.0)),
          'fsh': ('fs', dict(vdd=1.08, iovdd=3.0, temp=125.0))}


def fingers(w_total, wf_max):
    return max(1, int(-(-w_total // wf_max)))


def point(over, bulk='NB'):
    p = dict(REFERENCE)
    p.update(over)
    p['bulk'] = bulk
    # fingers as drawn: PMOS 1.0 um, NMOS 2.0 um a finger at most
    p['ngm2'] = fingers(p['wm2'], 1.0)
    p['ngd'] = fingers(p['wd'], 1.0)
    p['ngpu'] = fingers(p['wpu'], 1.0)
    p['ngen'] = fingers(p['wen'], 2.0)
    p['ngnp'] = fingers(p['wnp'], 2.0)
    return p


def run(p, corners, tag):
    d = os.path.join(BUILD, tag)
    os.makedirs(d, exist_ok=True)
    net = os.path.join(d, 'lsbb.spice')
    with open(net, 'w') as f:
        f.write(TEMPLATE.format(**p))
    res = {}
    for c in corners:
        base, kw = STRESS.get(c, (c, {}))
        res[c] = ls_bench.run_bench(net, 'apstep_ls_bodybias', base, build_dir=d, tag=c, **kw)
    return res


def fmt(r):
    if not r['functional']:
        return 'FAIL(rails=%s tr=%s tf=%s)' % (r['rails_ok'], r['tpd_rise_s'], r['tpd_fall_s'])
    return '%4.0f/%5.0f ps E%3.0f/%3.0f fJ Idd %4.1f nA Iio %5.1f pA' % (
        r['tpd_rise_s'] * 1e12, r['tpd_fall_s'] * 1e12,
        r['E_rise_total_J'] * 1e15, r['E_fall_total_J'] * 1e15,
        max(r['I_static_VDD_A_lo'], r['I_static_VDD_A_hi']) * 1e9,
        max(r['I_static_IOVDD_A_lo'], r['I_static_IOVDD_A_hi']) * 1e12)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--corners', default='tt,ss,ff')
    ap.add_argument('--grid', default='{}', help='JSON object: size name -> list of values')
    ap.add_argument('--bulk', default='NB', choices=['NB', 'NBL', 'VDD'])
    a = ap.parse_args()
    corners = a.corners.split(',')
    grid = json.loads(a.grid)
    keys = list(grid)
    for vals in itertools.product(*[grid[k] for k in keys]) if keys else [()]:
        over = dict(zip(keys, vals))
        tag = ('_'.join('%s%g' % kv for kv in over.items()) or 'reference') + '_b' + a.bulk
        res = run(point(over, a.bulk), corners, tag)
        print('%-30s ' % tag + ' | '.join('%s %s' % (c, fmt(res[c])) for c in corners), flush=True)


if __name__ == '__main__':
    main()
