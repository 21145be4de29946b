#!/usr/bin/python3
"""cml.py - the bench of the HBT current-mode cells (issue 23) on their hand-written CDL.

    cml.py check  [--corners tt,ss,ff] [--buf-cdl F] [--out DIR]   exit 0 when the stated checks hold
    cml.py report [--out DIR]          every corner; writes reports/hbt_bench.md and
                                        reports/targets/hbt.json (the issue's target rows)

Cells (cells/<cell>/<cell>.cdl): apstep_cml_buf (ports INP INN OUTP OUTN VBN VDD VSS) and,
when its CDL exists, apstep_cml2cmos (INP INN Y VBN VDD VSS). No layout of either exists: the
kit's npn13G2 cannot yet be drawn by apstep (reports/hbt.md), so every figure here is
SCHEMATIC level (no parasitics); the issue's targets are stated on the extracted netlist and
stay unmet in reports/targets/hbt.json whatever the schematic gives.

The kit's models: cornerHBT.lib (hbt_typ / hbt_wcs / hbt_bcs), cornerRES.lib (res_typ / res_wcs /
res_bcs, rppd), cornerMOSlv.lib (mos_tt / mos_ss / mos_ff); conditions ls_bench.CORNERS
(tt 27 C 1.20 V, ss 125 C 1.08 V, ff -40 C 1.32 V). The CDL is the LVS netlist: its Q lines
(npn13G2, le/we) and R lines ($[rppd]) are turned into calls of the kit's subckt models
(sim_netlist); an npn13G2 of another emitter than 0.07 x 0.90 um is refused (the model is
of that one device).

Buffer bench: a line of LINE = 4 buffers plus a fifth as the last one's load, driven by
ideal sources between VDD and VDD - VSW with EDGE 10-90 % edges. The tail bias VBN is a
replica: one more copy of the cell, steered fully (INP = VDD, INN = VSS), whose OUTN an ideal
amplifier holds VSW below VDD; so IT * R(rppd) = VSW at every corner, as an on-chip replica
bias with a reference voltage would (the reference itself is not part of these cells).
Measured: the differential output of stage 4 settled in each state (swing), the delay per
stage (stage 1 to stage 4 differential zero crossings / 3, rising and falling), the supply
current of one buffer.

CML-to-CMOS bench: apstep_cml2cmos driven by two buffers (real CML edges) from the same
drive, at the stated rate (tt 4 GHz, ss 2 GHz, ff 4 GHz), C2C_LOAD on Y, on its own VDD
source: Y over the last two periods within RAIL_TOL of each rail, duty at VDD/2, Y low at the
operating point (INP low: Y follows INP), static current (operating point) and average
current at the rate.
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
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
os.environ.setdefault('OMP_WAIT_POLICY', 'passive')

from flow.errors import FlowError  # noqa: E402
from flow.spice import ls_bench  # noqa: E402
from flow.spice.compare_netlists import si as _si  # noqa: E402

CODES = {
    'APS-CML-001': 'a cell netlist cannot be read or lacks the cell',
    'APS-CML-002': 'an npn13G2 of another emitter size than the kit device',
    'APS-CML-003': 'ngspice failed or printed no measurement',
}

BUF, C2C = 'apstep_cml_buf', 'apstep_cml2cmos'
# ---- the stated figures (issue 23), not to be tuned to results
VSW = 0.300            # stated differential swing |V(OUTP) - V(OUTN)| (V)
VSW_TOL = 0.10         # +/- 10 % at tt, ss and ff
TPD_MAX = 5e-12        # delay per stage at tt, chain of four (extracted netlist)
LINE = 4               # buffers in the line (a fifth is the load)
EDGE = 10e-12          # 10-90 % edges of the ideal drive
PERIOD = 200e-12       # drive period of the buffer line
C2C_FREQ = {'tt': 4e9, 'ss': 2e9, 'ff': 4e9}   # stated rates (ff: the tt rate)
C2C_LOAD = 10e-15      # the library's default load
DUTY_TOL = 0.05        # 50 +/- 5 %
RAIL_TOL = 0.10        # rail to rail: within 10 % of VDD of each rail
NPN_WE, NPN_LE = 0.07e-6, 0.9e-6
WIRE_C = (2e-15, 5e-15, 10e-15)   # the report's wiring-sensitivity points (an estimate, not a target)
MODELS = {'tt': ('hbt_typ', 'res_typ', 'mos_tt'),
          'ss': ('hbt_wcs', 'res_wcs', 'mos_ss'),
          'ff': ('hbt_bcs', 'res_bcs', 'mos_ff')}
CORNERS = tuple(MODELS)


class BenchError(FlowError):
    pass


def cell_cdl(cell):
    return os.path.join(REPO, 'cells', cell, cell + '.cdl')


# ---------------------------------------------------------------- netlists
def read_subckt(path, cell):
    """(ports, element token lists) of one .SUBCKT of a CDL/SPICE file."""
    if not os.path.isfile(path):
        raise BenchError('APS-CML-001', 'no netlist %s' % path)
    ports, elems, cur = None, [], False
    for line in ls_bench.read_logical_lines(path):
        t = line.split()
        k = t[0].lower()
        if k == '.subckt' and t[1].lower() == cell.lower():
            ports, cur = [x for x in t[2:] if '=' not in x], True
        elif k == '.ends':
            cur = False
        elif cur and not k.startswith('.'):
            elems.append(t)
    if ports is None:
        raise BenchError('APS-CML-001', '%s has no .SUBCKT %s' % (path, cell))
    return ports, elems


def _params(tok):
    return {a.split('=', 1)[0].lower(): a.split('=', 1)[1] for a in tok if '=' in a and not a.startswith('$')}


def devices(path, cell):
    """Every device of the cell as a comparable tuple, from the CDL's Q / R / M lines or
    from xschem's SPICE (X lines calling npn13G2, rppd, sg13_*). Sorted list."""
    _, elems = read_subckt(path, cell)
    out = []
    for tok in elems:
        name = tok[0]
        pos = [x for x in tok[1:] if '=' not in x and not x.startswith('$')]
        p = _params(tok)
        sub = [x.split('=', 1)[1] for x in tok if x.upper().startswith('$SUB=')]
        mdl = [x[2:-1] for x in tok if x.startswith('$[') and x.endswith(']')]
        low = [x.lower() for x in pos]
        if name[0] in 'qQ' or (name[0] in 'xX' and len(low) >= 5 and low[4].startswith('npn13g2')):
            c, b, e, s, model = pos[:5]
            m = _si(p.get('m', p.get('nx', '1')))
            we = _si(p.get('we', '0.07u')) if name[0] in 'qQ' else NPN_WE
            le = _si(p.get('le', '0.9u')) if name[0] in 'qQ' else NPN_LE
            out.append(('npn', model.lower(), c, b, e, s, round(we * 1e9), round(le * 1e9), int(m)))
        elif name[0] in 'rR' and mdl:
            a, b_ = pos[:2]
            out.append(('res', mdl[0].lower(), tuple(sorted((a, b_))), sub[0] if sub else '',
                        round(_si(p['w']) * 1e9), round(_si(p['l']) * 1e9), int(_si(p.get('b', '0'))),
                        int(_si(p.get('m', '1')))))
        elif name[0] in 'xX' and len(low) >= 4 and low[3] in ('rppd', 'rsil', 'rhigh'):
            a, b_, body, model = pos[:4]
            out.append(('res', model.lower(), tuple(sorted((a, b_))), body,
                        round(_si(p['w']) * 1e9), round(_si(p['l']) * 1e9), int(_si(p.get('b', '0'))),
                        int(_si(p.get('m', '1')))))
        elif (name[0] in 'mMxX') and len(low) >= 5 and re.match(r'sg13_(lv|hv)_(n|p)mos', low[4]):
            d, g, s, b, model = pos[:5]
            m = _si(p.get('m', '1'))
            out.append(('mos', model.lower(), g, b, tuple(sorted((s, d))),
                        round(_si(p['w']) * m * 1e9), round(_si(p['l']) * 1e9)))
        else:
            out.append(('other', ' '.join(tok)))
    return sorted(out, key=repr)


