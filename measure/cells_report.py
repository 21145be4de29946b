#!/usr/bin/env python3
"""cells_report.py - `make cells-report`: every row cell (cells/*/) beside
its kit counterpart (sg13g2_LevelUp for an up shifter, sg13g2_LevelDown for a down shifter,
flow/spice/rowcells.py kit_down_prepare) on the bench of reports/labs.md, plus the
power-sequencing summary.

    python3 -m measure.cells_report --measured build/studies/subjects.json [--out reports/cells.md]
                    [--json build/reports/cells.json] [--targets reports/targets/upshift.json]
                    [--work build/cells_report] [--builder build/cmake/apstep-build] [-j N]

Each cell is built from its .symlay (apstep-build), extracted by Magic with every
parasitic C (flow/magic/extract.py --parasitics) and run through flow/spice/ls_bench.py
with the bench of rowcells.KIT_LAB's grading.json (its corners, load, input
edge, period, rail tolerance); a down shifter (no IOVDD port) with shift='down'. A cell's
isolation input is held released (rowcells.ties_for). The kit's cell is measured by the
grader (grader/kitcell.py, cached; --measured: what `python3 -m grader.subjects` wrote),
so its numbers are those of reports/labs.md.
Area: the cell outline (prBoundary) in sites x rows of templates/row.tmpl's site; the
kit's cell has no row outline: its drawn extent, as reports/labs.md.
power_seq.py runs every cell and the kit's cell at the same corners (isolated and released
for a cell with an isolation input). Every drive family (measure/drive_sweep.py: cells
named <stem>_<N>) is swept over drive_sweep.SWEEP_LOADS_F on the same bench and its
CLAIMS checked (worse edge of the faster cell below the slower's at each corner and load
from the claim's up). Issue 17's targets (TARGETS17: delay ratios to the kit's cell at the
same load, measured here for the kit at 40 and 80 fF too, energy, area, static current,
apstep_lsup_1 at VDD 0.90 V, the Liberty leakage of apstep_lsupen_1, every up shifter's
power-down) go to --targets as rows of the targets contract, met or not with the reason
from reports/shifter_study.md. Everything measured goes to the JSON (under build/); the
Markdown is short and committed. Exit 1 when a cell could not be measured, an isolated
power sequence or an up shifter's power-down (power_seq.check_power_down) fails, or a
drive claim fails; an unmet target is a row, not a failure.
"""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
from measure import drive_sweep  # noqa: E402
from flow.spice import ls_bench  # noqa: E402
from flow.spice import power_seq  # noqa: E402
from flow.spice import rowcells  # noqa: E402
from flow.kit import operating_points  # noqa: E402
from flow import targets  # noqa: E402
from measure import metrics  # noqa: E402
from measure import studies  # noqa: E402
from measure.metrics import areas, e_cycle, ratio, static_worst  # noqa: E402

REPO = rowcells.REPO
TARGETS = {'cell': 'apstep_lsup_1', 'corner': 'tt', 'area_um2': 57.0, 'delay_ratio': 0.6, 'energy_ratio': 0.5,
           'issue': 8,
           # what limits each figure while it is not met (written with the study; the rows go to
           # reports/targets/cells.json, flow/targets.py)
           'reason': {'area': 'the two-row frame with the IOVDD NWell and the thick-oxide well rules (NW.b1, '
                              'NW.c1/d1 0.62 um) takes more sites than the limit allows; the up shifter is redesigned in issue 17',
                      'delay': 'thick-oxide pull-downs driven from the 1.2 V side fight the cross-coupled PMOS '
                               'latch; the up shifter is redesigned in issue 17',
                      'energy': 'contention current in the latch while it switches; the up shifter is '
                                'redesigned in issue 17'}}
