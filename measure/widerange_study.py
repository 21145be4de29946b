#!/usr/bin/env python3
"""widerange_study.py - `make widerange-study` (issue 20): the wide-range core shifters,
A in a VDDL domain (0.4 .. 1.32 V) -> X in the row's VDD domain, thin oxide only.

    widerange_study.py [--cells apstep_lswr_1,apstep_lswr_2] [--mc-runs 500] [--seed0 2000]
                       [--out reports/widerange_study.md] [--targets reports/targets/widerange.json]
                       [--json build/widerange/study.json] [--work build/widerange] [--builder B] [-j N]

What it measures (every number of the report and of the targets file comes from this run):
  1. the candidate circuits (flow/spice/widerange/*.spice, one subckt each, ports
     A X VDD VDDL VSS) at schematic level at the study's point (POINT below): each
     candidate's `*.sweep` grid of sizes, the best point by the targets' worst ratio,
     and at that point every corner of CORNERS x VDDL_GRID (does it switch?);
     `*.variant` lines add named variants (e.g. the input PMOS's bulk on VDD);
  2. every drawn wide-range row cell (cells/*/ with a VDDL port, or --cells): built,
     Magic-extracted with parasitic C (rowcells.prepare), at the point, over the grid,
     its static currents, Monte Carlo (the kit's mos_tt_stat with mismatch,
     measure/studies.py stat_lib; seed seed0 + i) and power sequencing (VDDL ramped
     0 -> VDDL -> 0 and floating while VDD is on, flow/spice/power_seq.py);
  3. the report (Markdown, committed) with a table beside the reference paper's Table 2
     and reports/targets/widerange.json: one row per stated target (the targets contract).

The bench is ls_bench.run_bench in its up-shifter form with the roles moved: its VDD
(the input's supply) is the cell's VDDL, its IOVDD (the output's) is the cell's VDD.
Exit status 1 when a drawn cell could not be prepared or measured.
"""
import argparse
import glob
import itertools
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
from flow.spice import ls_bench  # noqa: E402
from flow.spice import power_seq  # noqa: E402
from flow.spice import rowcells  # noqa: E402
from measure import studies  # noqa: E402
from flow import kit  # noqa: E402
from flow import log  # noqa: E402
LOG = log.get(__name__, __file__)

REPO = ls_bench.REPO
CANDIDATES_DIR = os.path.join(REPO, 'flow', 'spice', 'widerange')
ISSUE = 20

# The study's point (the issue's): VDDL 0.4 V, VDD 1.2 V, tt 25 C, 1 MHz; the load and the
# input edge are this study's choice, stated in the report: 10 fF (ls_bench's and the
# library's bench load) and 1 ns 10-90 % (a driver on a 0.4 V supply is not fast).
POINT = {'corner': 'tt', 'temp': 25.0, 'vddl': 0.40, 'vdd': 1.20, 'period': 1e-6, 'load': 10e-15,
         'edge': 1e-9, 'max_step': 1e-9}
# The kit's stdcell corners (libs.ref/sg13g2_stdcell/lib: typ 25 C, slow 125 C, fast -40 C)
# at its 1.2 V and 1.5 V families, as (process, temperature C, VDD V): the corner registry's
# set "all" (flow/corners.json, in its order); VDDL from 0.4 V to 1.32 V.
CORNERS = tuple((c['process'], float(c['temp']), c['supplies']['VDD'])
                for c in map(kit.corner, kit.corner_names('all')))
VDDL_GRID = (0.40, 0.50, 0.60, 0.80, 1.00, 1.20, 1.32)
# The targets (issue 20), as limits on the study's numbers; never lowered.
TARGETS = {'delay_s': 10e-9, 'power_W': 40e-9, 'energy_J': 40e-15, 'duty_tol': 0.02, 'area_um2': 25.0,
           'static_A': 1e-9}
# The reference paper's Table 2 (R. Darvish Khalilabadi, A. Bavafa Toosi, "LSBB: a voltage level
# shifter based on body biasing"; 180 nm, VDDL 0.4 V, VDDH 1.8 V, 1 MHz): its own column and the
# column with the table's best energy (its ref. [9]), as the issue quotes them.
PAPER = {'LSBB (paper, 180 nm, 1.8 V)': {'count': 14, 'delay_ns': 21.9, 'power_nW': 129, 'pdp': 2825,
                                          'energy_fJ': 127, 'duty': 51.6, 'area': 102},
         'ref. [9] (paper, 180 nm, 1.8 V)': {'count': 16, 'delay_ns': 36.25, 'power_nW': 87.76, 'pdp': 3181,
                                              'energy_fJ': 84.32, 'duty': 52.8, 'area': 103}}