def merge_mos(devs):
    """Parallel MOS of one model, gate, bulk, terminals and L summed (as the kit's LVS does)."""
    acc, rest = {}, []
    for d in devs:
        if d[0] == 'mos':
            k = d[:5] + (d[6],)
            acc[k] = acc.get(k, 0) + d[5]
        else:
            rest.append(d)
    return sorted(rest + [k[:5] + (w, k[5]) for k, w in acc.items()], key=repr)


def sim_netlist(cdl, cell, dst):
    """Writes the cell's subckt for ngspice: Q -> X ... npn13G2 Nx=m, R $[rppd] -> X ... rppd,
    M -> X (the kit's device models are subckts)."""
    ports, elems = read_subckt(cdl, cell)
    out = ['* %s for ngspice, from %s' % (cell, os.path.relpath(cdl, REPO)),
           '.subckt %s %s' % (cell, ' '.join(ports))]
    for tok in elems:
        name = tok[0]
        pos = [x for x in tok[1:] if '=' not in x and not x.startswith('$')]
        p = _params(tok)
        if name[0] in 'qQ':
            c, b, e, s, model = pos[:5]
            we, le = _si(p.get('we', '0')), _si(p.get('le', '0'))
            if model.lower() == 'npn13g2' and (abs(we - NPN_WE) > 1e-9 or abs(le - NPN_LE) > 1e-9):
                raise BenchError('APS-CML-002', '%s: %s has emitter %.3g x %.3g um; the kit npn13G2 is 0.07 x 0.90 um'
                                 % (cdl, name, we * 1e6, le * 1e6))
            out.append('X%s %s %s %s %s %s Nx=%d' % (name, c, b, e, s, model, int(_si(p.get('m', '1')))))
        elif name[0] in 'rR' and any(x.startswith('$[') for x in tok):
            model = [x[2:-1] for x in tok if x.startswith('$[')][0]
            sub = [x.split('=', 1)[1] for x in tok if x.upper().startswith('$SUB=')]
            out.append('X%s %s %s %s %s w=%s l=%s b=%s m=%s' % (name, pos[0], pos[1], sub[0] if sub else '0', model,
                                                                p['w'], p['l'], p.get('b', '0'), p.get('m', '1')))
        elif name[0] in 'mM':
            # the kit's MOS models are subckts (sg13_lv_nmos ...): called with X
            out.append('X' + ' '.join(tok))
        else:
            out.append(' '.join(tok))
    out.append('.ends %s' % cell)
    with open(dst, 'w') as f:
        f.write('\n'.join(out) + '\n')
    return ports


