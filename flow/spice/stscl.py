#!/usr/bin/python3
"""stscl.py - the lab 7 bench: STSCL buffer and delay cell on their extracted netlists.

    stscl.py report [--out DIR] [-j N]          every measurement, JSON + Markdown table
    stscl.py swing  [--out DIR] [--symlay F]    the landing check (buffer line, tt/ss/ff)

Cells: labs/lab7_current_mode/cells/<cell>/<cell>.symlay, built by apstep-build in the
row frame and extracted by Magic with every parasitic C (flow/magic/extract.py).
Corners and their conditions are ls_bench.CORNERS (tt, ss, ff); nothing else.

Buffer bench (the handout's stated targets, labs/lab7_current_mode/README.md):
  a line of LINE = 5 buffers plus one more as the last one's load; ISS from an ideal
  current into a diode NMOS of the tail's size (VBN); VBP from a replica bias: a copy of
  a load (bulk on drain, gate VBP) carrying ISS, its drain held at VDD - VSW_SET by an
  ideal amplifier. The first stage is driven by ideal sources between VDD and
  VDD - drive * VSW_SET.
Delay-cell bench: a line of LINE delay cells plus a load cell, one common VC.

Every check returns dicts of numbers and a list of violations (words); nothing here
decides pass/fail except against the stated numbers below.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
os.environ.setdefault('OMP_WAIT_POLICY', 'passive')

from flow import kit  # noqa: E402
from flow.spice import ls_bench  # noqa: E402
from flow.magic import extract as magic_extract  # noqa: E402

LAB = os.path.join(REPO, 'labs', 'lab7_current_mode')
CELLS_DIR = os.path.join(LAB, 'cells')
BUILDER = os.path.join(REPO, 'build', 'cmake', 'apstep-build')
TEMPLATES = os.path.join(REPO, 'templates')
BUF, DLY = 'apstep_stscl_buf', 'apstep_stscl_dly'

# ---- the stated targets (README "Stated targets"), not to be tuned to results
CORNERS = kit.signoff_corners()              # tt, ss, ff: the registry's (flow/corners.json), keys of ls_bench.CORNERS
N_SLOPE = 1.5                                # subthreshold slope factor used for 4 n kT/q
VSW_SET = 0.25                               # replica-bias swing set point (V)
VSW_MAX = 0.40                               # upper bound of the swing window (V)
ISS_POINTS_FIRST = (100e-12, 300e-12, 1e-9, 3e-9, 10e-9)   # the first stated range (README): reported
# The restated range (README "Restated tail-current range"): at ss (125 C) a 0.30 um
# sg13_lv device at VGS = 0 and the bulk-on-drain load's forward source-well edge
# junction each carry about 100 pA, so ISS = 100 pA is not a current the cells can
# steer there; two decades from 300 pA. CI tests this range.
ISS_POINTS = (300e-12, 1e-9, 3e-9, 10e-9, 30e-9)
ISS_MIN, ISS_MAX = ISS_POINTS[0], ISS_POINTS[-1]
LINE = 5                                     # buffers in the line (plus one as load)
RESTORE_TOL = 0.10                           # stage 5 within 10 % of stage 4 (half-swing drive)
HIGH_TOL = 0.10                              # high output within 10 % of VSW_SET of VDD
ISUP_TOL = 0.25                              # line supply current 5 ISS +-25 %
TPD_ISS_SPREAD = 2.0                         # tpd * ISS within a factor 2 across ISS
TPD_MAX_1N_TT = 1e-6                         # tpd at 1 nA, tt
DLY_LIN_TOL = 0.10                           # ln(delay) vs VC straight line, 10 % in delay
DLY_SWING_CHANGE_MAX = 0.150                 # swing change across the control range (V)
# bench devices (schematic-level, sized as the cell's tail and load)
TAIL_W, TAIL_L, TAIL_STACK = '0.3u', '0.5u', 6     # the tail: TAIL_STACK devices in series
LOAD_W, LOAD_L = '0.3u', '0.5u'
PAIR_W, PAIR_L = '0.3u', '0.5u'                    # the pair: two in series each side

K_B, Q_E = 1.380649e-23, 1.602176634e-19


class BenchError(Exception):
    pass


def ut(corner):
    return K_B * (ls_bench.CORNERS[corner]['temp'] + 273.15) / Q_E


def swing_floor(corner):
    return 4 * N_SLOPE * ut(corner)


# ------------------------------------------------------------------ build / extract
def source_of(cell):
    return os.path.join(CELLS_DIR, cell, cell + '.symlay')


def build_extract(symlay, out_dir, builder=None, cell=None):
    """apstep-build + Magic extraction (parasitic C): the extracted netlist path."""
    cell = cell or os.path.splitext(os.path.basename(symlay))[0]
    os.makedirs(out_dir, exist_ok=True)
    gds = os.path.join(out_dir, cell + '.gds')
    b = builder or BUILDER
    if not os.path.isfile(b):
        raise BenchError('%s not found: run `make tools` first' % b)
    p = subprocess.run([b, symlay, '--templates', TEMPLATES, '--gds', gds], capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError('apstep-build failed on %s:\n%s' % (symlay, (p.stdout + p.stderr)[-2000:]))
    try:
        return magic_extract.extract(gds, cell, os.path.join(out_dir, 'ext'), parasitics=True)
    except magic_extract.ExtractError as e:
        raise BenchError(str(e))


# ------------------------------------------------------------------ decks
def _head(netlist, corner, run_dir):
    os.makedirs(run_dir, exist_ok=True)
    shutil.copy(os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', '.spiceinit'),
                os.path.join(run_dir, '.spiceinit'))
    ls_bench.copy_netlist(netlist, os.path.join(run_dir, 'dut.spice'))
    mdl = os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', 'models')
    cond = ls_bench.CORNERS[corner]
    return ['* stscl bench, corner %s' % corner,
            '.lib %s/cornerMOSlv.lib mos_%s' % (mdl, corner),
            '.include dut.spice',
            '.temp %g' % cond['temp'],
            '.options reltol=1e-5 abstol=1e-15 gmin=1e-15 chgtol=1e-19 itl1=500 gminsteps=20'], cond


def _inst(netlist, cell, name, conn):
    """An X line for the extracted subckt, ports by name (conn: port -> node)."""
    _, ports = ls_bench.subckt_ports(netlist, cell)
    nodes = []
    for p in ports:
        if p.upper() not in conn:
            raise BenchError('%s: port %s of the extracted %s has no bench node' % (netlist, p, cell))
        nodes.append(conn[p.upper()])
    return 'X%s %s %s' % (name, ' '.join(nodes), cell)


def _line(netlist, cell, ctl):
    """LINE stages plus one load stage: stage k (1-based) x<k>/xn<k>; its input the
    previous stage's output (stage 1: nodes a/an)."""
    L = []
    for k in range(1, LINE + 2):
        a, an = ('a', 'an') if k == 1 else ('x%d' % (k - 1), 'xn%d' % (k - 1))
        conn = {'A': a, 'AN': an, 'X': 'x%d' % k, 'XN': 'xn%d' % k, 'VDD': 'vddc', 'VSS': '0'}
        conn.update(ctl)
        L.append(_inst(netlist, cell, 'S%d' % k, conn))
    return L