PAPER_MC = {'mean_s': 24e-9, 'sigma_s': 7.8e-9}
# Power sequencing (VDD on; VDDL off, ramped up, on, ramped down, off; and floating).
# Stated levels: X = 0 while VDDL is off before it first comes up and while it floats; X = A
# while it is on; after VDDL goes down X keeps the value it had (with A = 1, Z is left low
# and nothing in the VDD domain charges it: drive A to 0 first for X = 0).
# Stated bounds: VDDL off or floating opens no path, I(VDD) at most its value with VDDL on
# (the end of the on window, the larger of the two A cases of the corner: the cell's leakage
# in either state) + SEQ_OFF_EXTRA_A; the average I(VDD) over each 1 us
# ramp at most SEQ_RAMP_AVG_MAX_A (A ramping with VDDL crosses MN2's threshold slowly,
# against the keeper).
SEQ_X_TOL = 0.05          # X within 5 % of VDD of its stated level
SEQ_OFF_EXTRA_A = 1e-9
SEQ_RAMP_AVG_MAX_A = 2e-6


class StudyError(Exception):
    pass


# ------------------------------------------------------------------ candidates
def candidates():
    """{name: {'path', 'subckt', 'about', 'defaults', 'sweep', 'variants', 'count'}} of every
    flow/spice/widerange/*.spice."""
    out = {}
    for path in sorted(glob.glob(os.path.join(CANDIDATES_DIR, '*.spice'))):
        name = os.path.splitext(os.path.basename(path))[0]
        about, sweep, variants, defaults, subckt, count = [], {}, {}, {}, None, 0
        for line in open(path):
            s = line.strip()
            if s.startswith('*.sweep'):
                for kv in s.split()[1:]:
                    k, v = kv.split('=')
                    sweep[k] = v.split(',')
            elif s.startswith('*.variant'):
                t = s.split()
                variants[t[1]] = dict(kv.split('=') for kv in t[2:])
            elif s.startswith('*') and subckt is None:
                about.append(s.lstrip('* '))
            elif s.lower().startswith('.subckt'):
                subckt = s.split()[1]
            elif s.lower().startswith('.param'):
                defaults = dict(kv.split('=') for kv in s.split()[1:])
            elif s[:1] in 'Xx' and subckt:
                count += 1
        if not subckt:
            raise StudyError('%s: no .subckt' % path)
        out[name] = {'path': path, 'subckt': subckt, 'about': ' '.join(about), 'defaults': defaults,
                     'sweep': sweep, 'variants': variants, 'count': count}
    return out


def render(cand, params, out):
    """The candidate's netlist with its {param} placeholders replaced (the .param line dropped)."""
    p = dict(cand['defaults'], **params)
    text = []
    for line in open(cand['path']):
        if line.strip().lower().startswith('.param'):
            continue
        for k, v in p.items():
            line = line.replace('{%s}' % k, v)
        text.append(line)
    body = ''.join(text)
    left = re.findall(r'\{(\w+)\}', body)
    if left:
        raise StudyError('%s: no value for %s' % (cand['path'], sorted(set(left))))
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, 'w') as f:
        f.write(body)
    return out


# ------------------------------------------------------------------ one bench run
def bench(netlist, subckt, work, tag, corner='tt', temp=None, vddl=None, vdd=None, extra_lines=()):
    """ls_bench at the study's point (or a corner of it): the cell's VDDL on the bench's VDD
    role, its VDD on the bench's IOVDD role."""
    return ls_bench.run_bench(netlist, subckt, corner, pins={'A': 'A', 'X': 'X', 'VDD': 'VDDL', 'IOVDD': 'VDD',
                                                               'VSS': 'VSS'},
                              load=POINT['load'], edge1090=POINT['edge'], period=POINT['period'],
                              build_dir=os.path.join(work, 'bench'), tag=tag,
                              vdd=POINT['vddl'] if vddl is None else vddl, iovdd=POINT['vdd'] if vdd is None else vdd,
                              temp=POINT['temp'] if temp is None else temp, max_step=POINT['max_step'],
                              extra_lines=extra_lines)


def metrics(m):
    """The study's figures of one bench result (None where it did not switch)."""
    e = [m.get('E_rise_total_J'), m.get('E_fall_total_J')]
    ok = bool(m.get('functional'))
    d = max(m['tpd_rise_s'], m['tpd_fall_s']) if ok else None
    p = sum(e) / m['period_s'] if ok and None not in e else None
    st = [m.get('I_static_VDD_A_lo'), m.get('I_static_IOVDD_A_lo'), m.get('I_static_VDD_A_hi'),
          m.get('I_static_IOVDD_A_hi')]
    return {'functional': ok, 'tpd_rise_s': m.get('tpd_rise_s'), 'tpd_fall_s': m.get('tpd_fall_s'), 'delay_s': d,
            'power_W': p, 'energy_J': max(e) if ok and None not in e else None,
            'energy_cycle_J': sum(e) if ok and None not in e else None,
            'E_rise_J': e[0], 'E_fall_J': e[1], 'pdp': None if d is None or p is None else p * d,
            'duty': m.get('duty_out'),
            'static_A0_A': None if None in st[:2] else st[0] + st[1],
            'static_A1_A': None if None in st[2:] else st[2] + st[3],
            'static_VDDL_A': [st[0], st[2]], 'static_VDD_A': [st[1], st[3]]}