# ---------------------------------------------------------------- decks
def _header(corner, title):
    k = os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', 'models')
    hbt, res, mos = MODELS[corner]
    c = ls_bench.CORNERS[corner]
    return ['* %s, corner %s (%s, %s, %s; %.0f C, VDD %.2f V)' % (title, corner, hbt, res, mos, c['temp'], c['vdd']),
            '.lib %s/cornerHBT.lib %s' % (k, hbt), '.lib %s/cornerRES.lib %s' % (k, res),
            '.lib %s/cornerMOSlv.lib %s' % (k, mos), '.temp %g' % c['temp'],
            '.options method=gear', 'Vdd vdd 0 %g' % c['vdd']]


def _replica(vdd):
    # One more copy of the buffer steered fully to one side; an ideal amplifier holds its
    # OUTN at VDD - VSW by moving VBN (clamped to the rails as a real amplifier would be).
    # The amplifier (gain 300) drives a decoupled bias line (1 kohm, 100 pF: its dominant pole,
    # unity gain near 0.5 GHz, far below the replica's own poles): an undamped high-gain loop
    # latches or rings in the transient.
    return ['Xrep vdd 0 rep_p rep_n vbn vdd 0 %s' % BUF,
            'Bamp vbn_amp 0 V = max(0, min(%g, 0.6 + 300*(v(rep_n) - %g)))' % (vdd, vdd - VSW),
            'Rbias vbn_amp vbn 1k', 'Cbias vbn 0 100p']