def _buf_bias(vdd, iss, vbp=None):
    """VBN from an ideal ISS into a diode NMOS; VBP from the replica bias, or (transient,
    vbp given) held at the replica's DC value: the replica's ideal amplifier is a DC loop
    (a bias shared by many gates, decoupled in a real design); in a transient its high
    gain stops ngspice's time step ('timestep too small' at bamp#branch)."""
    vbn = ['VVDDB vddb 0 %g' % vdd,
           'IBN vddb vbn %g' % iss,
           ] + ['XMBN%d %s vbn %s 0 sg13_lv_nmos w=%s l=%s ng=1 m=1'
                % (k, 'vbn' if k == TAIL_STACK - 1 else 'bn%d' % k, '0' if k == 0 else 'bn%d' % (k - 1),
                   TAIL_W, TAIL_L) for k in range(TAIL_STACK)]
    if vbp is not None:
        return vbn + ['VVBP vbp 0 %.6f' % vbp]
    return vbn + [
            'XMRP rep vbp vddb rep sg13_lv_pmos w=%s l=%s ng=1 m=1' % (LOAD_W, LOAD_L),
            'IREP rep 0 %g' % iss,
            'VREF vref 0 %g' % (vdd - VSW_SET),
            # ideal amplifier, bounded to the rails so DC cannot latch on a far solution
            'BAMP vbp 0 V = %g * (0.5 + 0.5 * tanh(2e3 * (v(rep) - v(vref))))' % vdd,
            '.nodeset v(vbp)=%g v(rep)=%g' % (vdd - 0.45, vdd - VSW_SET)]