def score(x):
    """The worst ratio of a point's figures to the targets (1 or less: every target met)."""
    if not x['functional']:
        return float('inf')
    return max(x['delay_s'] / TARGETS['delay_s'], x['power_W'] / TARGETS['power_W'],
               x['energy_cycle_J'] / TARGETS['energy_J'],
               max(x['static_A0_A'], x['static_A1_A']) / TARGETS['static_A'])


def grid(netlist, subckt, work, name, ex):
    """{'corner/temp/VDD/VDDL': functional} over CORNERS x VDDL_GRID."""
    futs = {}
    for (c, t, v), vl in itertools.product(CORNERS, VDDL_GRID):
        key = '%s %g C VDD %.2f VDDL %.2f' % (c, t, v, vl)
        futs[key] = ex.submit(bench, netlist, subckt, work, '%s_%s_%g_%g' % (name, c, v, vl), c, t, vl, v)
    out = {}
    for k, f in futs.items():
        m = f.result()
        out[k] = {'functional': bool(m['functional']),
                  'delay_s': max(m['tpd_rise_s'], m['tpd_fall_s']) if m['functional'] else None}
    return out


# ------------------------------------------------------------------ schematic level
def study_candidates(work, jobs):
    cands = candidates()
    res = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for name, cand in cands.items():
            keys = sorted(cand['sweep'])
            points = [dict(zip(keys, vals)) for vals in itertools.product(*(cand['sweep'][k] for k in keys))] or [{}]
            runs = [(f'{name}_{i}', p) for i, p in enumerate(points)]
            runs += [(f'{name}_{v}', dict(p)) for v, p in cand['variants'].items()]
            futs = []
            for tag, p in runs:
                net = render(cand, p, os.path.join(work, 'candidates', tag + '.spice'))
                futs.append((tag, p, net, ex.submit(bench, net, cand['subckt'], work, tag)))
            pts = []
            for tag, p, net, f in futs:
                x = metrics(f.result())
                pts.append({'tag': tag, 'params': p, 'netlist': net, 'variant': tag[len(name) + 1:]
                            if tag[len(name) + 1:] in cand['variants'] else None, **x})
            sized = [q for q in pts if q['variant'] is None]
            best = min(sized, key=score)
            best['grid'] = grid(best['netlist'], cand['subckt'], work, best['tag'], ex)
            res[name] = {'about': cand['about'], 'count': cand['count'], 'subckt': cand['subckt'],
                         'points': pts, 'best': best, 'variants': [q for q in pts if q['variant']]}
            LOG.info('%s: best %s score %.2f', name, best['params'], score(best))
    return res


# ------------------------------------------------------------------ drawn cells
def wide_cells():
    return list(rowcells.cells(shifts=('wide',)))


def _mc_one(netlist, subckt, work, seed, keep):
    m = bench(netlist, subckt, work, '%s_mc_s%d' % (subckt, seed), extra_lines=('.option seed=%d' % seed,))
    with open(m['deck']) as f:
        stat = studies.STAT_SECTION in f.read()
    x = metrics(m)
    x['seed'] = seed
    x['stat_models'] = stat
    if not keep:
        import shutil
        shutil.rmtree(os.path.dirname(m['deck']), ignore_errors=True)
    return x


def monte_carlo(netlist, subckt, runs, seed0, work, jobs):
    libs = {k: studies.stat_lib(k, os.path.join(work, 'models'), True) for k in ('lv', 'hv')}
    pool = studies.mc_pool(libs, jobs)
    try:
        pts = [f.result() for f in [pool.submit(_mc_one, netlist, subckt, os.path.join(work, 'mc'), seed0 + i, False)
                                    for i in range(runs)]]
    finally:
        pool.shutdown()
    ok = [p for p in pts if p['functional']]
    return {'runs': len(pts), 'failed': len(pts) - len(ok), 'seed0': seed0,
            'all_stat_models': all(p['stat_models'] for p in pts),
            'delay': studies.stats([p['delay_s'] for p in ok]),
            'tpd_rise': studies.stats([p['tpd_rise_s'] for p in ok]),
            'tpd_fall': studies.stats([p['tpd_fall_s'] for p in ok]),
            'static_A1': studies.stats([p['static_A1_A'] for p in ok]),
            'static_A0': studies.stats([p['static_A0_A'] for p in ok])}


