#!/usr/bin/env python3
"""cells_report.py - `make cells-report`: every row cell (cells/*/) beside the kit's
sg13g2_LevelUp on the bench of reports/labs.md, plus the power-sequencing summary.

    cells_report.py --measured build/studies/subjects.json [--out reports/cells.md]
                    [--json build/reports/cells.json] [--work build/cells_report]
                    [--builder build/cmake/apstep-build] [-j N]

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
from the claim's up). Everything measured goes to the JSON (under build/);
the Markdown is short and committed. Exit 1 when a cell could not be measured, an
isolated power sequence fails its check or a drive claim fails.
"""
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
from measure import drive_sweep  # noqa: E402
from flow.spice import ls_bench  # noqa: E402
from flow.spice import power_seq  # noqa: E402
from flow.spice import rowcells  # noqa: E402
from measure import studies  # noqa: E402
from measure.metrics import areas, e_cycle, ratio, static_worst  # noqa: E402

REPO = rowcells.REPO
TARGETS = {'cell': 'apstep_lsup_1', 'corner': 'tt', 'area_um2': 57.0, 'delay_ratio': 0.6, 'energy_ratio': 0.5}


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
        for c, corner, f in jobs_b:
            res[c]['metrics'][corner] = f.result()
        seq_kit = []
        for c, corner, a_case, iso, f in jobs_s:
            r = f.result()
            r['isolated'] = iso
            if c in res:
                p = preps[c]
                if iso:
                    r['isolation_problems'] = power_seq.check_isolation(r, p['iso']['x_level'], bench['rail_tol'])
                res[c]['power_seq'].append(r)
            else:
                seq_kit.append(r)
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
            'power_seq_times_s': power_seq.DEFAULT_TIMES,
            'iso_bounds_A': {'peak': power_seq.ISO_IOVDD_PEAK_MAX_A, 'static': power_seq.ISO_IOVDD_STATIC_MAX_A},
            'targets': TARGETS}


# ------------------------------------------------------------------ Markdown
def _ps(v):
    return 'n/a' if v is None else '%.0f' % (v * 1e12)


def _fj(v):
    return 'n/a' if v is None else '%.0f' % (v * 1e15)


def _i(v):
    if v is None:
        return 'n/a'
    a = abs(v)
    if a < 1e-9:
        return '%.0f pA' % (v * 1e12)
    if a < 1e-6:
        return '%.1f nA' % (v * 1e9)
    if a < 1e-3:
        return '%.1f uA' % (v * 1e6)
    return '%.2f mA' % (v * 1e3)