def _drive(vdd, period, delay=50e-12):
    hi, lo = vdd, vdd - VSW
    w = period / 2 - EDGE / 0.8
    return ['Vinp in_p 0 pulse(%g %g %g %g %g %g %g)' % (lo, hi, delay, EDGE / 0.8, EDGE / 0.8, w, period),
            'Vinn in_n 0 pulse(%g %g %g %g %g %g %g)' % (hi, lo, delay, EDGE / 0.8, EDGE / 0.8, w, period)]


def _run(run_dir, deck_lines, names):
    os.makedirs(run_dir, exist_ok=True)
    shutil.copy(os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', '.spiceinit'),
                os.path.join(run_dir, '.spiceinit'))
    deck = os.path.join(run_dir, 'bench.sp')
    with open(deck, 'w') as f:
        f.write('\n'.join(deck_lines) + '\n.end\n')
    env = dict(os.environ, PDK_ROOT=os.path.dirname(ls_bench.kit_dir()), PDK='ihp-sg13g2')
    p = subprocess.run(['ngspice', '-b', 'bench.sp'], cwd=run_dir, capture_output=True, text=True, env=env,
                       stdin=subprocess.DEVNULL, timeout=1800)
    log = p.stdout + p.stderr
    with open(os.path.join(run_dir, 'bench.log'), 'w') as f:
        f.write(log)
    vals = {}
    for n in names:
        m = re.search(r'^%s\s*=\s*([-+0-9.eE]+)' % re.escape(n), log, re.M)
        vals[n] = float(m.group(1)) if m else None
    if all(v is None for v in vals.values()):
        raise BenchError('APS-CML-003', 'ngspice printed no measurement in %s (exit %d); tail:\n%s'
                         % (run_dir, p.returncode, log[-1500:]))
    return vals


def buffer_bench(cdl, corner, out, extra_c=0.0):
    """Swing and delay per stage of a line of LINE buffers (plus a load) at one corner.
    extra_c: a capacitance to VSS on every buffer output (an estimate of wiring, for the
    report's sensitivity table; 0 for the stated checks)."""
    out = os.path.abspath(out)
    run_dir = os.path.join(out, 'buf_%s%s' % (corner, '_c%gf' % (extra_c * 1e15) if extra_c else ''))
    os.makedirs(run_dir, exist_ok=True)
    sim = os.path.join(run_dir, BUF + '_sim.sp')     # each run its own copy: runs may go in parallel
    ports = sim_netlist(cdl, BUF, sim)
    want = ['INP', 'INN', 'OUTP', 'OUTN', 'VBN', 'VDD', 'VSS']
    if [p.upper() for p in ports] != want:
        raise BenchError('APS-CML-001', '%s: ports %s, the bench wants %s' % (cdl, ports, want))
    vdd = ls_bench.CORNERS[corner]['vdd']
    L = _header(corner, 'apstep_cml_buf line of %d' % LINE) + ['.include %s' % sim] + _replica(vdd) + _drive(vdd, PERIOD)
    prev = ('in_p', 'in_n')
    for k in range(1, LINE + 2):
        L.append('X%d %s %s o%dp o%dn vbn vdd 0 %s' % (k, prev[0], prev[1], k, k, BUF))
        if extra_c > 0:
            L += ['Cw%dp o%dp 0 %g' % (k, k, extra_c), 'Cw%dn o%dn 0 %g' % (k, k, extra_c)]
        prev = ('o%dp' % k, 'o%dn' % k)
    t_hi = 50e-12 + PERIOD / 2 - 10e-12      # settled, input high
    t_lo = 50e-12 + PERIOD - 10e-12          # settled, input low
    stop = 50e-12 + 2 * PERIOD
    L += ['.control', 'set noaskquit', 'op', 'let ibuf = -i(vdd)', 'print ibuf',
          # a bounded step: without it ngspice stopped at a pulse corner ('timestep too small')
          'tran 0.1p %g 0 0.5p' % stop,
          'let d1 = v(o1p) - v(o1n)', 'let d%d = v(o%dp) - v(o%dn)' % (LINE, LINE, LINE),
          'meas tran t1r when d1=0 rise=1', 'meas tran t4r when d%d=0 rise=1' % LINE,
          'meas tran t1f when d1=0 fall=1', 'meas tran t4f when d%d=0 fall=1' % LINE,
          'meas tran swhi find d%d at=%g' % (LINE, t_hi), 'meas tran swlo find d%d at=%g' % (LINE, t_lo),
          'meas tran ophi find v(o%dp) at=%g' % (LINE, t_hi),
          'meas tran vbnv find v(vbn) at=%g' % t_hi,
          '.endc']
    v = _run(run_dir, L, ['ibuf', 't1r', 't4r', 't1f', 't4f', 'swhi', 'swlo', 'ophi', 'vbnv'])
    res = {'corner': corner, 'vdd': vdd, 'vbn': v['vbnv']}
    # the operating point has LINE + 1 buffers and the replica on VDD
    res['i_buffer'] = v['ibuf'] / (LINE + 2) if v['ibuf'] is not None else None
    res['swing_hi'] = v['swhi']
    res['swing_lo'] = -v['swlo'] if v['swlo'] is not None else None
    res['tpd_r'] = (v['t4r'] - v['t1r']) / (LINE - 1) if None not in (v['t4r'], v['t1r']) else None
    res['tpd_f'] = (v['t4f'] - v['t1f']) / (LINE - 1) if None not in (v['t4f'], v['t1f']) else None
    res['high_level'] = v['ophi']
    return res