def sequencing(netlist, subckt, work, ex):
    """VDDL 0 -> 0.4 V -> 0 (and floating) with VDD on, A held at 0 or following VDDL."""
    futs = {}
    for (c, t, v) in CORNERS[:3]:
        for a_case in ('A=0', 'A=VDD'):
            futs[(c, a_case)] = ex.submit(power_seq.run, netlist, subckt, c,
                                          {'A': 'A', 'X': 'X', 'VDD': 'VDDL', 'IOVDD': 'VDD', 'VSS': 'VSS'}, {}, 'up',
                                          a_case, None, os.path.join(work, 'power_seq'),
                                          '%s_%s_%s' % (subckt, c, a_case.replace('=', '')), 600,
                                          vdd=POINT['vddl'], iovdd=v, temp=t)
    out = {}
    for (c, a_case), f in futs.items():
        r = f.result()
        w = r['windows']
        a_in = 'A=0' if a_case == 'A=0' else 'A=VDDL'
        vdd, tol = r['IOVDD'], SEQ_X_TOL * r['IOVDD']
        high = a_case != 'A=0'

        def at(lo, hi, level):   # X within tol of level over [lo, hi]
            return lo is not None and hi is not None and (hi <= tol if not level else lo >= vdd - tol)
        x = {'before': (w['off1']['x_min'], w['off1']['x_max']), 'floating': r['floating']['x'],
             'on': (w['on']['x_min'], w['on']['x_max']), 'after': (w['off2']['x_min'], w['off2']['x_max'])}
        x_ok = (at(*x['before'], False) and at(x['floating'], x['floating'], False) and at(*x['on'], high)
                and at(*x['after'], high))
        i_on = abs(w['on']['io_end'])
        i_off = max(abs(w['off1']['io_end']), abs(w['off2']['io_end']), abs(r['floating']['io']))
        ramp_avg = max(abs(w['up']['io_avg']), abs(w['down']['io_avg']))
        peak = max(w[k]['io_peak'] for k in power_seq.WINDOWS)
        out['%s %s' % (c, a_in)] = {'corner': c, 'VDD': vdd, 'a_case': a_in, 'x': x, 'x_ok': x_ok,
                                    'I_VDD_on_A': i_on, 'I_VDD_off_A': i_off, 'I_VDD_ramp_avg_A': ramp_avg,
                                    'I_VDD_peak_A': peak}
    for s in out.values():
        i_on = max(o['I_VDD_on_A'] for o in out.values() if o['corner'] == s['corner'])
        s['ok'] = s['x_ok'] and s['I_VDD_off_A'] <= i_on + SEQ_OFF_EXTRA_A and s['I_VDD_ramp_avg_A'] <= SEQ_RAMP_AVG_MAX_A
    return out


def study_cell(cell, work, builder, jobs, mc_runs, seed0):
    p = rowcells.prepare(cell, os.path.join(work, 'cells'), builder)
    net, sub = p['netlist'], cell
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        point = metrics(bench(net, sub, work, '%s_point' % cell))
        g = grid(net, sub, work, cell, ex)
        seq = sequencing(net, sub, work, ex)
    mc = monte_carlo(net, sub, mc_runs, seed0, work, jobs) if mc_runs else None
    count = sum(1 for l in open(p['cdl']) if re.match(r'^M\S+\s', l))
    return {'cell': cell, 'netlist': net, 'outline': p['outline'], 'count': count, 'point': point, 'grid': g,
            'sequencing': seq, 'mc': mc}


# ------------------------------------------------------------------ report
def _ns(v):
    return 'n/a' if v is None else '%.2f' % (v * 1e9)


def _f(v, scale, fmt='%.1f'):
    return 'n/a' if v is None else fmt % (v * scale)


def block_uses(cell):
    """The blocks (blocks/*/*.v) whose Verilog instances the cell."""
    out = []
    for v in sorted(glob.glob(os.path.join(REPO, 'blocks', '*', '*.v'))):
        if re.search(r'^\s*%s\s+\w+' % re.escape(cell), open(v).read(), re.M):
            out.append(os.path.basename(os.path.dirname(v)))
    return out


def cdl_models(cell):
    """{model: count} of the cell's hand-written CDL."""
    out = {}
    for line in open(os.path.join(REPO, 'cells', cell, cell + '.cdl')):
        t = line.split()
        if t and t[0][:1] in 'Mm' and len(t) > 5:
            out[t[5]] = out.get(t[5], 0) + 1
    return out