def _run(deck, run_dir, name, timeout=600):
    path = os.path.join(run_dir, name + '.sp')
    with open(path, 'w') as f:
        f.write('\n'.join(deck) + '\n')
    env = dict(os.environ)
    env = kit.tool_env(env)
    p = subprocess.run(['ngspice', '-b', name + '.sp'], cwd=run_dir, env=env, capture_output=True,
                       text=True, timeout=timeout)
    log = p.stdout + '\n' + p.stderr
    with open(os.path.join(run_dir, name + '.log'), 'w') as f:
        f.write(log)
    res = {}
    for m in re.finditer(r'^RESULT (\S+) (\S+)', log, re.M):
        try:
            res[m.group(1)] = float(m.group(2))
        except ValueError:
            res[m.group(1)] = None
    return res


def _dc_states(vdd, drive):
    lo = vdd - drive * VSW_SET
    return [('p', vdd, lo), ('m', lo, vdd)]     # A high / A low


def dc_line(netlist, cell, corner, run_dir, iss=None, vc=None, drive=1.0):
    """Both input states at DC: per stage the levels of X and XN, and the line's supply
    current. Returns {'stages': [{k, x_hi, x_lo, xn_hi, xn_lo, swing, high}], 'i_line', ...}"""
    head, cond = _head(netlist, corner, run_dir)
    vdd = cond['vdd']
    deck = head + ['VVDDC vddc 0 %g' % vdd]
    if cell == BUF:
        deck += _buf_bias(vdd, iss) + _line(netlist, cell, {'VBN': 'vbn', 'VBP': 'vbp'})
    else:
        deck += ['VVC vc 0 %g' % vc] + _line(netlist, cell, {'VC': 'vc'})
    (s1, a1, an1), (s2, a2, an2) = _dc_states(vdd, drive)
    deck += ['VA a 0 %g' % a1, 'VAN an 0 %g' % an1, '.control', 'set noaskquit']
    nodes = ['x%d' % k for k in range(1, LINE + 2)] + ['xn%d' % k for k in range(1, LINE + 2)]
    for tag, a, an in ((s1, a1, an1), (s2, a2, an2)):
        deck += ['alter VA dc = %g' % a, 'alter VAN dc = %g' % an, 'op',
                 'let ii = -i(VVDDC)', 'echo RESULT %s_iline $&ii' % tag]
        deck += ['echo RESULT %s_%s $&v(%s)' % (tag, n, n) for n in nodes]
        if cell == BUF:
            deck += ['echo RESULT %s_vbp $&v(vbp)' % tag, 'echo RESULT %s_vbn $&v(vbn)' % tag]
    deck += ['quit', '.endc', '.end']
    r = _run(deck, run_dir, 'dc')
    stages = []
    for k in range(1, LINE + 2):
        g = lambda t, n: r.get('%s_%s%d' % (t, n, k))  # noqa: E731
        vals = [g('p', 'x'), g('m', 'x'), g('p', 'xn'), g('m', 'xn')]
        if any(v is None for v in vals):
            raise BenchError('ngspice gave no DC result at %s (see %s)' % (corner, os.path.join(run_dir, 'dc.log')))
        xp, xm, xnp, xnm = vals
        # X follows A: A high (p) -> X high, XN low
        sw_x, sw_xn = xp - xm, xnm - xnp
        stages.append({'stage': k, 'x_hi': xp, 'x_lo': xm, 'xn_hi': xnm, 'xn_lo': xnp,
                       'swing': min(sw_x, sw_xn), 'high': min(xp, xnm)})
    out = {'corner': corner, 'vdd': vdd, 'stages': stages,
           'i_line': min(r.get('p_iline') or 0, r.get('m_iline') or 0),
           'n_cells': LINE + 1}
    if cell == BUF:
        out.update(iss=iss, vbp=r.get('p_vbp'), vbn=r.get('p_vbn'))
    else:
        out.update(vc=vc, iss=out['i_line'] / (2 * (LINE + 1)))   # each cell: tail + bias branch
    return out