def buffer_violations(r):
    bad = []
    for k in ('swing_hi', 'swing_lo'):
        s = r[k]
        if s is None or abs(s - VSW) > VSW_TOL * VSW:
            bad.append('%s %s: %s, stated %.0f mV +/- %.0f %%' % (r['corner'], k, 'none' if s is None else
                                                                 '%.1f mV' % (s * 1e3), VSW * 1e3, VSW_TOL * 100))
    for k in ('tpd_r', 'tpd_f'):
        if r[k] is None or r[k] <= 0:
            bad.append('%s: no %s (stage %d did not follow stage 1)' % (r['corner'], k, LINE))
    return bad


def c2c_bench(buf_cdl, c2c_cdl, corner, out, freq=None):
    """apstep_cml2cmos driven by two buffers (CML edges), load C2C_LOAD, at the stated rate."""
    out = os.path.abspath(out)
    f = freq or C2C_FREQ[corner]
    run_dir = os.path.join(out, 'c2c_%s_%.0fMHz' % (corner, f / 1e6))
    os.makedirs(run_dir, exist_ok=True)
    sim_b = os.path.join(run_dir, BUF + '_sim.sp')
    sim_c = os.path.join(run_dir, C2C + '_sim.sp')
    sim_netlist(buf_cdl, BUF, sim_b)
    ports = sim_netlist(c2c_cdl, C2C, sim_c)
    want = ['INP', 'INN', 'Y', 'VBN', 'VDD', 'VSS']
    if [p.upper() for p in ports] != want:
        raise BenchError('APS-CML-001', '%s: ports %s, the bench wants %s' % (c2c_cdl, ports, want))
    vdd = ls_bench.CORNERS[corner]['vdd']
    per = 1.0 / f
    n = 8
    L = _header(corner, 'apstep_cml2cmos at %.2f GHz' % (f / 1e9)) + ['.include %s' % sim_b, '.include %s' % sim_c]
    L += _replica(vdd) + _drive(vdd, per)
    L += ['X1 in_p in_n a_p a_n vbn vdd 0 %s' % BUF, 'X2 a_p a_n b_p b_n vbn vdd 0 %s' % BUF,
          'Vddc vddc 0 %g' % vdd, 'XC b_p b_n y vbn vddc 0 %s' % C2C, 'CL y 0 %g' % C2C_LOAD]
    t0, t1 = 50e-12 + (n - 2) * per, 50e-12 + n * per
    # at the operating point INP is low (the drive starts low): Y must be low (Y follows INP)
    L += ['.control', 'set noaskquit', 'op', 'let istat = -i(vddc)', 'let yop = v(y)', 'print istat yop',
          'tran 0.2p %g 0 1p' % t1,
          'meas tran ymax max v(y) from=%g to=%g' % (t0, t1), 'meas tran ymin min v(y) from=%g to=%g' % (t0, t1),
          'meas tran iavg avg i(vddc) from=%g to=%g' % (t0, t1),
          'meas tran tr1 when v(y)=%g rise=%d' % (vdd / 2, n - 2), 'meas tran tf1 when v(y)=%g fall=%d' % (vdd / 2, n - 2),
          'meas tran tr2 when v(y)=%g rise=%d' % (vdd / 2, n - 1),
          '.endc']
    v = _run(run_dir, L,
             ['istat', 'yop', 'ymax', 'ymin', 'iavg', 'tr1', 'tf1', 'tr2'])
    res = {'corner': corner, 'freq': f, 'vdd': vdd, 'i_static': v['istat'], 'i_avg': -v['iavg'] if v['iavg'] else None,
           'y_at_inp_low': v['yop'], 'y_max': v['ymax'], 'y_min': v['ymin'], 'duty': None}
    if None not in (v['tr1'], v['tf1'], v['tr2']) and v['tr2'] > v['tr1']:
        tf = v['tf1'] if v['tf1'] > v['tr1'] else v['tf1'] + per
        res['duty'] = (tf - v['tr1']) / (v['tr2'] - v['tr1'])
    return res