def targets_rows(cells):
    rows = []
    for c in cells:
        n, x = c['cell'], c['point']
        lim = TARGETS

        def row(item, limit, measured, met, reason):
            rows.append({'issue': ISSUE, 'item': '%s %s' % (n, item), 'limit': limit, 'measured': measured,
                         'met': bool(met), 'reason': '' if met else reason})
        at = 'extracted, VDDL 0.4 V, VDD 1.2 V, tt 25 C, 1 MHz, 10 fF'
        row('worse-edge delay (%s)' % at, '<= 10 ns', _ns(x['delay_s']) + ' ns',
            x['delay_s'] is not None and x['delay_s'] <= lim['delay_s'],
            'the falling edge waits for AB to rise through MPI, a 0.30 um PMOS at VGS = -0.4 V (subthreshold): '
            'the VDDL well holds no wider one')
        row('total power (%s)' % at, '<= 40 nW', _f(x['power_W'], 1e9) + ' nW',
            x['power_W'] is not None and x['power_W'] <= lim['power_W'],
            'the 10 fF load alone takes C V^2 f = 14.4 nW; the rest is contention: when A rises MN2, in '
            'subthreshold at VDDL 0.4 V, fights the keeper and the mirror output MPM (its gate D recovers slowly), '
            'and when A falls the mirror conducts for as long as AB takes to rise through MPI')
        row('energy per transition as the paper counts it (the energy of one input period, its power x period; '
            '%s)' % at, '<= 40 fJ', '%s fJ (worse single edge %s fJ)' % (_f(x['energy_cycle_J'], 1e15),
                                                                         _f(x['energy_J'], 1e15)),
            x['energy_cycle_J'] is not None and x['energy_cycle_J'] <= lim['energy_J'], 'see total power')
        row('duty cycle (%s)' % at, '50 +/- 2 %', _f(x['duty'], 100, '%.2f') + ' %',
            x['duty'] is not None and abs(x['duty'] - 0.5) <= lim['duty_tol'], 'the two edges\' delays differ')
        row('area (one row)', '<= 25 um2', '%.1f um2 (%d sites)' % (c['outline']['area_um2'], c['outline']['sites']),
            c['outline']['area_um2'] <= lim['area_um2'],
            'NW.b1: the VDDL well keeps 1.80 um of PWell from every VDD well - the neighbours\' (2.1 um from '
            'each side edge), the row above\'s band (so it lies in y 0.39 .. 1.59 um) and this cell\'s own '
            '(1.8 um more to the VDD PMOS); the maze router needs free columns between the device groups')
        row('one row high', '1 row', '%d row' % c['outline']['rows'], c['outline']['rows'] == 1, '')
        models = cdl_models(n)
        row('thin-oxide devices only (its CDL)', 'sg13_lv_* only', ', '.join('%d %s' % (v, k) for k, v in
                                                                           sorted(models.items())),
            bool(models) and all(k.startswith('sg13_lv_') for k in models), 'a thick-oxide device in the netlist')
        blocks = block_uses(n)
        row('joins the block apstep_edge with VDDL through real metal (merged DRC 0, LVS, check_power_grid on '
            'every supply)', 'in blocks/apstep_edge', ', '.join(blocks) or 'in no block', 'apstep_edge' in blocks,
            'not done: the block needs a VDDL supply (ring, Metal3 stripes crossing the cells\' Metal2 VDDL bar '
            'in both row orientations beside the IOVDD stripes, Via2 drops as for IOVDD, check_power_grid -net '
            'VDDL), VDDL-domain input ports kept dont_touch, and Liberty names for the flow\'s tt/ss/ff slots '
            '(the cells\' Liberty is per VDDL operating point)')
        for st, key in (('A = 0', 'static_A0_A'), ('A = VDDL', 'static_A1_A')):
            v = x[key]
            row('static current, %s (tt 25 C, VDDL 0.4 V, VDD 1.2 V, both supplies)' % st, '<= 1 nA',
                _f(v, 1e9, '%.3f') + ' nA', v is not None and v <= lim['static_A'],
                'leakage of the output inverter and of MN2 / the mirror')
        g = c['grid']
        fails = [k for k, v in g.items() if not v['functional']]
        row('switches at VDDL 0.40 .. 1.32 V, tt/ss/ff, VDD 1.2 V and 1.5 V families (%d points)' % len(g),
            'every point', '%d of %d' % (len(g) - len(fails), len(g)), not fails,
            'fails at: ' + '; '.join(fails))
        mc = c['mc']
        if mc:
            ratio = mc['delay']['sigma'] / mc['delay']['mean'] if mc['delay']['n'] else None
            paper = PAPER_MC['sigma_s'] / PAPER_MC['mean_s']
            row('Monte Carlo %d runs (mos_tt_stat + mismatch), failures' % mc['runs'], '0',
                str(mc['failed']), mc['failed'] == 0,
                'runs that did not switch within a quarter period: the rising edge\'s tail, MN2 in subthreshold '
                'at VDDL 0.4 V against the keeper under mismatch (slowest working run %.0f ns)'
                % ((mc['delay']['max'] or 0) * 1e9))
            row('Monte Carlo worse-edge delay sigma / mean', '< %.3f (paper 7.8 / 24 ns)' % paper,
                'n/a' if ratio is None else '%.3f (%.2f / %.2f ns)' % (ratio, mc['delay']['sigma'] * 1e9,
                                                                        mc['delay']['mean'] * 1e9),
                ratio is not None and ratio < paper,
                'subthreshold drive at VDDL 0.4 V: the fall edge rests on MPI (0.40 x 0.30 um, all the VDDL well '
                'holds) charging AB, the rise edge on MN2 against the keeper; both currents depend exponentially '
                'on the mismatch in threshold')
        seq = c['sequencing']
        bad = [k for k, v in seq.items() if not v['ok']]
        row('power sequencing (VDDL off / ramping / floating, VDD on; tt ss ff; A = 0 and A = VDDL): X at its '
            'stated level, I(VDD) with VDDL off <= with it on + 1 nA, ramp average <= 2 uA', 'every case',
            '%d of %d' % (len(seq) - len(bad), len(seq)), not bad, 'fails: ' + '; '.join(
                '%s (I(VDD) VDDL off %.2f nA, on %.2f nA; ramp average %.2f uA)' % (
                    k, seq[k]['I_VDD_off_A'] * 1e9, max(o['I_VDD_on_A'] for o in seq.values()
                                                         if o['corner'] == seq[k]['corner']) * 1e9,
                    seq[k]['I_VDD_ramp_avg_A'] * 1e6) for k in bad))
    return rows