# Issue 17's targets, each a row of reports/targets/upshift.json (the targets contract):
# per cell, the worse-edge delay ratio to the kit's LevelUp at the stated load (every sign-off
# corner), the energy ratio (tt), the area, and for apstep_lsup_1 the static current in both
# input states (every corner) and switching at LOW_VDD. Every up shifter: the power-down rule
# (power_seq.check_power_down). Why a row is not met comes from reports/shifter_study.md.
ISSUE17 = 17
LOW_VDD = 0.90
TARGETS17 = {
    'apstep_lsup_1': {'load_F': 10e-15, 'delay_ratio': 0.5, 'energy_ratio': 0.25, 'area_um2': 48.0,
                      'static_vs_kit': True, 'low_vdd': LOW_VDD},
    'apstep_lsup_2': {'load_F': 40e-15, 'delay_ratio': 0.5},
    'apstep_lsup_4': {'load_F': 80e-15, 'delay_ratio': 0.5},
    'apstep_lsupen_1': {'load_F': 10e-15, 'delay_ratio': 0.6, 'energy_ratio': 0.3, 'area_um2': 57.0},
}
REASONS17 = {
    'delay': 'every 3.3 V node is first moved by a thick NMOS whose gate swings only to VDD (55 / 22 / 116 uA/um '
             'at tt / ss / ff against 215 / 124 / 343 for the thick PMOS it overcomes, reports/shifter_study.md); '
             'the falling output edge waits for the weak latch PMOS (kept weak for the 0.90 V point) to charge XB, '
             'and the layout adds about 40 % over the schematic; no 8-device candidate of the study reaches 0.5x '
             'even as a schematic (latch_wide 0.62x tt)',
    'energy': 'contention in the latch and the output crowbar while XB moves slowly: the study\'s candidates '
              'spend 0.43-0.55x of the kit as schematics, and the extracted layout\'s wiring and junctions add more',
    'area': 'NW_b1: the IOVDD NWell must keep 1.80 um from the input inverter\'s VDD NWell and 2.10 um from '
            'either side edge (a neighbour\'s VDD well band), and the 3.0 um thick pull-downs need two fingers '
            '(one finger over 2.0 um does not fit a half row); DigiBnd relaxes NW_c1 / NW_d1, not NW_b1',
    'drive': 'the bound of apstep_lsup_1 (the falling edge waits for MP1 to charge XB, here loaded by the larger '
             'output stage, with MP1 and MN1 scaled to it), while the kit\'s 3.9 um output PMOS slows less with '
             'load than with its own latch',
    'iso': 'the bound of apstep_lsup_1 plus the isolation: MNE in series under MN1, MNC and MNK on Y, and the '
           'wider cell\'s wiring on XB slow the falling edge and add switched capacitance',
    'iso_area': 'NW_b1 as for apstep_lsup_1, plus the ISO inverter, the series cut MNE and the clamp MNC: 32 sites',
    'power_down': 'with both pull-downs off (VDD off) the latch rests in whichever state the layout\'s '
                  'capacitances and leakage give it; the output must hang on the node that rises with IOVDD',
}