def tran_line(netlist, cell, corner, run_dir, iss=None, vc=None, iss_est=None):
    """tpd per stage: 50 % of the differential output (zero crossing), stage 3 -> 4,
    both edges averaged."""
    head, cond = _head(netlist, corner, run_dir)
    vdd = cond['vdd']
    i0 = iss if iss else iss_est
    half = 2.5e-13 / i0               # ~40 x (VSW * 5 fF / ISS): every stage settles
    edge = half / 200
    deck = head + ['VVDDC vddc 0 %g' % vdd]
    vbp = None
    if cell == BUF:
        # VBP: the replica bias's DC value at this corner and ISS (see _buf_bias)
        vbp = dc_line(netlist, cell, corner, os.path.join(run_dir, 'bias'), iss=iss)['vbp']
        if vbp is None:
            raise BenchError('no replica-bias VBP at %s, ISS %s' % (corner, si(iss, 'A')))
        deck += _buf_bias(vdd, iss, vbp) + _line(netlist, cell, {'VBN': 'vbn', 'VBP': 'vbp'})
    else:
        deck += ['VVC vc 0 %g' % vc] + _line(netlist, cell, {'VC': 'vc'})
    lo = vdd - VSW_SET
    deck += ['VA a 0 PULSE(%g %g %g %g %g %g %g)' % (lo, vdd, half, edge, edge, half - edge, 2 * half),
             'VAN an 0 PULSE(%g %g %g %g %g %g %g)' % (vdd, lo, half, edge, edge, half - edge, 2 * half),
             '.control', 'set noaskquit',
             'tran %g %g 0 %g' % (half / 400, 5 * half, half / 400),
             'let d3 = v(x3) - v(xn3)', 'let d4 = v(x4) - v(xn4)',
             'meas tran tr trig d3 val=0 rise=2 targ d4 val=0 rise=2',
             'meas tran tf trig d3 val=0 fall=2 targ d4 val=0 fall=2',
             'echo RESULT tr $&tr', 'echo RESULT tf $&tf', 'quit', '.endc', '.end']
    r = _run(deck, run_dir, 'tran', timeout=1200)
    tr, tf = r.get('tr'), r.get('tf')
    tpd = (tr + tf) / 2 if tr and tf and tr > 0 and tf > 0 else None
    return {'corner': corner, 'tpd_rise': tr, 'tpd_fall': tf, 'tpd': tpd, 'half_period': half, 'vbp': vbp}