def report_md(cands, cells, mc_runs, seconds):
    L = ['# Wide-range core shifters: VDDL (0.4 .. 1.32 V) -> VDD, the study (issue 20)', '',
         'Generated by `make widerange-study` (measure/widerange_study.py); every number below',
         'is what its last run measured. The problem is the one of R. Darvish Khalilabadi and',
         'A. Bavafa Toosi, "LSBB: a voltage level shifter based on body biasing" (180 nm, VDDL 0.4 V,',
         'VDDH 1.8 V, 1 MHz), here as SG13G2 row cells with thin-oxide devices only.', '',
         '## The point', '',
         '* VDDL 0.40 V, VDD 1.20 V, tt (the kit\'s mos_tt), 25 C, input 1 MHz square wave, 1 ns 10-90 %'
         ' edges from an ideal source, load 10 fF on X.',
         '* delay: A at 50 % of VDDL to X at 50 % of VDD, the worse of the two edges; total power:'
         ' (energy of the half period after the rising input edge + the half period after the falling'
         ' one) x 1 MHz, from both supplies, load included; energy per transition as the paper counts it:'
         ' its Table 2 gives nearly power x period in every column (129 nW / 127 fJ, 87.76 nW / 84.32 fJ), so'
         ' the energy of one input period (both edges), with the worse single edge\'s energy beside it;'
         ' duty: X high time / period; static: DC current from VDDL + VDD with A = 0 and with A = VDDL.',
         '* corners: the kit\'s stdcell corners, tt 25 C, ss 125 C, ff -40 C, at VDD 1.20 / 1.08 / 1.32 V'
         ' and 1.50 / 1.35 / 1.65 V; VDDL %s V.' % ' / '.join('%.2f' % v for v in VDDL_GRID), '',
         '## 1. The candidates, schematic level', '',
         'Each candidate is a netlist in `flow/spice/widerange/` (ports A X VDD VDDL VSS), swept over its',
         '`*.sweep` sizes; the row is its best point (the smallest worst ratio to the targets). Their input',
         'inverters are not held to the row\'s VDDL-well window (the drawn cell\'s is: MPI 0.40 um).', '',
         '| candidate | devices | sizes | tpd rise / fall (ns) | power (nW) | E period / worse edge (fJ) | duty (%%) |'
         ' static A=0 / A=1 (nA) | switches (of %d) |' % (len(CORNERS) * len(VDDL_GRID)),
         '|---|---|---|---|---|---|---|---|---|']
    for name, r in cands.items():
        b = r['best']
        ok = sum(1 for v in b['grid'].values() if v['functional'])
        L.append('| `%s` | %d | %s | %s / %s | %s | %s / %s | %s | %s / %s | %d |' % (
            name, r['count'], ' '.join('%s=%s' % kv for kv in sorted(b['params'].items())) or 'as drawn',
            _ns(b['tpd_rise_s']), _ns(b['tpd_fall_s']), _f(b['power_W'], 1e9), _f(b['energy_cycle_J'], 1e15),
            _f(b['energy_J'], 1e15),
            _f(b['duty'], 100, '%.1f'), _f(b['static_A0_A'], 1e9, '%.2f'), _f(b['static_A1_A'], 1e9, '%.2f'), ok))
        for v in r['variants']:
            L.append('| `%s` (%s) | %d | %s | %s / %s | %s | %s / %s | %s | %s / %s | - |' % (
                name, v['variant'], r['count'], ' '.join('%s=%s' % kv for kv in sorted(v['params'].items())),
                _ns(v['tpd_rise_s']), _ns(v['tpd_fall_s']), _f(v['power_W'], 1e9), _f(v['energy_cycle_J'], 1e15),
                _f(v['energy_J'], 1e15),
                _f(v['duty'], 100, '%.1f'), _f(v['static_A0_A'], 1e9, '%.2f'), _f(v['static_A1_A'], 1e9, '%.2f')))
    L += ['']
    for name, r in cands.items():
        L.append('* `%s`: %s' % (name, r['about']))
    L += ['',
          'Not simulated: the two-stage shifters with an intermediate supply (a third supply the row does not',
          'have), the multi-threshold ones (SG13G2 has one thin-oxide threshold), and self-biased ones with a',
          'static bias current (a bias of even 1 nA is the whole static budget).', '',
          '## 2. The drawn cells, extracted (Magic, parasitic C)', '']
    for c in cells:
        x, o = c['point'], c['outline']
        L += ['### `%s`' % c['cell'], '',
              '%d devices, %d sites x %d row (%.2f x %.2f um, %.1f um2).' % (
                  c['count'], o['sites'], o['rows'], o['w_um'], o['h_um'], o['area_um2']), '',
              '| tpd rise / fall (ns) | power (nW) | E rise / fall (fJ) | PDP (nW x ns) | duty (%) | static A=0 / A=VDDL (nA) |',
              '|---|---|---|---|---|---|',
              '| %s / %s | %s | %s / %s | %s | %s | %s / %s |' % (
                  _ns(x['tpd_rise_s']), _ns(x['tpd_fall_s']), _f(x['power_W'], 1e9), _f(x['E_rise_J'], 1e15),
                  _f(x['E_fall_J'], 1e15), _f(x['pdp'], 1e18), _f(x['duty'], 100, '%.2f'),
                  _f(x['static_A0_A'], 1e9, '%.3f'), _f(x['static_A1_A'], 1e9, '%.3f')), '',
              'Worse-edge delay (ns) over the corners and VDDL (n/a: did not switch):', '',
              '| corner | ' + ' | '.join('VDDL %.2f' % v for v in VDDL_GRID) + ' |',
              '|---|' + '---|' * len(VDDL_GRID)]
        for (k, t, v) in CORNERS:
            L.append('| %s %g C VDD %.2f | ' % (k, t, v) + ' | '.join(
                _ns(c['grid']['%s %g C VDD %.2f VDDL %.2f' % (k, t, v, vl)]['delay_s']) for vl in VDDL_GRID) + ' |')
        mc = c['mc']
        if mc:
            L += ['', 'Monte Carlo, %d runs (the kit\'s mos_tt_stat with its mismatch models, seeds %d..%d), at the'
                  ' point: %d failed; worse-edge delay mean %s ns, sigma %s ns (sigma / mean %.3f; the paper\'s'
                  ' 500 runs: 24 / 7.8 ns, 0.325); rise %s / %s ns, fall %s / %s ns (mean / sigma).' % (
                      mc['runs'], mc['seed0'], mc['seed0'] + mc['runs'] - 1, mc['failed'], _ns(mc['delay']['mean']),
                      _ns(mc['delay']['sigma']), (mc['delay']['sigma'] or 0) / (mc['delay']['mean'] or 1),
                      _ns(mc['tpd_rise']['mean']), _ns(mc['tpd_rise']['sigma']), _ns(mc['tpd_fall']['mean']),
                      _ns(mc['tpd_fall']['sigma']))]
        L += ['', 'Power sequencing (flow/spice/power_seq.py with VDDL in the ramped role): VDD on; VDDL 0 V for'
              ' 200 ns, ramped to 0.4 V in 1 us, on for 500 ns, ramped down in 1 us, 0 V for 300 ns; and VDDL'
              ' floating (1 GOhm to VSS, DC). A held at 0 or following VDDL. Stated levels (within 5 %% of VDD):'
              ' X = 0 before VDDL first comes up and while it floats, X = A while it is on, and after it goes'
              ' down X keeps its value (with A = 1, Z is left low and nothing in the VDD domain charges it: drive'
              ' A to 0 first for X = 0). Stated bounds: with VDDL off or floating, I(VDD) at most its value with'
              ' VDDL on + %g nA (no path opens); the average I(VDD) over each ramp at most %g uA.' % (
                  SEQ_OFF_EXTRA_A * 1e9, SEQ_RAMP_AVG_MAX_A * 1e6), '',
              '| case | X before / floating / on / after (V) | I(VDD) VDDL on / off (nA) | ramp average / peak (uA) | verdict |',
              '|---|---|---|---|---|']
        for k, s in c['sequencing'].items():
            x = s['x']
            L.append('| %s | %.2f / %.2f / %.2f / %.2f | %.2f / %.2f | %.3f / %.2f | %s |' % (
                k, x['before'][1], x['floating'], x['on'][0], x['after'][0], s['I_VDD_on_A'] * 1e9,
                s['I_VDD_off_A'] * 1e9, s['I_VDD_ramp_avg_A'] * 1e6, s['I_VDD_peak_A'] * 1e6,
                'pass' if s['ok'] else 'FAIL'))
        L.append('')
    L += ['## 3. Beside the paper\'s Table 2', '',
          'Node difference, stated: the paper\'s numbers are 180 nm (TSMC) with VDDH 1.8 V and its own'
          ' (unstated) load; these are SG13G2 130 nm thin-oxide devices with VDD 1.2 V, extracted, 10 fF.'
          ' A smaller node and a lower VDD both lower C V^2: the comparison favours this side, and the'
          ' paper\'s table is a 180 nm figure set, not a measure of the circuits alone.', '',
          '| | transistors | delay (ns) | total power (nW) | PDP (nW x ns) | energy (fJ/transition, per period) | duty (%) | area (um2) |',
          '|---|---|---|---|---|---|---|---|']
    for n, p in PAPER.items():
        L.append('| %s | %d | %.2f | %.2f | %.0f | %.2f | %.1f | %.0f |' % (
            n, p['count'], p['delay_ns'], p['power_nW'], p['pdp'], p['energy_fJ'], p['duty'], p['area']))
    for c in cells:
        x = c['point']
        L.append('| `%s` (SG13G2, 1.2 V) | %d | %s | %s | %s | %s | %s | %.1f |' % (
            c['cell'], c['count'], _ns(x['delay_s']), _f(x['power_W'], 1e9, '%.2f'), _f(x['pdp'], 1e18, '%.0f'),
            _f(x['energy_cycle_J'], 1e15, '%.2f'), _f(x['duty'], 100, '%.1f'), c['outline']['area_um2']))
    L += ['', '## Targets', '', '`reports/targets/widerange.json` (written by this run):', '',
          '| item | limit | measured | met |', '|---|---|---|---|']
    for r in targets_rows(cells):
        L.append('| %s | %s | %s | %s |' % (r['item'], r['limit'], r['measured'],
                                           'yes' if r['met'] else 'no: ' + r['reason']))
    L += ['', 'Run time of the last regeneration: %.0f s (Monte Carlo %d runs per cell).' % (seconds, mc_runs), '']
    return '\n'.join(L)