def _x(v):
    return 'n/a' if v is None else '%.2fx' % v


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
         'its area is its drawn extent (as in reports/labs.md). Ratios: cell / kit at the same corner.'
         % ((conds,) + rowcells.site()[1:]), '',
         '| cell | corner | area (um^2) | tpd rise / fall (ps) | E / cycle (fJ) | I static | ratio area | '
         'ratio tpd rise / fall | ratio E |',
         '|---|---|---:|---:|---:|---:|---:|---:|---:|']
    ka = kit['area']['extent_um2'] if kit.get('area') else None
    notes = []
    for c, r in data['cells'].items():
        o = r['info']['outline']
        for i, corner in enumerate(corners):
            m = r['metrics'][corner]
            km = kit['metrics'].get(corner, {})
            first = i == 0
            name = '`%s`' % c if first else ''
            area = '%.2f (%d x %d)' % (o['area_um2'], o['sites'], o['rows']) if first else ''
            ra = _x(ratio(o['area_um2'], ka)) if first else ''
            if not m.get('functional'):
                L.append('| %s | %s | %s | fails | %s | %s | %s | - | - |' % (
                    name, corner, area, _fj(e_cycle(m)), _i(static_worst(m)), ra))
                notes.append('`%s` at %s: %s.' % (c, corner, _why(m)))
                continue
            L.append('| %s | %s | %s | %s / %s | %s | %s | %s | %s / %s | %s |' % (
                name, corner, area, _ps(m['tpd_rise_s']), _ps(m['tpd_fall_s']), _fj(e_cycle(m)),
                _i(static_worst(m)), ra, _x(ratio(m['tpd_rise_s'], km.get('tpd_rise_s'))),
                _x(ratio(m['tpd_fall_s'], km.get('tpd_fall_s'))), _x(ratio(e_cycle(m), e_cycle(km)))))
    for i, corner in enumerate(corners):
        km = kit['metrics'].get(corner, {})
        L.append('| %s | %s | %s | %s / %s | %s | %s | 1 | 1 / 1 | 1 |' % (
            'kit `%s`' % kit['cell'] if i == 0 else '', corner,
            ('%.2f (extent %.2f x %.2f)' % (ka, kit['area']['extent_um'][0], kit['area']['extent_um'][1]))
            if i == 0 and ka else '', _ps(km.get('tpd_rise_s')), _ps(km.get('tpd_fall_s')), _fj(e_cycle(km)),
            _i(static_worst(km))))
    L.append('')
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
                        t = '%s / %s' % (_ps(p['tpd_rise_s']), _ps(p['tpd_fall_s']))
                        row.append('%s, %s' % ('**%s**' % t if mine == best else t, _fj(p['E_cycle_J'])))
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
    L += ['## Targets (issue 8)', '']
    r = data['cells'].get(t['cell'])
    if not r:
        L += ['`%s` is not in cells/: targets not measured.' % t['cell'], '']
    else:
        m = r['metrics'][t['corner']]
        km = kit['metrics'][t['corner']]
        area = r['info']['outline']['area_um2']
        ok_f = m.get('functional')
        rd = [ratio(m['tpd_rise_s'], km['tpd_rise_s']), ratio(m['tpd_fall_s'], km['tpd_fall_s'])] if ok_f else None
        re_ = ratio(e_cycle(m), e_cycle(km)) if ok_f else None
        L += ['| target (`%s`, %s) | limit | measured | met |' % (t['cell'], t['corner']), '|---|---:|---:|---|',
              '| area | <= %g um^2 | %.2f um^2 | %s |' % (t['area_um2'], area, 'yes' if area <= t['area_um2'] else 'no'),
              '| delay rise / fall vs the kit | <= %gx | %s | %s |' % (
                  t['delay_ratio'], ' / '.join(_x(v) for v in rd) if rd else 'fails on the bench',
                  ('yes' if max(rd) <= t['delay_ratio'] else 'no') if rd else 'no'),
              '| energy per cycle vs the kit | <= %gx | %s | %s |' % (
                  t['energy_ratio'], _x(re_) if re_ is not None else 'fails on the bench',
                  ('yes' if re_ <= t['energy_ratio'] else 'no') if re_ is not None else 'no'), '']
    # power sequencing
    tm = data['power_seq_times_s']
    bd = data['iso_bounds_A']
    L += ['## Power sequencing (IHP-Open-PDK issue 761)', '',
          '`flow/spice/power_seq.py` on the same extracted netlists: IOVDD on throughout; VDD 0 V for %.0f ns, '
          'ramped 0 -> VDD in %.0f ns, on for %.0f ns, ramped back to 0 in %.0f ns, 0 V for %.0f ns; and a DC point '
          'with VDD floating (1 GOhm to VSS). A is held: at 0, or at its own domain\'s supply (A=VDD follows the '
          'VDD ramp; a down shifter\'s A=IOVDD is steady). X columns give X in V over each window (`0`: within '
          '5 %% of IOVDD of 0 V; `high`: that close to X\'s rail, IOVDD, or VDD for a down shifter; a range when it moves). Currents drawn from the supply; '
          'peak = largest |i| over the sequence; "off" = I(IOVDD) at the end of the first VDD-off window. '
          'With isolation asserted a cell must keep X at its stated level throughout and draw at most %s peak '
          'from IOVDD (%s static with VDD floating).'
          % (tm['off1'] * 1e9, tm['ramp'] * 1e9, tm['on'] * 1e9, tm['ramp'] * 1e9, tm['off2'] * 1e9,
             _i(bd['peak']), _i(bd['static'])), '',
          '| cell | input | corner | X off / up / on / down / off | X, VDD floating | I(IOVDD) off | '
          'I(IOVDD) peak | I(VDD) peak | isolation |',
          '|---|---|---|---|---|---:|---:|---:|---|']
    iso_fail = []

    def seq_rows(name, runs, iso_info):
        for r in sorted(runs, key=lambda r: (r.get('isolated', False), r['a_case'], corners.index(r['corner']))):
            vio = r['IOVDD'] if r['shift'] == 'up' else r['VDD']   # X's rail
            tol = 0.05 * r['IOVDD']
            xs = ' / '.join(_xdesc(r['windows'][w]['x_min'], r['windows'][w]['x_max'], vio, tol)
                            for w in power_seq.WINDOWS)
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
            idd = max((r['windows'][w]['dd_peak'] or 0) for w in power_seq.WINDOWS)
            L.append('| %s | %s | %s | %s | %s | %s | %s | %s | %s |' % (
                name, inp, r['corner'], xs, _xdesc(r['floating']['x'], r['floating']['x'], vio, tol),
                _i(r['windows']['off1']['io_end']) if r['shift'] == 'up' else '-',
                _i(r['io_peak']) if r['shift'] == 'up' else '-', _i(idd), verdict))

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
    ap.add_argument('--work', default=os.path.join(REPO, 'build', 'cells_report'))
    ap.add_argument('--builder', default=None)
    ap.add_argument('--measured', required=True,
                    help="the kit's cell as the grader measured it: JSON of `python3 -m grader.subjects --json FILE`")
    ap.add_argument('-j', type=int, default=os.cpu_count() or 2)
    a = ap.parse_args(argv)
    cells = list(rowcells.cells())
    data = measure(cells, os.path.abspath(a.work), a.builder, a.j, studies.load_measured(a.measured))
    md, iso_fail = cells_md(data)
    os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
    with open(a.json, 'w') as f:
        json.dump(data, f, indent=1, default=str)
    with open(a.out, 'w') as f:
        f.write(md)
    print('wrote %s and %s' % (os.path.relpath(a.out, REPO), a.json))
    drive_fail = [cl for cl in data['drive']['claims'] if cl['failures']]
    bad = bool(data['errors']) or bool(iso_fail) or bool(drive_fail)
    for cl in drive_fail:
        print('cells_report: drive claim fails: %s: %s' % (
            drive_sweep.claim_text((cl['faster'], cl['slower'], cl['from_load_F'])), cl['failures']), file=sys.stderr)
    for c, e in data['errors'].items():
        print('cells_report: %s: %s' % (c, e), file=sys.stderr)
    for f in iso_fail:
        print('cells_report: isolation fails: %s' % (f,), file=sys.stderr)
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main())