def measure_n(corner, run_dir):
    """n of the pair's NMOS (schematic device, W/L of the cell) in weak inversion, from
    Id(VGS) at VDS = 0.3 V over the tail-current range (one side of the pair: two
    PAIR_W / PAIR_L gates in series)."""
    os.makedirs(run_dir, exist_ok=True)
    shutil.copy(os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', '.spiceinit'),
                os.path.join(run_dir, '.spiceinit'))
    mdl = os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', 'models')
    c = ls_bench.CORNERS[corner]
    deck = ['* n', '.lib %s/cornerMOSlv.lib mos_%s' % (mdl, corner), '.temp %g' % c['temp'],
            'VD d 0 0.3', 'VG g 0 0', 'XM1 m g 0 0 sg13_lv_nmos w=%s l=%s ng=1 m=1' % (PAIR_W, PAIR_L),
            'XM2 d g m 0 sg13_lv_nmos w=%s l=%s ng=1 m=1' % (PAIR_W, PAIR_L),
            '.control', 'set noaskquit', 'dc VG 0 0.6 0.005', 'let id = -i(VD)',
            'wrdata idvg.txt id', 'quit', '.endc', '.end']
    _run(deck, run_dir, 'n')
    vg, idd = [], []
    with open(os.path.join(run_dir, 'idvg.txt')) as f:
        for ln in f:
            t = ln.split()
            if len(t) == 2:
                vg.append(float(t[0]))
                idd.append(float(t[1]))
    pts = [(v, i) for v, i in zip(vg, idd) if ISS_MIN <= i <= ISS_MAX]
    if len(pts) < 3:
        raise BenchError('Id(VGS) at %s does not span the tail-current range' % corner)
    (v1, i1), (v2, i2) = pts[0], pts[-1]
    return (v2 - v1) / (ut(corner) * math.log(i2 / i1))


# ------------------------------------------------------------------ checks
def swing_check(netlist, cell, out, corners=CORNERS, points=ISS_POINTS, jobs=4, drive=1.0, tag='swing'):
    """Target 1 (+3): every (corner, ISS), stages 2..LINE. Returns (rows, violations)."""
    jobsl = [(c, i) for c in corners for i in points]

    def one(job):
        c, i = job
        d = os.path.join(out, '%s_%s_%.0fpA' % (tag, c, i * 1e12))
        return job, dc_line(netlist, cell, c, d, iss=i, drive=drive)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        res = list(ex.map(one, jobsl))
    rows, viol = [], []
    for (c, i), r in res:
        floor = swing_floor(c)
        sw = [s['swing'] for s in r['stages']]
        for s in r['stages'][1:LINE]:
            if not floor <= s['swing'] <= VSW_MAX:
                viol.append('%s %s ISS %s: stage %d swing %.1f mV outside [%.1f, %.0f] mV'
                            % (cell, c, si(i, 'A'), s['stage'], s['swing'] * 1e3, floor * 1e3, VSW_MAX * 1e3))
        rows.append({'corner': c, 'iss': i, 'floor': floor, 'swings': sw, 'dc': r})
    return rows, viol


def dc_check(rows):
    """Target 3 on swing_check's rows: high level and line supply current."""
    viol = []
    for row in rows:
        r = row['dc']
        for s in r['stages'][:LINE]:
            if r['vdd'] - s['high'] > HIGH_TOL * VSW_SET:
                viol.append('%s ISS %s: stage %d high output %.1f mV below VDD (limit %.1f mV)'
                            % (row['corner'], si(row['iss'], 'A'), s['stage'], (r['vdd'] - s['high']) * 1e3,
                               HIGH_TOL * VSW_SET * 1e3))
        want = r['n_cells'] * row['iss']
        if abs(r['i_line'] - want) > ISUP_TOL * want:
            viol.append('%s ISS %s: line supply current %s, expected %s +-%d %%'
                        % (row['corner'], si(row['iss'], 'A'), si(r['i_line'], 'A'), si(want, 'A'),
                           ISUP_TOL * 100))
    return viol


def restore_check(netlist, cell, out, corners=CORNERS, points=ISS_POINTS, jobs=4):
    rows, _ = swing_check(netlist, cell, out, corners, points, jobs, drive=0.5, tag='restore')
    viol = []
    for row in rows:
        sw, floor = row['swings'], row['floor']
        s4, s5 = sw[LINE - 2], sw[LINE - 1]
        if not floor <= s5 <= VSW_MAX or abs(s5 - s4) > RESTORE_TOL * s4:
            viol.append('%s ISS %s, half-swing drive: stage 4 %.1f mV, stage 5 %.1f mV'
                        % (row['corner'], si(row['iss'], 'A'), s4 * 1e3, s5 * 1e3))
    return rows, viol