def measure(cells, work, builder, jobs, measured):
    """measured: the grader's measurement of the kit's cell (studies.load_measured)."""
    lab, bench = rowcells.kit_bench()
    corners = list(bench['corners'])
    preps, errors = {}, {}
    for c in cells:
        try:
            preps[c] = rowcells.prepare(c, os.path.join(work, 'cells'), builder)
        except rowcells.CellError as e:
            errors[c] = str(e)
    kit = measured.get('kit') or {}
    if kit.get('error') or not kit.get('metrics'):
        raise rowcells.CellError("the kit's cell was not measured: %s" % (kit.get('error') or kit.get('status')))
    kit_area = None
    if kit.get('gds'):
        kgds = kit['gds'] if os.path.isabs(kit['gds']) else os.path.join(REPO, kit['gds'])
        kit_area = areas(kgds, kit['cell'])

    # the kit's down shifter, the counterpart of the down shifters, on the same bench
    try:
        kd = rowcells.kit_down_prepare(os.path.join(work, 'kit_down'))
        kd['area'] = areas(kd['gds'], kd['cell'])
    except rowcells.CellError as e:
        kd = {'cell': rowcells.KIT_DOWN['cell'], 'error': str(e)}

    def bench_kit_down(corner):
        return ls_bench.run_bench(kd['netlist'], kd['cell'], corner, pins=kd['pins'], ties=kd['ties'],
                                  load=bench['load_F'], edge1090=bench['input_edge_10_90_s'],
                                  period=bench['period_s'], build_dir=os.path.join(work, 'bench'),
                                  rail_tol=bench['rail_tol'], tag='%s_%s' % (kd['cell'], corner), shift='down')

    def bench_one(c, corner):
        p = preps[c]
        return ls_bench.run_bench(p['netlist'], c, corner, ties=rowcells.ties_for(p, False), load=bench['load_F'],
                                  edge1090=bench['input_edge_10_90_s'], period=bench['period_s'],
                                  build_dir=os.path.join(work, 'bench'), rail_tol=bench['rail_tol'],
                                  tag='%s_%s' % (c, corner), shift=p['shift'])

    def seq_one(name, netlist, corner, pins, ties, shift, a_case, tag):
        return power_seq.run(netlist, name, corner, pins, ties, shift, a_case,
                             build_dir=os.path.join(work, 'power_seq'), tag=tag)

    jobs_b, jobs_s = [], []
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for c, p in preps.items():
            for corner in corners:
                jobs_b.append((c, corner, ex.submit(bench_one, c, corner)))
                isos = (False, True) if p['iso'] else (False,)
                for iso in isos:
                    for a_case in power_seq.a_cases(p['shift']):
                        tag = '%s_%s_%s%s' % (c, corner, a_case.replace('=', ''), '_iso' if iso else '')
                        jobs_s.append((c, corner, a_case, iso, ex.submit(
                            seq_one, c, p['netlist'], corner, None, rowcells.ties_for(p, iso), p['shift'], a_case,
                            tag)))
        if kit.get('netlist'):
            for corner in corners:
                for a_case in power_seq.a_cases('up'):
                    tag = '%s_%s_%s' % (kit['cell'], corner, a_case.replace('=', ''))
                    jobs_s.append((kit['cell'], corner, a_case, False, ex.submit(
                        seq_one, kit['cell'], kit['netlist'], corner, kit['pins'], {}, 'up', a_case, tag)))
        res = {c: {'info': {k: v for k, v in p.items() if k != 'dirs'}, 'metrics': {}, 'power_seq': []}
               for c, p in preps.items()}
        kd_jobs = {corner: ex.submit(bench_kit_down, corner) for corner in corners} if 'netlist' in kd else {}
        for c, corner, f in jobs_b:
            res[c]['metrics'][corner] = f.result()
        kd['metrics'] = {corner: f.result() for corner, f in kd_jobs.items()}
        seq_kit = []
        for c, corner, a_case, iso, f in jobs_s:
            r = f.result()
            r['isolated'] = iso
            if c in res:
                p = preps[c]
                if iso:
                    r['isolation_problems'] = power_seq.check_isolation(r, p['iso']['x_level'], bench['rail_tol'])
                else:
                    r['power_down_problems'] = power_seq.check_power_down(r, bench['rail_tol'])
                res[c]['power_seq'].append(r)
            else:
                r['power_down_problems'] = power_seq.check_power_down(r, bench['rail_tol'])
                seq_kit.append(r)
    # Issue 17: the kit's cell at the targets' loads, apstep_lsup_1 at LOW_VDD.
    t_loads = sorted({t['load_F'] for t in TARGETS17.values() if t['load_F'] != bench['load_F']})
    kit_loads = {}
    low = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        fk = {(k, l): ex.submit(ls_bench.run_bench, kit['netlist'], kit['cell'], k, pins=kit['pins'], load=l,
                                edge1090=bench['input_edge_10_90_s'], period=bench['period_s'],
                                rail_tol=bench['rail_tol'], build_dir=os.path.join(work, 'kit_loads'),
                                tag='%s_%s_%gfF' % (kit['cell'], k, l * 1e15))
              for k in corners for l in t_loads} if kit.get('netlist') else {}
        fl = {c: ex.submit(ls_bench.run_bench, preps[c]['netlist'], c, 'tt', ties=rowcells.ties_for(preps[c], False),
                           load=bench['load_F'], edge1090=bench['input_edge_10_90_s'], period=bench['period_s'],
                           rail_tol=bench['rail_tol'], build_dir=os.path.join(work, 'low_vdd'), vdd=t['low_vdd'],
                           tag='%s_tt_%dmV' % (c, round(t['low_vdd'] * 1000)))
              for c, t in TARGETS17.items() if c in preps and t.get('low_vdd')}
        for (k, l), f in fk.items():
            kit_loads.setdefault(k, {})[l] = f.result()
        for c, f in fl.items():
            low[c] = f.result()
    # Drive families: delay against load, and the library's claims about their order.
    fams = drive_sweep.families(list(preps))
    loads = list(drive_sweep.SWEEP_LOADS_F)
    dres = drive_sweep.sweep({c: preps[c] for f in fams.values() for c in f}, corners, loads, work, jobs, bench)
    dbad = drive_sweep.check(dres, corners, loads)
    claims = []
    for cl in drive_sweep.CLAIMS:
        fast, slow, from_load = cl
        margins = []
        if fast in dres and slow in dres:
            for k in corners:
                for l in loads:
                    df, ds = drive_sweep.delay(dres[fast][k][l]), drive_sweep.delay(dres[slow][k][l])
                    if l >= from_load - 1e-18 and df is not None and ds:
                        margins.append(((ds - df) / ds, k, l))
        claims.append({'faster': fast, 'slower': slow, 'from_load_F': from_load,
                       'failures': [{'corner': k, 'load_F': l, 'delay_faster_s': df, 'delay_slower_s': ds, 'why': w}
                                    for c2, k, l, df, ds, w in dbad if c2 == cl],
                       'min_margin': min(margins) if margins else None})
    drive = {'loads_F': loads, 'families': fams, 'claims': claims,
             'results': {c: {k: [dict(load_F=l, tpd_rise_s=m.get('tpd_rise_s'), tpd_fall_s=m.get('tpd_fall_s'),
                                      E_cycle_J=e_cycle(m), functional=bool(m.get('functional')))
                                 for l, m in sorted(dres[c][k].items())] for k in corners} for c in dres}}
    return {'bench': {k: bench[k] for k in ('corners', 'load_F', 'input_edge_10_90_s', 'period_s', 'rail_tol')},
            'drive': drive,
            'bench_lab': lab,
            'cells': res, 'errors': errors,
            'kit': {'cell': kit['cell'], 'metrics': kit['metrics'], 'conditions': kit.get('conditions'),
                    'area': kit_area, 'netlist': kit.get('netlist'), 'power_seq': seq_kit},
            'kit_down': {k: v for k, v in kd.items() if k in ('cell', 'metrics', 'area', 'netlist', 'dropped',
                                                                 'error')},
            'power_seq_times_s': power_seq.DEFAULT_TIMES,
            'iso_bounds_A': {'peak': power_seq.ISO_IOVDD_PEAK_MAX_A, 'static': power_seq.ISO_IOVDD_STATIC_MAX_A},
            'targets': TARGETS, 'kit_loads': {k: {str(l): m for l, m in v.items()} for k, v in kit_loads.items()},
            'low_vdd': low, 'targets17': targets17(res, dres, kit, kit_area, kit_loads, low, corners, bench)}