def write_outputs(a, cands, cells, mc_runs, seconds):
    with open(a.out, 'w') as f:
        f.write(report_md(cands, cells, mc_runs, seconds))
    os.makedirs(os.path.dirname(os.path.abspath(a.targets)), exist_ok=True)
    with open(a.targets, 'w') as f:
        json.dump(targets_rows(cells), f, indent=1)
        f.write('\n')
    print('wrote %s and %s' % (os.path.relpath(a.out, REPO), os.path.relpath(a.targets, REPO)))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--cells', default=None, help='comma-separated (default: every cell with a VDDL port)')
    ap.add_argument('--mc-runs', type=int, default=500)
    ap.add_argument('--seed0', type=int, default=2000)
    ap.add_argument('--out', default=os.path.join(REPO, 'reports', 'widerange_study.md'))
    ap.add_argument('--targets', default=os.path.join(REPO, 'reports', 'targets', 'widerange.json'))
    ap.add_argument('--json', default=os.path.join(REPO, 'build', 'widerange', 'study.json'))
    ap.add_argument('--work', default=os.path.join(REPO, 'build', 'widerange'))
    ap.add_argument('--builder', default=None)
    ap.add_argument('--no-candidates', action='store_true', help='the drawn cells only (a quick look)')
    ap.add_argument('--from-json', action='store_true',
                    help='write the report and the targets from the last run\'s JSON (--json), simulating nothing')
    ap.add_argument('-j', type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    t0 = time.time()
    if a.from_json:
        with open(a.json) as f:
            d = json.load(f)
        write_outputs(a, d['candidates'], d['cells'], d['mc_runs'], d['seconds'])
        return 1 if d['errors'] else 0
    work = os.path.abspath(a.work)
    names = a.cells.split(',') if a.cells else wide_cells()
    cands = {} if a.no_candidates else study_candidates(work, a.j)
    cells, errors = [], {}
    for c in names:
        try:
            cells.append(study_cell(c, work, a.builder, a.j, a.mc_runs, a.seed0))
        except (rowcells.CellError, StudyError, ls_bench.BenchError) as e:
            errors[c] = str(e)
            LOG.error('%s: %s', c, e)
    seconds = time.time() - t0
    os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
    with open(a.json, 'w') as f:
        json.dump({'point': POINT, 'candidates': cands, 'cells': cells, 'errors': errors, 'mc_runs': a.mc_runs,
                   'seconds': seconds}, f, indent=1, default=str)
    if not a.no_candidates:
        write_outputs(a, cands, cells, a.mc_runs, seconds)
    for c in cells:
        x = c['point']
        print('%s: %s / %s ns, %s nW, %s fJ, duty %s %%, static %s / %s nA, grid %d/%d, MC %s' % (
            c['cell'], _ns(x['tpd_rise_s']), _ns(x['tpd_fall_s']), _f(x['power_W'], 1e9), _f(x['energy_J'], 1e15),
            _f(x['duty'], 100, '%.2f'), _f(x['static_A0_A'], 1e9, '%.3f'), _f(x['static_A1_A'], 1e9, '%.3f'),
            sum(1 for v in c['grid'].values() if v['functional']), len(c['grid']),
            c['mc'] and '%d failed, %s +- %s ns' % (c['mc']['failed'], _ns(c['mc']['delay']['mean']),
                                                   _ns(c['mc']['delay']['sigma']))))
    return 1 if errors else 0


if __name__ == '__main__':
    sys.exit(main())