def delay_check(netlist, cell, out, corners=CORNERS, points=ISS_POINTS, jobs=4):
    """Target 4: tpd per stage (stages 3 -> 4) at every (corner, ISS); tpd * ISS within a
    factor TPD_ISS_SPREAD across ISS at each corner; tpd <= TPD_MAX_1N_TT at tt, 1 nA.
    A point with no crossing is a violation. Returns ({(corner, iss): tran dict}, violations)."""
    def one(job):
        c, i = job
        return job, tran_line(netlist, cell, c, os.path.join(out, 'tran_%s_%.0fpA' % (c, i * 1e12)), iss=i)
    tp = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for job, t in ex.map(one, [(c, i) for c in corners for i in points]):
            tp[job] = t
    viol = []
    for (c, i), t in sorted(tp.items()):
        if not t['tpd']:
            viol.append('%s ISS %s: no delay measured (no crossing of stage 3 or 4)' % (c, si(i, 'A')))
    for c in corners:
        prods = [tp[(c, i)]['tpd'] * i for i in points if tp[(c, i)]['tpd']]
        if prods and max(prods) > TPD_ISS_SPREAD * min(prods):
            viol.append('%s: tpd * ISS spans %.3g .. %.3g C, more than a factor %g'
                        % (c, min(prods), max(prods), TPD_ISS_SPREAD))
    if 'tt' in corners and 1e-9 in points:
        t = tp[('tt', 1e-9)]['tpd']
        if t and t > TPD_MAX_1N_TT:
            viol.append('tt 1 nA: tpd %s > %s' % (si(t, 's'), si(TPD_MAX_1N_TT, 's')))
    return tp, viol


def si(v, unit):
    if v is None:
        return 'n/a'
    for f, p in ((1e-12, 'p'), (1e-9, 'n'), (1e-6, 'u'), (1e-3, 'm'), (1, '')):
        if abs(v) < f * 1000:
            return '%.3g %s%s' % (v / f, p, unit)
    return '%.3g %s' % (v, unit)


# ------------------------------------------------------------------ delay cell
def dly_iss_vs_vc(netlist, corner, run_dir):
    """ISS(VC) of one delay cell in the line (the line's supply current / (2 cells))."""
    pts = []
    for k, vc in enumerate([x / 1000 for x in range(-100, 401, 20)]):
        r = dc_line(netlist, DLY, corner, os.path.join(run_dir, 'vc%03d' % k), vc=vc)
        pts.append((vc, r['iss'], r))
    return pts


def dly_sweep(netlist, out, corners=CORNERS, jobs=4):
    """For each corner: ISS, swing and tpd at VC steps of 20 mV over the range that
    gives ISS_MIN..ISS_MAX of tail current (target 6-8)."""
    res = {}

    def per_corner(c):
        d = os.path.join(out, 'dly_%s' % c)
        pts = dly_iss_vs_vc(netlist, c, d)
        inrange = [(vc, i, r) for vc, i, r in pts if ISS_MIN * 0.999 <= i <= ISS_MAX * 1.001]
        rows = []
        for vc, i, r in inrange:
            t = tran_line(netlist, DLY, c, os.path.join(d, 'tran_vc%+.3f' % vc), vc=vc, iss_est=i)
            sw = min(s['swing'] for s in r['stages'][1:LINE])
            rows.append({'vc': vc, 'iss': i, 'swing': sw, 'tpd': t['tpd'], 'power': r['vdd'] * r['i_line'] / r['n_cells']})
        return c, rows
    with ThreadPoolExecutor(max_workers=min(jobs, len(corners))) as ex:
        for c, rows in ex.map(per_corner, corners):
            res[c] = rows
    return res