def targets17(res, dres, kit, kit_area, kit_loads, low, corners, bench):
    """Issue 17's rows (the targets contract): issue, item, limit, measured, met, reason."""
    rows = []

    def row(item, limit, measured, met, reason):
        rows.append({'issue': ISSUE17, 'item': item, 'limit': limit, 'measured': measured, 'met': bool(met),
                     'reason': '' if met else reason})

    def worse(m):
        if not m or not m.get('functional'):
            return None
        return max(m['tpd_rise_s'], m['tpd_fall_s'])

    ka = kit_area['extent_um2'] if kit_area else None
    for c, t in TARGETS17.items():
        if c not in res:
            row('%s exists' % c, 'a cell', 'missing', False, 'not in cells/')
            continue
        redrawn = c == 'apstep_lsup_1'
        iso = c == 'apstep_lsupen_1'
        why = REASONS17['delay'] if redrawn else REASONS17['iso'] if iso else REASONS17['drive']
        l = t['load_F']
        for k in corners:
            if l == bench['load_F']:
                mine, theirs = res[c]['metrics'][k], kit['metrics'].get(k)
            else:
                mine, theirs = dres.get(c, {}).get(k, {}).get(l), kit_loads.get(k, {}).get(l)
            a, b = worse(mine), worse(theirs)
            r = None if a is None or not b else a / b
            row('%s worse-edge delay / kit %s, %s, %g fF' % (c, kit['cell'], k, l * 1e15), '<= %gx' % t['delay_ratio'],
                'fails on the bench' if r is None else '%.2fx (%.0f / %.0f ps)' % (r, a * 1e12, b * 1e12),
                r is not None and r <= t['delay_ratio'], why)
        if 'energy_ratio' in t:
            a, b = e_cycle(res[c]['metrics']['tt']), e_cycle(kit['metrics'].get('tt', {}))
            r = None if a is None or not b else a / b
            row('%s energy per cycle / kit, tt, %g fF' % (c, l * 1e15), '<= %gx' % t['energy_ratio'],
                'n/a' if r is None else '%.2fx (%.0f / %.0f fJ)' % (r, a * 1e15, b * 1e15),
                r is not None and r <= t['energy_ratio'], REASONS17['energy'] if redrawn else why)
        if 'area_um2' in t:
            o = res[c]['info']['outline']
            row('%s area' % c, '<= %g um^2' % t['area_um2'], '%.2f um^2 (%d x %d sites x rows; kit %s)' % (
                o['area_um2'], o['sites'], o['rows'], 'n/a' if ka is None else '%.2f' % ka),
                o['area_um2'] <= t['area_um2'], REASONS17['area'] if redrawn else REASONS17['iso_area'])
        if t.get('static_vs_kit'):
            for st, name in (('lo', 'A=0'), ('hi', 'A=1')):
                worst, pts = None, []
                for k in corners:
                    m, km = res[c]['metrics'][k], kit['metrics'].get(k, {})
                    a = (m.get('I_static_VDD_A_%s' % st) or 0) + (m.get('I_static_IOVDD_A_%s' % st) or 0)
                    b = (km.get('I_static_VDD_A_%s' % st) or 0) + (km.get('I_static_IOVDD_A_%s' % st) or 0)
                    pts.append('%s %s / %s' % (k, metrics.amps(a), metrics.amps(b)))
                    worst = max(worst or 0, a / b if b else float('inf'))
                row('%s static current, %s, tt / ss / ff, vs kit' % (c, name), "<= the kit's",
                    '%s (worst %.2fx)' % ('; '.join(pts), worst), worst <= 1.0,
                    'the latch leaks more than the kit\'s cell')
        if t.get('low_vdd'):
            m = low.get(c) or {}
            row('%s switches at VDD %.2f V, tt' % (c, t['low_vdd']), 'functional',
                ('%.0f / %.0f ps' % (m['tpd_rise_s'] * 1e12, m['tpd_fall_s'] * 1e12)) if m.get('functional')
                else 'does not switch', bool(m.get('functional')),
                'the thick pull-downs at a 0.90 V gate no longer overcome the latch PMOS')
    # No floating internal node (apstep_lsupen_1, issue 17): a node left to float makes the
    # characterizer's DC points arbitrary; issue 8's circuit showed it as a negative
    # cell_leakage_power in the ff Liberty. Read from the committed views (make views).
    for c in ('apstep_lsupen_1',):
        if c not in res:
            continue
        vals = {}
        for p in operating_points(c):     # every Liberty of the cell (flow/corners.json)
            lib = os.path.join(REPO, 'views', 'lib', '%s_%s.lib' % (c, p['op']))
            m = re.search(r'cell_leakage_power\s*:\s*([-0-9.eE+]+)', open(lib).read()) if os.path.isfile(lib) else None
            vals[p['op']] = float(m.group(1)) if m else None   # leakage_power_unit 1pW (characterize.py)
        ok = bool(vals) and all(v is not None and v >= 0 for v in vals.values())
        row('%s: no floating internal node (cell_leakage_power of views/lib at its %d operating points not negative)'
            % (c, len(vals)), '>= 0 pW', 'smallest %s pW (%s)' % (
                'n/a' if None in vals.values() else '%.1f' % min(vals.values()),
                ', '.join('%s %s' % (k, 'n/a' if v is None else '%.1f' % v) for k, v in vals.items())), ok,
            'a node floats with ISO = 1 (regenerate views after the cell: make views)')
    for c, r in res.items():
        if r['info']['shift'] != 'up':
            continue
        bad = [(x['corner'], x['a_case'], x['power_down_problems']) for x in r['power_seq']
               if not x.get('isolated') and x.get('power_down_problems')]
        n = sum(1 for x in r['power_seq'] if not x.get('isolated'))
        row('%s holds X at 0 while VDD is off, ramping (A = 0) or floating, IOVDD on' % c,
            'X within 5 % of IOVDD of 0 V', 'all %d runs' % n if not bad else '%d of %d runs fail (%s %s: %s)' % (
                len(bad), n, bad[0][0], bad[0][1], bad[0][2][0]), not bad, REASONS17['power_down'])
    return rows