def c2c_violations(r):
    bad = []
    vdd = r['vdd']
    if r['y_at_inp_low'] is None or r['y_at_inp_low'] > RAIL_TOL * vdd:
        bad.append('%s: Y = %s V with INP low (steady): Y must follow INP' % (r['corner'], r['y_at_inp_low']))
    if r['y_max'] is None or r['y_max'] < (1 - RAIL_TOL) * vdd or r['y_min'] is None or r['y_min'] > RAIL_TOL * vdd:
        bad.append('%s %.1f GHz: Y %s..%s V, not rail to rail (within %.0f %% of each rail)'
                   % (r['corner'], r['freq'] / 1e9, r['y_min'], r['y_max'], RAIL_TOL * 100))
    if r['duty'] is None or abs(r['duty'] - 0.5) > DUTY_TOL:
        bad.append('%s %.1f GHz: duty %s, stated 50 +/- %.0f %%' % (r['corner'], r['freq'] / 1e9,
                                                                  r['duty'], DUTY_TOL * 100))
    return bad


# ---------------------------------------------------------------- report
def _mv(x):
    return '-' if x is None else '%.1f' % (x * 1e3)


def _ps(x):
    return '-' if x is None else '%.2f' % (x * 1e12)


def targets(bufs, c2cs):
    """The issue's target rows (reports/targets/hbt.json). Every target is stated on the
    EXTRACTED netlist of a laid-out cell; no layout exists, so none is met; the schematic
    figure is given beside the reason."""
    why_layout = ('no layout: apstep cannot draw an npn13G2 that is a working device (the kit\'s layout rules, '
                  'section 6.1, withhold the bipolar rules; see reports/hbt.md), so there is no extracted netlist')
    rows = []
    sw = ', '.join('%s %s/%s' % (r['corner'], _mv(r['swing_hi']), _mv(r['swing_lo'])) for r in bufs)
    rows.append({'issue': 23, 'item': 'apstep_cml_buf differential swing, tt/ss/ff, extracted',
                 'limit': '300 mV +/- 10 %', 'measured': 'schematic only (mV, high/low state): ' + sw,
                 'met': False, 'reason': why_layout})
    tt = [r for r in bufs if r['corner'] == 'tt']
    d = ('schematic only: %s/%s ps (rise/fall) at IT = %.2f mA' % (_ps(tt[0]['tpd_r']), _ps(tt[0]['tpd_f']),
                                                                   tt[0]['i_buffer'] * 1e3)) if tt else 'not run'
    rows.append({'issue': 23, 'item': 'apstep_cml_buf delay per stage, tt, chain of four, extracted',
                 'limit': '<= 5 ps', 'measured': d, 'met': False, 'reason': why_layout})
    for corner, lim in (('tt', '>= 4 GHz'), ('ss', '>= 2 GHz')):
        got = [r for r in c2cs if r['corner'] == corner]
        meas = ('schematic only: Y %s..%s mV at %.1f GHz' % (_mv(got[0]['y_min']), _mv(got[0]['y_max']), got[0]['freq'] / 1e9)
                if got else 'no circuit')
        rows.append({'issue': 23, 'item': 'apstep_cml2cmos rail-to-rail output from 300 mV CML, %s, extracted' % corner,
                     'limit': lim, 'measured': meas, 'met': False,
                     'reason': why_layout if got else ('no apstep_cml2cmos circuit passed the schematic bench in '
                                                       'this session (reports/hbt.md); and ' + why_layout)})
    duty = ', '.join('%s %s' % (r['corner'], '-' if r['duty'] is None else '%.1f %%' % (100 * r['duty'])) for r in c2cs)
    rows.append({'issue': 23, 'item': 'apstep_cml2cmos duty cycle at the stated rates, tt/ss/ff, extracted', 'limit': '50 +/- 5 %',
                 'measured': ('schematic only: ' + duty) if c2cs else 'no circuit', 'met': False,
                 'reason': why_layout if c2cs else 'no apstep_cml2cmos circuit yet; ' + why_layout})
    for item in ('apstep_cml_buf and apstep_cml2cmos kit DRC 0 (extra rules on)',
                 'apstep_cml_buf and apstep_cml2cmos kit LVS match, npn13G2 recognised with its emitter size'):
        rows.append({'issue': 23, 'item': item, 'limit': 'pass', 'measured': 'no layout', 'met': False,
                     'reason': why_layout})
    return rows