def _fit(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


def dly_evaluate(sweep):
    """Targets 6-8 from dly_sweep's rows."""
    viol, summary = [], {}
    for c, rows in sweep.items():
        floor = swing_floor(c)
        if len(rows) < 3:
            viol.append('%s: fewer than 3 VC points give %s..%s' % (c, si(ISS_MIN, 'A'), si(ISS_MAX, 'A')))
            continue
        sw = [r['swing'] for r in rows]
        bad = [r for r in rows if r['swing'] < floor]
        for r in bad:
            viol.append('%s VC %.3f V (ISS %s): swing %.1f mV below 4 n kT/q = %.1f mV'
                        % (c, r['vc'], si(r['iss'], 'A'), r['swing'] * 1e3, floor * 1e3))
        change = max(sw) - min(sw)
        if change > DLY_SWING_CHANGE_MAX:
            viol.append('%s: swing changes by %.0f mV across the range (limit %.0f mV)'
                        % (c, change * 1e3, DLY_SWING_CHANGE_MAX * 1e3))
        s = {'vc_range': [rows[0]['vc'], rows[-1]['vc']], 'swing_min': min(sw), 'swing_max': max(sw),
             'swing_change': change, 'floor': floor}
        tp = [r['tpd'] for r in rows]
        if any(t is None for t in tp):
            viol.append('%s: no delay measured at some VC' % c)
        else:
            mono = all(b < a for a, b in zip(tp, tp[1:]))
            if c == 'tt' and not mono:
                viol.append('tt: delay not strictly decreasing in VC over the range')
            xs = [r['vc'] for r in rows]
            a, b = _fit(xs, [math.log(t) for t in tp])
            lin = max(abs(math.exp(a + b * x) / t - 1) for x, t in zip(xs, tp))
            if c == 'tt' and lin > DLY_LIN_TOL:
                viol.append('tt: ln(delay) vs VC deviates %.1f %% from its straight line (limit %.0f %%)'
                            % (lin * 100, DLY_LIN_TOL * 100))
            # widest window where delay itself is linear within 10 % of the window's span
            best = (0, None)
            for i in range(len(rows)):
                for j in range(i + 2, len(rows)):
                    a2, b2 = _fit(xs[i:j + 1], tp[i:j + 1])
                    span = max(tp[i:j + 1]) - min(tp[i:j + 1])
                    err = max(abs(a2 + b2 * x - t) for x, t in zip(xs[i:j + 1], tp[i:j + 1]))
                    if span > 0 and err <= DLY_LIN_TOL * span and xs[j] - xs[i] > best[0]:
                        best = (xs[j] - xs[i], (xs[i], xs[j]))
            s.update(monotonic=mono, ln_lin_err=lin, lin_window=best[1], tpd_min=min(tp), tpd_max=max(tp),
                     )
        summary[c] = s
    return summary, viol


# ------------------------------------------------------------------ CLI
def _swing_all(netlist, out, jobs):
    rows, v1 = swing_check(netlist, BUF, out, jobs=jobs)
    v3 = dc_check(rows)
    rrows, v2 = restore_check(netlist, BUF, out, jobs=jobs)
    return rows, rrows, v1, v2, v3


def report(a):
    out = a.out
    buf = build_extract(source_of(BUF), os.path.join(out, BUF), a.builder)
    dly = build_extract(source_of(DLY), os.path.join(out, DLY), a.builder)
    ns = {c: measure_n(c, os.path.join(out, 'n_' + c)) for c in CORNERS}
    rows, rrows, v1, v2, v3 = _swing_all(buf, out, a.jobs)
    tran, v4 = delay_check(buf, BUF, out, jobs=a.jobs)
    tp = {k: t['tpd'] for k, t in tran.items()}
    v5 = []
    for row in rows:
        p = row['dc']['vdd'] * row['dc']['i_line'] / row['dc']['n_cells']
        row['power'] = p
        want = row['dc']['vdd'] * row['iss']
        if abs(p - want) > ISUP_TOL * want:
            v5.append('%s ISS %s: power per stage %s' % (row['corner'], si(row['iss'], 'A'), si(p, 'W')))
    sweep = dly_sweep(dly, out, jobs=a.jobs)
    dsum, v678 = dly_evaluate(sweep)
    data = {'n': ns, 'n_stated': N_SLOPE, 'buf': [{'corner': r['corner'], 'iss': r['iss'], 'floor': r['floor'],
                                                   'swings': r['swings'], 'power': r['power'],
                                                   'vbp': r['dc']['vbp'], 'tpd': tp[(r['corner'], r['iss'])]}
                                                  for r in rows],
            'restore': [{'corner': r['corner'], 'iss': r['iss'], 'swings': r['swings']} for r in rrows],
            'dly': sweep, 'dly_summary': dsum,
            'violations': {'1_swing': v1, '2_restore': v2, '3_dc': v3, '4_delay': v4, '5_power': v5,
                           '6_8_dly': v678, 'n': ['%s: n = %.3f > %.1f' % (c, n, N_SLOPE)
                                                  for c, n in ns.items() if n > N_SLOPE]}}
    with open(os.path.join(out, 'stscl.json'), 'w') as f:
        json.dump(data, f, indent=1, default=str)
    print(markdown(data))
    return 0 if not any(data['violations'].values()) else 1


def markdown(d):
    L = ['Subthreshold slope n (pair NMOS, weak inversion): ' +
         ', '.join('%s %.3f' % (c, n) for c, n in d['n'].items()) + ' (stated bound %.1f)' % d['n_stated'], '',
         '| corner | ISS | 4nkT/q | swing stage 1..5 (mV) | half-drive stage 1..5 (mV) | tpd/stage | power/stage | VBP |',
         '|---|---|---|---|---|---|---|---|']
    rr = {(r['corner'], r['iss']): r for r in d['restore']}
    for r in d['buf']:
        h = rr[(r['corner'], r['iss'])]
        L.append('| %s | %s | %.1f | %s | %s | %s | %s | %.3f V |' % (
            r['corner'], si(r['iss'], 'A'), r['floor'] * 1e3, ' '.join('%.1f' % (s * 1e3) for s in r['swings'][:LINE]),
            ' '.join('%.1f' % (s * 1e3) for s in h['swings'][:LINE]), si(r['tpd'], 's'), si(r['power'], 'W'),
            r['vbp'] or float('nan')))
    L += ['', '| corner | VC | ISS | swing (mV) | tpd/stage | power/cell |', '|---|---|---|---|---|---|']
    for c, rows in d['dly'].items():
        for r in rows:
            L.append('| %s | %.3f | %s | %.1f | %s | %s |' % (c, r['vc'], si(r['iss'], 'A'), r['swing'] * 1e3,
                                                           si(r['tpd'], 's'), si(r['power'], 'W')))
    L += ['', 'Delay cell summary: ' + json.dumps(d['dly_summary'], default=str), '']
    for k, v in d['violations'].items():
        L.append('target %s: %s' % (k, 'met' if not v else '; '.join(v[:6]) + (' ...' if len(v) > 6 else '')))
    return '\n'.join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('what', choices=('report', 'swing'))
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'stscl'))
    ap.add_argument('--builder', default=None)
    ap.add_argument('--symlay', default=None, help='swing: this buffer source instead of the reference')
    ap.add_argument('-j', '--jobs', type=int, default=4)
    a = ap.parse_args(argv)
    if a.what == 'report':
        return report(a)
    net = build_extract(a.symlay or source_of(BUF), os.path.join(a.out, 'cell'), a.builder, cell=BUF)
    rows, v = swing_check(net, BUF, a.out, jobs=a.jobs)
    for r in rows:
        print('%s %8s floor %.1f mV: %s' % (r['corner'], si(r['iss'], 'A'), r['floor'] * 1e3,
                                            ' '.join('%.1f' % (s * 1e3) for s in r['swings'])))
    for x in v:
        print('VIOLATION', x)
    return 0 if not v else 1


if __name__ == '__main__':
    sys.exit(main())