# ------------------------------------------------------------------ Markdown


def _why(m):
    if m.get('functional'):
        return None
    t = m.get('vx_tran') or {}
    return ('does not switch in the transient (X settles %.2f V when it should be high, %.2f V when low); '
            'DC: %s' % (t.get('high_min') or 0, t.get('low_max') or 0,
                        ', '.join('%s %.2f' % (k, v) for k, v in (m.get('vx_dc') or {}).items() if v is not None)))


def _xdesc(lo, hi, rail, tol):
    if lo is None or hi is None:
        return 'n/a'
    if hi - lo <= tol:
        v = (lo + hi) / 2
        if abs(v) <= tol:
            return '0'
        if abs(v - rail) <= tol:
            return 'high'
        return '%.2f' % v
    return '%.2f..%.2f' % (lo + 0.0 if abs(lo) >= 0.005 else 0.0, hi + 0.0 if abs(hi) >= 0.005 else 0.0)


def target_rows(data):
    """The stated targets of TARGETS as rows of the targets list (flow/targets.py), each with
    'what' (the Markdown's first column); [] when the cell is not measured."""
    t = data['targets']
    r = data['cells'].get(t['cell'])
    if not r:
        return []
    m = r['metrics'][t['corner']]
    km = data['kit']['metrics'][t['corner']]
    area = r['info']['outline']['area_um2']
    ok_f = m.get('functional')
    rd = [ratio(m['tpd_rise_s'], km['tpd_rise_s']), ratio(m['tpd_fall_s'], km['tpd_fall_s'])] if ok_f else None
    re_ = ratio(e_cycle(m), e_cycle(km)) if ok_f else None
    head = '%s, %s, ' % (t['cell'], t['corner'])
    out = [('area', 'area', '<= %g um^2' % t['area_um2'], '%.2f um^2' % area, area <= t['area_um2']),
           ('delay', 'delay rise / fall vs the kit', '<= %gx' % t['delay_ratio'],
            ' / '.join(metrics.times(v) for v in rd) if rd else 'fails on the bench',
            bool(rd) and max(rd) <= t['delay_ratio']),
           ('energy', 'energy per cycle vs the kit', '<= %gx' % t['energy_ratio'],
            metrics.times(re_) if re_ is not None else 'fails on the bench',
            re_ is not None and re_ <= t['energy_ratio'])]
    return [{'issue': t['issue'], 'item': head + what, 'what': what, 'limit': limit, 'measured': measured, 'met': bool(met),
             'reason': '' if met else t['reason'][key]} for key, what, limit, measured, met in out]