def report(out, corners=CORNERS, md=None, tjson=None):
    buf_cdl, c2c_cdl = cell_cdl(BUF), cell_cdl(C2C)
    bufs = [buffer_bench(buf_cdl, c, out) for c in corners]
    c2cs = [c2c_bench(buf_cdl, c2c_cdl, c, out) for c in corners] if os.path.isfile(c2c_cdl) else []
    rows = targets(bufs, c2cs)
    L = ['# HBT current-mode cells: schematic bench', '',
         'Written by `make hbt-report` (flow/spice/cml.py) from the hand-written CDL in cells/. '
         'SCHEMATIC level: no layout of these cells exists (reports/hbt.md says why), so no figure '
         'here is an extracted one and every target of issue 23 stays in reports/targets/hbt.json.', '',
         '## apstep_cml_buf: line of %d, replica-biased tail (IT x R = %.0f mV)' % (LINE, VSW * 1e3), '',
         '| corner | VDD (V) | VBN (V) | I per buffer (mA) | swing high (mV) | swing low (mV) | tpd rise (ps) | tpd fall (ps) | checks |',
         '|---|---|---|---|---|---|---|---|---|']
    for r in bufs:
        bad = buffer_violations(r)
        L.append('| %s | %.2f | %.3f | %.3f | %s | %s | %s | %s | %s |' % (
            r['corner'], r['vdd'], r['vbn'] or 0, (r['i_buffer'] or 0) * 1e3, _mv(r['swing_hi']), _mv(r['swing_lo']),
            _ps(r['tpd_r']), _ps(r['tpd_f']), 'pass' if not bad else '; '.join(bad)))
    tt = [r for r in bufs if r['corner'] == 'tt']
    if tt:
        L += ['', 'Sensitivity to wiring (not extracted: an assumed capacitance to VSS on every '
              'buffer output, tt): delay per stage rise / fall', '',
              '| extra C per output (fF) | tpd rise (ps) | tpd fall (ps) |', '|---|---|---|',
              '| 0 | %s | %s |' % (_ps(tt[0]['tpd_r']), _ps(tt[0]['tpd_f']))]
        for c in WIRE_C:
            r = buffer_bench(buf_cdl, 'tt', out, extra_c=c)
            L.append('| %g | %s | %s |' % (c * 1e15, _ps(r['tpd_r']), _ps(r['tpd_f'])))
    L += ['', '## apstep_cml2cmos', '']
    if not c2cs:
        L.append('No circuit committed yet (reports/hbt.md, "apstep_cml2cmos").')
    else:
        L += ['| corner | f (GHz) | Y min (V) | Y max (V) | duty (%) | static I (uA) | average I (uA) | checks |',
              '|---|---|---|---|---|---|---|---|']
        for r in c2cs:
            bad = c2c_violations(r)
            L.append('| %s | %.1f | %.3f | %.3f | %s | %.0f | %.0f | %s |' % (
                r['corner'], r['freq'] / 1e9, r['y_min'] or 0, r['y_max'] or 0,
                '-' if r['duty'] is None else '%.1f' % (100 * r['duty']), (r['i_static'] or 0) * 1e6,
                (r['i_avg'] or 0) * 1e6, 'pass' if not bad else '; '.join(bad)))
    L.append('')
    md = md or os.path.join(REPO, 'reports', 'hbt_bench.md')
    tjson = tjson or os.path.join(REPO, 'reports', 'targets', 'hbt.json')
    os.makedirs(os.path.dirname(tjson), exist_ok=True)
    with open(md, 'w') as f:
        f.write('\n'.join(L))
    with open(tjson, 'w') as f:
        json.dump(rows, f, indent=1)
        f.write('\n')
    with open(os.path.join(out, 'hbt_bench.json'), 'w') as f:
        json.dump({'buffer': bufs, 'c2c': c2cs}, f, indent=1)
    return bufs, c2cs, rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('what', choices=('check', 'report'))
    ap.add_argument('--corners', default=','.join(CORNERS))
    ap.add_argument('--buf-cdl', default=cell_cdl(BUF))
    ap.add_argument('--c2c-cdl', default=cell_cdl(C2C), help='checked when the file exists')
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'spice', 'hbt'))
    a = ap.parse_args(argv)
    corners = [c.strip() for c in a.corners.split(',') if c.strip()]
    for c in corners:
        if c not in MODELS:
            print('cml.py: unknown corner %r (known: %s)' % (c, ', '.join(CORNERS)), file=sys.stderr)
            return 2
    try:
        if a.what == 'report':
            bufs, c2cs, rows = report(a.out, corners)
            print(open(os.path.join(REPO, 'reports', 'hbt_bench.md')).read())
            return 0
        bad = []
        for c in corners:
            r = buffer_bench(a.buf_cdl, c, a.out)
            print('%s: swing %s/%s mV, tpd %s/%s ps, I %.3f mA, VBN %.3f V' % (
                c, _mv(r['swing_hi']), _mv(r['swing_lo']), _ps(r['tpd_r']), _ps(r['tpd_f']),
                (r['i_buffer'] or 0) * 1e3, r['vbn'] or 0), flush=True)
            bad += buffer_violations(r)
            if os.path.isfile(a.c2c_cdl):
                q = c2c_bench(a.buf_cdl, a.c2c_cdl, c, a.out)
                print('%s: apstep_cml2cmos at %.1f GHz: Y %.3f..%.3f V, duty %s, static %.0f uA' % (
                    c, q['freq'] / 1e9, q['y_min'] or 0, q['y_max'] or 0,
                    '-' if q['duty'] is None else '%.1f %%' % (100 * q['duty']), (q['i_static'] or 0) * 1e6), flush=True)
                bad += c2c_violations(q)
    except BenchError as e:
        print('cml.py: %s' % e, file=sys.stderr)
        return 2
    for b in bad:
        print('FAIL %s' % b)
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main())