def cells_md(data):
    b = data['bench']
    kit = data['kit']
    corners = b['corners']
    conds = ', '.join('%s %g C %.2f/%.2f V' % (c, ls_bench.CORNERS[c]['temp'], ls_bench.CORNERS[c]['vdd'],
                                              ls_bench.CORNERS[c]['iovdd']) for c in corners)
    L = ['# Measured results of the row cells', '',
         'Generated by `make cells-report` (measure/cells_report.py); do not edit. Each row cell is built from '
         'its `.symlay`, extracted by Magic with every parasitic C (no R) and run by `flow/spice/ls_bench.py` on the '
         'bench of reports/labs.md: %g fF on X, %g ps input edges (10-90 %%), %g ns period, the kit\'s models. The '
         'kit\'s `%s` is the grader\'s own measurement on that bench (the numbers of reports/labs.md). Raw data: '
         '`build/reports/cells.json`.' % (b['load_F'] * 1e15, b['input_edge_10_90_s'] * 1e12, b['period_s'] * 1e9,
                                           kit['cell']), '',
         'Corners: %s. Up shifters (A 0..VDD -> X 0..IOVDD) and down shifters (A 0..IOVDD -> X 0..VDD, no IOVDD '
         'port; the 3.3 V input comes from the bench\'s source) on the same bench, 50 %% points of each swing. Delay '
         'A 50 %% -> X 50 %%; energy per cycle: both supplies over one input period (a rising and a falling output '
         'edge, load included); static current: VDD + IOVDD, worse input state. An isolation input is held '
         'released. Area: the cell outline, sites x %g by rows x %g um; the kit\'s cell has no row outline, '
         'its area is its drawn extent (as in reports/labs.md). Ratios: cell / its kit counterpart at the same corner: '
         'an up shifter / `%s`, a down shifter / `%s` (the kit\'s pad input stage, cut out of the kit\'s sg13g2_io '
         'GDS at run time and extracted the same way; its sg13g2_SecondaryProtection keeps its series resistor, '
         'its two clamp diodes, off on a 0..IOVDD input, are left out: with the kit\'s antenna-diode models '
         'ngspice stops at the first input edge).' % ((conds,) + rowcells.site()[1:] + (kit['cell'], (data.get('kit_down') or {}).get('cell'))), '',
         '| cell | corner | area (um^2) | tpd rise / fall (ps) | E / cycle (fJ) | I static | ratio area | '
         'ratio tpd rise / fall | ratio E |',
         '|---|---|---:|---:|---:|---:|---:|---:|---:|']
    kd = data.get('kit_down') or {}
    notes = []

    def counterpart(r):
        """The kit's cell a row cell is compared with: LevelDown for a down shifter, LevelUp else."""
        return kd if r['info'].get('shift') == 'down' else kit

    for c, r in data['cells'].items():
        o = r['info']['outline']
        cp = counterpart(r)
        ka = cp['area']['extent_um2'] if cp.get('area') else None
        for i, corner in enumerate(corners):
            m = r['metrics'][corner]
            km = (cp.get('metrics') or {}).get(corner, {})
            first = i == 0
            name = '`%s`' % c if first else ''
            area = '%.2f (%d x %d)' % (o['area_um2'], o['sites'], o['rows']) if first else ''
            ra = metrics.times(ratio(o['area_um2'], ka)) if first else ''
            if not m.get('functional'):
                L.append('| %s | %s | %s | fails | %s | %s | %s | - | - |' % (
                    name, corner, area, metrics.fj(e_cycle(m)), metrics.amps(static_worst(m)), ra))
                notes.append('`%s` at %s: %s.' % (c, corner, _why(m)))
                continue
            L.append('| %s | %s | %s | %s / %s | %s | %s | %s | %s / %s | %s |' % (
                name, corner, area, metrics.ps(m['tpd_rise_s']), metrics.ps(m['tpd_fall_s']), metrics.fj(e_cycle(m)),
                metrics.amps(static_worst(m)), ra, metrics.times(ratio(m['tpd_rise_s'], km.get('tpd_rise_s'))),
                metrics.times(ratio(m['tpd_fall_s'], km.get('tpd_fall_s'))),
                metrics.times(ratio(e_cycle(m), e_cycle(km)))))
    for k in (kit, kd):
        ka = k['area']['extent_um2'] if k.get('area') else None
        for i, corner in enumerate(corners):
            km = (k.get('metrics') or {}).get(corner, {})
            L.append('| %s | %s | %s | %s / %s | %s | %s | 1 | 1 / 1 | 1 |' % (
                'kit `%s`' % k['cell'] if i == 0 else '', corner,
                ('%.2f (extent %.2f x %.2f)' % (ka, k['area']['extent_um'][0], k['area']['extent_um'][1]))
                if i == 0 and ka else '', metrics.ps(km.get('tpd_rise_s')), metrics.ps(km.get('tpd_fall_s')),
                metrics.fj(e_cycle(km)),
                metrics.amps(static_worst(km))))
    L.append('')
    if kd.get('error'):
        L += ['The kit\'s `%s` could not be measured: %s' % (kd['cell'], kd['error']), '']
    if notes:
        L += ['Cells that do not work on the bench (the numbers of a failing cell are not compared):', '']
        L += ['- ' + n for n in notes]
        L.append('')
    for c, e in data['errors'].items():
        L.append('- `%s` could not be measured: %s' % (c, ' '.join(l.strip() for l in e.splitlines() if l.strip())[:300]))
    # drive families: delay against load
    d = data.get('drive') or {}
    if d.get('families'):
        loads = d['loads_F']
        L += ['## Drive strength: delay against load', '',
              'Each drive family (cells named `<stem>_<N>`) on the same bench with only the load on X changed '
              '(%s fF; the %g fF column is the table above). Per load: tpd rise / fall (ps), energy per cycle '
              '(fJ, load included). A cell\'s delay is the worse of its two edges; **bold**: the fastest of its '
              'family at that corner and load.' % (', '.join('%g' % (l * 1e15) for l in loads), b['load_F'] * 1e15), '',
              '| cell | corner | %s |' % ' | '.join('%g fF' % (l * 1e15) for l in loads),
              '|---|---|%s' % ('---:|' * len(loads))]
        res = d['results']
        for stem, members in d['families'].items():
            for c in members:
                for i, corner in enumerate(corners):
                    pts = {p['load_F']: p for p in res[c][corner]}
                    row = []
                    for l in loads:
                        p = pts.get(l)
                        wc = lambda q: max(q['tpd_rise_s'], q['tpd_fall_s']) if q and q['functional'] else None
                        mine = wc(p)
                        if mine is None:
                            row.append('fails')
                            continue
                        best = min(v for v in (wc({x['load_F']: x for x in res[o][corner]}.get(l)) for o in members)
                                   if v is not None)
                        t = '%s / %s' % (metrics.ps(p['tpd_rise_s']), metrics.ps(p['tpd_fall_s']))
                        row.append('%s, %s' % ('**%s**' % t if mine == best else t, metrics.fj(p['E_cycle_J'])))
                    L.append('| %s | %s | %s |' % ('`%s`' % c if i == 0 else '', corner, ' | '.join(row)))
        L += ['', 'What the library states about its drives (measure/drive_sweep.py `CLAIMS`), checked at every '
              'corner and every swept load from the stated one up (worse edge); margin: the smallest '
              '(slower - faster) / slower over those points.', '',
              '| claim | loads (fF) | met | smallest margin |', '|---|---|---|---:|']
        for cl in d['claims']:
            pts = [l for l in loads if l >= cl['from_load_F'] - 1e-18]
            mm = cl['min_margin']
            L.append('| %s | %s | %s | %s |' % (
                drive_sweep.claim_text((cl['faster'], cl['slower'], cl['from_load_F'])),
                ', '.join('%g' % (l * 1e15) for l in pts),
                'yes' if not cl['failures'] else 'no: ' + '; '.join(
                    '%s %s %s' % (f['corner'] or '', '%g fF' % (f['load_F'] * 1e15) if f['load_F'] else '', f['why'])
                    for f in cl['failures']),
                'n/a' if mm is None else '%.0f %% (%s, %g fF)' % (mm[0] * 100, mm[1], mm[2] * 1e15)))
        L.append('')
    # targets
    t = data['targets']
    L += ['## Targets (issue %d)' % t['issue'], '']
    rows = target_rows(data)
    if not rows:
        L += ['`%s` is not in cells/: targets not measured.' % t['cell'], '']
    else:
        L += ['| target (`%s`, %s) | limit | measured | met |' % (t['cell'], t['corner']), '|---|---:|---:|---|']
        L += ['| %s | %s | %s | %s |' % (r['what'], r['limit'], r['measured'], 'yes' if r['met'] else 'no')
              for r in rows]
        L += ['', 'These rows are also in `reports/targets/cells.json` (the list of stated targets, '
              '`reports/targets.md`).', '']
    t17 = data.get('targets17') or []
    if t17:
        L += ['## Targets (issue 17)', '',
              'Written to `reports/targets/upshift.json` by the same run; reasons from reports/shifter_study.md.', '',
              '| target | limit | measured | met |', '|---|---|---|---|']
        for t in t17:
            L.append('| %s | %s | %s | %s |' % (t['item'], t['limit'], t['measured'], 'yes' if t['met'] else 'no'))
        L.append('')
    # power sequencing
    tm = data['power_seq_times_s']
    bd = data['iso_bounds_A']
    L += ['## Power sequencing (IHP-Open-PDK issue 761)', '',
          '`flow/spice/power_seq.py` on the same extracted netlists, from every node at 0 V (a transient with '
          '`uic`: the latch settles as the layout makes it, not as a DC solver picks one state of a bistable '
          'latch): IOVDD ramped 0 -> IOVDD in %.0f ns with VDD at 0 V (first X column: X at its end; "X peak, '
          'IOVDD ramp": its largest value meanwhile), then on throughout; VDD 0 V for %.0f ns, ramped 0 -> VDD in '
          '%.0f ns, on for %.0f ns, ramped back to 0 in %.0f ns, 0 V for %.0f ns. VDD floating: the same IOVDD '
          'power-up with VDD at 0 V, then VDD let go (1 GOhm to VSS) and read %.0f us later. A is held: at 0, or at '
          'its own domain\'s supply (A=VDD follows the VDD ramp; a down shifter\'s A=IOVDD follows IOVDD). X '
          'columns give X in V over each window (`0`: within 5 %% of IOVDD of 0 V; `high`: that close to X\'s rail, '
          'IOVDD, or VDD for a down shifter; a range when it moves). Currents drawn from the supply; peak = largest '
          '|i| over the windows with IOVDD up; "off" = I(IOVDD) at the end of the first VDD-off window. With '
          'isolation asserted a cell must keep X at its stated level while IOVDD is up and draw at most %s peak from '
          'IOVDD (%s static with VDD floating). Power-down (issue 17, every up shifter, isolation released): X at '
          '0 V once IOVDD is up, while VDD is off, with VDD floating, and throughout with A = 0.'
          % (tm['ioup'] * 1e9, tm['off1'] * 1e9, tm['ramp'] * 1e9, tm['on'] * 1e9, tm['ramp'] * 1e9,
             tm['off2'] * 1e9, power_seq.FLOAT_HOLD * 1e6, metrics.amps(bd['peak']), metrics.amps(bd['static'])), '',
          '| cell | input | corner | X IOVDD up / off / up / on / down / off | X, VDD floating | X peak, IOVDD ramp | '
          'I(IOVDD) off | I(IOVDD) peak | I(VDD) peak | isolation / power-down |',
          '|---|---|---|---|---|---:|---:|---:|---:|---|']
    iso_fail = []

    def seq_rows(name, runs, iso_info):
        for r in sorted(runs, key=lambda r: (r.get('isolated', False), r['a_case'], corners.index(r['corner']))):
            vio = r['IOVDD'] if r['shift'] == 'up' else r['VDD']   # X's rail
            tol = 0.05 * r['IOVDD']
            io_end = r['windows']['ioup']['x_end']
            xs = ' / '.join([_xdesc(io_end, io_end, vio, tol)] +
                            [_xdesc(r['windows'][w]['x_min'], r['windows'][w]['x_max'], vio, tol)
                             for w in power_seq.IOVDD_ON])
            inp = r['a_case']
            verdict = ''
            if iso_info:
                inp += ', %s=%d' % (iso_info['pin'], iso_info['asserted'] if r['isolated'] else
                                     1 - iso_info['asserted'])
                if r['isolated']:
                    pb = r.get('isolation_problems') or []
                    verdict = 'X = %d held, pass' % iso_info['x_level'] if not pb else 'FAIL: ' + '; '.join(pb)
                    if pb:
                        iso_fail.append((name, r['corner'], r['a_case'], pb))
            if 'power_down_problems' in r and r['shift'] == 'up':
                pb = r['power_down_problems']
                verdict = 'X = 0 while VDD is off, pass' if not pb else 'FAIL: ' + '; '.join(pb)
                if pb and not name.startswith('kit'):
                    iso_fail.append((name, r['corner'], r['a_case'], pb))
            idd = max((r['windows'][w]['dd_peak'] or 0) for w in power_seq.IOVDD_ON)
            iu = r['windows']['ioup']
            L.append('| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |' % (
                name, inp, r['corner'], xs, _xdesc(r['floating']['x'], r['floating']['x'], vio, tol),
                ('%.2f' % iu['x_max'] if iu.get('x_max') is not None else 'n/a') if r['shift'] == 'up' else '-',
                metrics.amps(r['windows']['off1']['io_end']) if r['shift'] == 'up' else '-',
                metrics.amps(r['io_peak']) if r['shift'] == 'up' else '-', metrics.amps(idd), verdict))

    for c, r in data['cells'].items():
        seq_rows('`%s`' % c, r['power_seq'], r['info']['iso'])
    seq_rows('kit `%s`' % kit['cell'], kit['power_seq'], None)
    L.append('')
    L += ['Down shifters have no IOVDD pin (no IOVDD current); their X is in the VDD domain and falls with VDD. '
          'An up shifter without isolation whose A follows VDD switches X high part-way up the ramp (the latch '
          'fights its pull-downs for a while: that is the I(IOVDD) peak) and keeps X high after VDD is gone, '
          'held by its latch on IOVDD; the same holds for the kit\'s cell.', '']
    return '\n'.join(L), iso_fail


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--out', default=os.path.join(REPO, 'reports', 'cells.md'))
    ap.add_argument('--json', default=os.path.join(REPO, 'build', 'reports', 'cells.json'))
    ap.add_argument('--targets', default=os.path.join(REPO, 'reports', 'targets', 'cells.json'),
                    help='the stated targets measured here, for the targets list (flow/targets.py)')
    ap.add_argument('--work', default=os.path.join(REPO, 'build', 'cells_report'))
    ap.add_argument('--targets17', default=os.path.join(REPO, 'reports', 'targets', 'upshift.json'),
                    help='issue 17\'s rows of the targets contract')
    ap.add_argument('--builder', default=None)
    ap.add_argument('--measured', required=True,
                    help="the kit's cell as the grader measured it: JSON of `python3 -m grader.subjects --json FILE`")
    ap.add_argument('-j', type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    cells = list(rowcells.cells(shifts=rowcells.IO_SHIFTS))  # wide-range cells: widerange_study.py
    data = measure(cells, os.path.abspath(a.work), a.builder, a.j, studies.load_measured(a.measured))
    md, iso_fail = cells_md(data)
    os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
    with open(a.json, 'w') as f:
        json.dump(data, f, indent=1, default=str)
    with open(a.out, 'w') as f:
        f.write(md)
    rows = target_rows(data)
    if rows:
        targets.write_topic(a.targets, rows)
    targets.write_topic(a.targets17, data['targets17'])
    print('wrote %s, %s, %s and %s' % (os.path.relpath(a.out, REPO), a.json, a.targets, a.targets17))
    drive_fail = [cl for cl in data['drive']['claims'] if cl['failures']]
    bad = bool(data['errors']) or bool(iso_fail) or bool(drive_fail)
    for cl in drive_fail:
        print('cells_report: drive claim fails: %s: %s' % (
            drive_sweep.claim_text((cl['faster'], cl['slower'], cl['from_load_F'])), cl['failures']), file=sys.stderr)
    for c, e in data['errors'].items():
        print('cells_report: %s: %s' % (c, e), file=sys.stderr)
    for f in iso_fail:
        print('cells_report: isolation or power-down fails: %s' % (f,), file=sys.stderr)
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main())
