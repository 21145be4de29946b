#!/usr/bin/env python3
"""stress.py - the device voltage check: every MOS transistor of a netlist against the
rating of its gate oxide, on every terminal pair, over every saved waveform.

One module for both users:
  - the grader's named check thick_oxide_on_3v3_side (grader/thick_oxide.py: the lab's
    own limit from its grading.json, the waveform-corner transient);
  - the row cells (cells/*/, read by rowcells.cells(): a new cell joins by its folder):
    check_netlist() runs the benches CI and the cells report already use, ls_bench.py (both
    DC sweeps and the transient) and power_seq.py (IOVDD on, VDD off / ramping / on /
    ramping down / off, and VDD floating; every input case, the isolation input released
    and asserted), at the ff corner, with every device terminal node saved.

Per device and terminal pair (Vgs, Vgd, Vgb, Vds, Vdb, Vsb) the largest |V| over all
saved points, with where it happened (bench, analysis, time or DC point). A device whose
largest value exceeds its model's limit is a violation, named with the pair, the voltage,
the bench and the time.

The limits (RATINGS; the kit's process specification, libs.doc/doc/SG13G2_os_process_spec.pdf):
  thin oxide  sg13_lv_nmos / sg13_lv_pmos: section 1 "a thin gate oxide for the 1.2 V
              digital logic"; 1.2 V nominal, and the highest supply it is specified to run
              from at the library's ff corner is 1.2 V + 10 % = 1.32 V (the ff VDD here and
              in the kit's own sg13g2_stdcell_fast_1p32V library). Limit 1.32 V: a thin device
              may see its own domain's supply at its highest, never more. The spec's header
              VGS <= 1.65 V at 125 C (the kit's 1.5 V libraries' ff point) is an absolute
              ceiling, not a design point; it is reported as the margin left, never applied.
  thick oxide sg13_hv_nmos / sg13_hv_pmos: section 1 "a thick oxide for a 3.3 V supply";
              3.3 V + 10 % = 3.63 V, above the ff corner's IOVDD of 3.6 V (the kit's io
              library's fast_..._3p6V point). The spec's section 2.4 / 2.5 header says VGS <=
              3.3 V (maximum) at 27 C for L >= 0.6 um (NMOS) / 0.5 um (PMOS); the kit's own
              sg13g2_LevelUp drives 0.45 / 0.40 um thick gates with the full IOVDD at 3.6 V,
              as every row cell here does, so that header is not applied as a limit (it would
              fail the kit's own cell in its settled states); what this limit catches is a thick device pushed past
              its supply (a node bootstrapped above IOVDD, or below VSS by more than 30 mV).
The check runs at ff (ls_bench.CORNERS['ff']: VDD 1.32 V, IOVDD 3.6 V, -40 C), where both
supplies are at their highest: a thin device on VDD there sees 1.32 V legitimately.

    stress.py [--out reports/stress.md] [--json build/reports/stress.json]
              [--targets reports/targets/stress.json] [--work build/stress]
              [--builder build/cmake/apstep-build] [-j N] [--cells C,...]

(`make stress-report`) checks every row cell (and the kit's sg13g2_LevelUp, for comparison)
and writes the report and the targets rows (reports/targets/stress.json: one row per cell
and oxide; a cell over a limit is a figure not yet met, listed there with its numbers);
exit 1 only when a cell cannot be checked.
"""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
os.environ.setdefault('OMP_WAIT_POLICY', 'passive')
from flow.spice import ls_bench  # noqa: E402

# model: (oxide, nominal V). The limit is nominal * (1 + SUPPLY_TOLERANCE): see the module doc.
RATINGS = {
    'sg13_lv_nmos': ('thin', 1.2),
    'sg13_lv_pmos': ('thin', 1.2),
    'sg13_hv_nmos': ('thick', 3.3),
    'sg13_hv_pmos': ('thick', 3.3),
}
SUPPLY_TOLERANCE = 0.10
# Voltages are compared with a limit in whole mV: the solver's own accuracy (the benches'
# reltol 1e-4, 0.36 mV at 3.6 V) puts a node sitting on a 1.32 V rail at 1.3200016 V, which
# is the rail, not above it.
RESOLUTION_V = 1e-3
# the thin oxide's absolute ceiling in the process specification (VGS <= 1.65 V at 125 C):
# reported as the margin left, never used as the limit
THIN_SPEC_CEILING_V = 1.65
CORNER = 'ff'
PAIRS = (('Vgs', 'g', 's'), ('Vgd', 'g', 'd'), ('Vgb', 'g', 'b'),
         ('Vds', 'd', 's'), ('Vdb', 'd', 'b'), ('Vsb', 's', 'b'))
GROUND = ('0', 'gnd', 'gnd!')
SCALE = '@scale'   # the time or sweep axis of saved waves: no node is called that
MOS_RE = re.compile(r'sg13_(lv|hv)_(n|p)mos$')


class StressError(Exception):
    pass


def limit_V(model):
    """The largest |V| a device of this model may see on any terminal pair."""
    if model not in RATINGS:
        raise StressError('no oxide rating for model %s (RATINGS knows %s)' % (model, ', '.join(sorted(RATINGS))))
    return round(RATINGS[model][1] * (1 + SUPPLY_TOLERANCE), 4)


def limits(models=None):
    """{model: limit V} for the given models (default every rated model)."""
    return {m: limit_V(m) for m in (models if models is not None else RATINGS)}


def parse_devices(netlist, cell):
    """MOS devices (X lines: d g s b model, as Magic, kpex and xschem write them) of the
    subckt `cell`: [{name, model, d, g, s, b, w, l}]."""
    out, inside, found = [], False, False
    for line in ls_bench.read_logical_lines(netlist):
        t = line.split()
        key = t[0].lower()
        if key == '.subckt':
            inside = len(t) > 1 and t[1].lower() == cell.lower()
            found = found or inside
            continue
        if key.startswith('.ends'):
            inside = False
            continue
        if not inside or key[0] != 'x' or len(t) < 6:
            continue
        model = t[5]
        if not MOS_RE.match(model):
            continue
        params = dict(x.split('=', 1) for x in t[6:] if '=' in x)
        out.append({'name': t[0], 'model': model, 'd': t[1], 'g': t[2], 's': t[3], 'b': t[4],
                    'w': params.get('w'), 'l': params.get('l')})
    if not found:
        raise StressError('no .subckt %s in %s' % (cell, netlist))
    return out


def vector_for(node, port_map):
    """ngspice vector of a DUT node: the bench node for a port, xdut.<node> inside the cell,
    None for ground."""
    low = node.lower()
    if low in port_map:
        low = port_map[low].lower()
        return None if low in GROUND else low
    if low in GROUND:
        return None
    return 'xdut.' + low


def save_vectors(devices):
    """A bench's `save` argument: port_map -> every terminal node's vector, once each."""
    def vectors(port_map):
        out = []
        for d in devices:
            for k in 'dgsb':
                v = vector_for(d[k], port_map)
                if v and v not in out:
                    out.append(v)
        return out
    return vectors


def read_saved(path):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames): {SCALE: [...], vector: [...]};
    the vectors' names as ngspice wrote them, lower case, without v( )."""
    if not os.path.isfile(path):
        raise StressError('ngspice wrote no %s (see the ngspice log beside it)' % path)
    header, cols = ls_bench.read_wrdata(path)
    if len(header) < 2 or not cols[0]:
        raise StressError('%s holds no data' % path)
    out = {SCALE: cols[0]}
    for h, c in zip(header[1:], cols[1:]):
        m = re.match(r'^v\((.*)\)$', h, re.I)
        out[(m.group(1) if m else h).lower()] = c
    return out


class Record:
    """One saved analysis: its waves, what to call it, and how to say where a point is."""
    def __init__(self, label, kind, waves, port_map):
        self.label, self.kind, self.waves, self.port_map = label, kind, waves, port_map

    def at(self, i):
        x = self.waves[SCALE][i]
        if self.kind == 'tran':
            return 't = %s' % _time(x)
        if self.kind == 'dc':
            return 'DC point A = %.3g V' % x
        return 'operating point'


def _time(t):
    for scale, unit in ((1e-6, 'us'), (1e-9, 'ns'), (1e-12, 'ps')):
        if abs(t) >= scale:
            return '%.4g %s' % (t / scale, unit)
    return '0 s'


def _above(v, limit):
    return round(v / RESOLUTION_V) * RESOLUTION_V > limit + RESOLUTION_V / 2


def evaluate(devices, records, lim):
    """devices: parse_devices(); records: [Record]; lim: {model: limit V} (a model not in
    lim is reported, never judged). Returns (rows, violations): a row per device with the
    largest |V| of every pair and where; violations the rows over their limit.
    A row over its limit also says how it is over: `over_static` lists the DC and
    operating points above the limit (a stress held for good), `over_s` the time the
    transients spent above it (the largest pair at each point; an interval counts when the
    mean of its two ends is above)."""
    rows, viol = [], []
    for d in devices:
        worst = {}
        limit = lim.get(d['model'])
        over_s, over_static = 0.0, []
        for rec in records:
            x = rec.waves[SCALE]
            n = len(x)
            zero = [0.0] * n

            def v(node):
                vec = vector_for(node, rec.port_map)
                if vec is None:
                    return zero
                if vec not in rec.waves:
                    raise StressError('node %s (vector %s) of device %s was not saved in %s'
                                      % (node, vec, d['name'], rec.label))
                return rec.waves[vec]
            peak_at = [0.0] * n           # the largest pair at each point
            for name, a, b in PAIRS:
                va, vb = v(d[a]), v(d[b])
                diff = [abs(p - q) for p, q in zip(va, vb)]
                k = max(range(n), key=diff.__getitem__)
                if name not in worst or diff[k] > worst[name][0]:
                    worst[name] = (diff[k], rec.label, rec.at(k), x[k],
                                   {a: [d[a], round(va[k], 4)], b: [d[b], round(vb[k], 4)]})
                peak_at = [max(p, q) for p, q in zip(peak_at, diff)]
            if limit is None:
                continue
            if rec.kind == 'tran':
                over_s += sum(x[i + 1] - x[i] for i in range(n - 1)
                              if _above((peak_at[i] + peak_at[i + 1]) / 2, limit))
            else:
                over_static += ['%s, %s: %.3f V' % (rec.label, rec.at(i), peak_at[i])
                                for i in range(n) if _above(peak_at[i], limit)]
        peak = max(worst, key=lambda p: worst[p][0])
        row = {'device': d['name'], 'model': d['model'], 'W': d['w'], 'L': d['l'],
               'oxide': RATINGS.get(d['model'], ('?',))[0], 'limit_V': limit,
               'nodes': {k: d[k] for k in 'dgsb'},
               'max_abs_V': {p: round(x[0], 4) for p, x in worst.items()},
               'worst': peak, 'worst_V': round(worst[peak][0], 4),
               'worst_bench': worst[peak][1], 'worst_at': worst[peak][2], 'worst_scale': worst[peak][3],
               'worst_terminals': worst[peak][4],
               'over': limit is not None and _above(worst[peak][0], limit),
               'over_s': over_s, 'over_static': over_static}
        rows.append(row)
        if row['over']:
            viol.append(row)
    return rows, viol


def describe(row):
    """One line naming the device, the pair, the voltage, the limit, the bench and the time."""
    how = []
    if row.get('over_static'):
        how.append('held at %d DC / operating points' % len(row['over_static']))
    if row.get('over_s'):
        how.append('%s above the limit in the transients' % _time(row['over_s']))
    return ('%s (%s, W=%s, L=%s, d=%s g=%s s=%s b=%s) sees |%s| = %.3f V > %.2f V (%s-oxide limit) '
            'in %s at %s (%s)%s' % (row['device'], row['model'], row['W'], row['L'], row['nodes']['d'],
                                    row['nodes']['g'], row['nodes']['s'], row['nodes']['b'], row['worst'],
                                    row['worst_V'], row['limit_V'], row['oxide'], row['worst_bench'],
                                    row['worst_at'], terminals(row), (' (%s)' % ', '.join(how)) if how else ''))


# ------------------------------------------------------------------ the row cells
# The bench roles of a wide-range cell's ports: A's supply (VDDL) is the bench's VDD, X's
# (the row's VDD) the bench's IOVDD.
WIDE_PINS = {'A': 'A', 'X': 'X', 'VDD': 'VDDL', 'IOVDD': 'VDD', 'VSS': 'VSS'}


def cell_runs(ci, netlist, work, bench, corner=CORNER, jobs=1, tag='', pins=None):
    """Every bench run of one row cell with its terminal nodes saved: ls_bench (DC sweeps
    and transient, the isolation input released, the lab bench's load, edge and period)
    and power_seq (each input case; released and asserted for a cell with an isolation
    input). Returns (devices, [Record])."""
    from flow.spice import power_seq, rowcells
    cell = ci['cell']
    devices = parse_devices(netlist, cell)
    if not devices:
        raise StressError('%s: no MOS device in %s' % (cell, netlist))
    save = save_vectors(devices)
    tag = tag or cell
    shift, supplies = ci['shift'], {}
    if shift == 'wide':
        # A wide-range core shifter (VDDL -> VDD, thin oxide only) on the up-shift bench: its
        # VDDL is the bench's input supply, its VDD the output's (as widerange_study.py runs
        # it), both at the corner's highest core voltage, the top of the VDDL range.
        pins = dict(WIDE_PINS, **(pins or {}))
        shift = 'up'
        supplies = {'vdd': ls_bench.CORNERS[corner]['vdd'], 'iovdd': ls_bench.CORNERS[corner]['vdd']}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        fb = ex.submit(ls_bench.run_bench, netlist, cell, corner, pins=pins, ties=rowcells.ties_for(ci, False),
                       load=bench['load_F'], edge1090=bench['input_edge_10_90_s'], period=bench['period_s'],
                       rail_tol=bench['rail_tol'], build_dir=os.path.join(work, 'bench'),
                       tag='%s_%s' % (tag, corner), shift=shift, save=save, **supplies)
        fs = []
        for iso in ((False, True) if ci['iso'] else (False,)):
            for a_case in power_seq.a_cases(shift):
                t = '%s_%s_%s%s' % (tag, corner, a_case.replace('=', ''), '_iso' if iso else '')
                what = 'power sequence %s%s' % (a_case, (', %s asserted' % ci['iso']['pin']) if iso else '')
                fs.append((what, ex.submit(power_seq.run, netlist, cell, corner, pins, rowcells.ties_for(ci, iso),
                                           shift, a_case, None, os.path.join(work, 'power_seq'), t,
                                           save=save, **supplies)))
        b = fb.result()
        recs = [Record('ls_bench %s DC sweep up' % corner, 'dc', read_saved(b['saved']['dc_up']), b['port_map']),
                Record('ls_bench %s DC sweep down' % corner, 'dc', read_saved(b['saved']['dc_down']), b['port_map']),
                Record('ls_bench %s transient' % corner, 'tran', read_saved(b['saved']['tran']), b['port_map'])]
        for what, f in fs:
            r = f.result()
            recs.append(Record('%s %s' % (what, corner), 'tran', read_saved(r['saved']['seq']), r['port_map']))
            recs.append(Record('%s %s, VDD floating' % (what, corner), 'tran', read_saved(r['saved']['floating']),
                               r['port_map']))
    return devices, recs


def check_netlist(ci, netlist, work, bench, corner=CORNER, jobs=1, tag='', pins=None):
    """The check of one netlist of a row cell (ci: rowcells.info, or {cell, shift, iso}
    with `pins` for another cell): a result dict with passed, devices (rows), violations
    (lines), benches (labels)."""
    devices, recs = cell_runs(ci, netlist, work, bench, corner, jobs, tag, pins)
    rows, viol = evaluate(devices, recs, limits())
    return {'cell': ci['cell'], 'netlist': netlist, 'corner': corner,
            'conditions': dict(ls_bench.CORNERS[corner]), 'passed': not viol,
            'limits_V': limits(), 'benches': [r.label for r in recs], 'devices': rows,
            'violations': [describe(r) for r in viol]}


def worst_of(res, oxide):
    rows = [r for r in res['devices'] if r['oxide'] == oxide]
    return max(rows, key=lambda r: r['worst_V'] / r['limit_V']) if rows else None


# ------------------------------------------------------------------ report
def _fmt_row(r, ox):
    """(count, worst device text, largest V / limit, time over) of one oxide."""
    w = worst_of(r, ox)
    n = sum(1 for d in r['devices'] if d['oxide'] == ox)
    if w is None:
        return [str(n), '-', '-', '-']
    over = [d for d in r['devices'] if d['oxide'] == ox and d['over']]
    static = sum(len(d['over_static']) for d in over)
    t = max([d['over_s'] for d in over] or [0.0])
    how = '-' if not over else ('%s%s' % (_time(t) if t else '', ('; %d DC/op points' % static) if static else ''))
    return [str(n), '%s %s (%s, %s)' % (w['device'], w['worst'], w['worst_bench'], w['worst_at']),
            '%.3f V / %.2f V' % (w['worst_V'], w['limit_V']), how]


def _md(results, errors, bench, kit):
    c = ls_bench.CORNERS[CORNER]
    L = ['# Device voltage stress of the row cells', '',
         'Generated by `make stress-report` (flow/spice/stress.py); do not edit. '
         'Checked in CI by `integration.rowcell.stress`.', '',
         'Every MOS device of each row cell (cells/*/, Magic-extracted with parasitic C) on every terminal '
         'pair (Vgs, Vgd, Vgb, Vds, Vdb, Vsb): the largest |V| over every point of the benches the cells '
         'report uses, at the %s corner (%g C, VDD %.2f V, IOVDD %.2f V): ls_bench.py (both DC sweeps and the '
         'transient, %g fF, %g ps input edges, %g ns period) and power_seq.py (IOVDD on; VDD off, ramping up, '
         'on, ramping down, off, and floating; each input case; an isolation input released and asserted).'
         % (CORNER, c['temp'], c['vdd'], c['iovdd'], bench['load_F'] * 1e15, bench['input_edge_10_90_s'] * 1e12,
            bench['period_s'] * 1e9), '',
         'Limits, from the kit\'s process specification (section 1: a thin gate oxide for the 1.2 V logic, a '
         'thick one for a 3.3 V supply), each the nominal + %d %%, the highest supply of its domain at ff: '
         'thin oxide (sg13_lv_*) **%.2f V**, thick oxide (sg13_hv_*) **%.2f V**, compared in whole mV. The '
         'spec\'s thin-oxide header VGS <= %.2f V (125 C) is not the limit; the margin to it is shown. The '
         'reasons are in flow/spice/stress.py.'
         % (round(SUPPLY_TOLERANCE * 100), limit_V('sg13_lv_nmos'), limit_V('sg13_hv_nmos'), THIN_SPEC_CEILING_V),
         '',
         '"Time over" is the longest time one device spent above its limit, summed over the transients; '
         '"DC/op points" are DC sweep or operating points above it (a stress held for good).', '',
         '| cell | thin devices | worst thin device (bench, when) | thin: largest / limit | thin: time over '
         '| margin to %.2f V | thick devices | worst thick device (bench, when) | thick: largest / limit '
         '| thick: time over | verdict |' % THIN_SPEC_CEILING_V,
         '|---|---:|---|---:|---:|---:|---:|---|---:|---:|---|']
    rows = [(cell, results.get(cell)) for cell in sorted(set(results) | set(errors))]
    if kit:
        rows.append(('%s (the kit\'s, for comparison)' % kit['cell'], kit))
    for cell, r in rows:
        if r is None:
            L.append('| %s | | | | | | | | | | CANNOT CHECK: %s |' % (cell, errors[cell]))
            continue
        thin, thick = _fmt_row(r, 'thin'), _fmt_row(r, 'thick')
        w = worst_of(r, 'thin')
        margin = '-' if w is None else '%+.3f V' % (THIN_SPEC_CEILING_V - w['worst_V'])
        over = sorted({d['oxide'] for d in r['devices'] if d['over']})
        verdict = 'pass' if r['passed'] else 'over: ' + ', '.join(over)
        L.append('| ' + ' | '.join([cell] + thin + [margin] + thick + [verdict]) + ' |')
    L += ['', 'Per cell and oxide, the worst device over its limit and how many are over (every device: '
          'build/reports/stress.json, `make stress-report`):', '']
    for cell, r in rows:
        for ox in ('thin', 'thick'):
            over = [d for d in (r or {}).get('devices', []) if d['oxide'] == ox and d['over']]
            if over:
                w = max(over, key=lambda d: d['worst_V'])
                L.append('- %s, %s oxide, %d of %d devices over: %s'
                         % (cell, ox, len(over), sum(1 for d in r['devices'] if d['oxide'] == ox), describe(w)))
    return '\n'.join(L) + '\n'


def target_items(cell):
    """The targets' item names of one cell: {oxide: item}."""
    return {'thin': '%s: every thin-oxide device, every terminal pair, ls_bench and power-sequencing benches '
                    'at ff (1.32 / 3.6 V)' % cell,
            'thick': '%s: every thick-oxide device, every terminal pair, the same benches (the thick oxide\'s '
                     'own rating, beside the thin-oxide target)' % cell}


def _targets(results, errors):
    rows = []
    for cell in sorted(set(results) | set(errors)):
        r = results.get(cell)
        for ox, item in target_items(cell).items():
            w = worst_of(r, ox) if r else None
            over = [d for d in (r or {}).get('devices', []) if d['oxide'] == ox and d['over']]
            rows.append({'issue': 17, 'item': item,
                         'limit': '<= %.2f V' % limit_V('sg13_%s_nmos' % ('lv' if ox == 'thin' else 'hv')),
                         'measured': ('not checked: %s' % errors[cell]) if r is None else
                         ('no %s-oxide device' % ox if w is None else
                          '%.3f V (%s %s, %s)' % (w['worst_V'], w['device'], w['worst'], w['worst_at'])),
                         'met': bool(r is not None and not over),
                         'reason': '' if r is not None and not over else
                         ('the cell could not be checked' if r is None else _reason(over))})
    return rows


def _reason(over):
    w = max(over, key=lambda d: d['worst_V'])
    static = [d for d in over if d['over_static']]
    return ('%d device(s) over the limit, worst %s %s %.3f V in %s at %s (%s); %s'
            % (len(over), w['device'], w['worst'], w['worst_V'], w['worst_bench'], w['worst_at'], terminals(w),
               'held at DC / operating points' if static else
               'transient only, at most %s above the limit' % _time(max(d['over_s'] for d in over))))


def terminals(row):
    """'g=NODE at V, s=NODE at V' of a row's worst pair at its worst point: which node left
    its rail."""
    return ', '.join('%s=%s at %.3f V' % (k, n, v) for k, (n, v) in row['worst_terminals'].items())


def check_kit(work, bench, measured):
    """The kit's sg13g2_LevelUp (extracted by the grader, cached) on the same benches.
    measured: the JSON that `python3 -m grader.subjects --json FILE` wrote (its "kit" entry):
    the grader's result comes in as data, the tools never import the grader (docs/layers.json)."""
    from flow.spice import rowcells
    try:
        with open(measured) as f:
            k = json.load(f).get('kit') or {}
    except (OSError, ValueError, AttributeError) as e:
        raise StressError("cannot read the grader's measurement of the kit's cell %s (written by "
                          "`python3 -m grader.subjects --json %s`): %s" % (measured, measured, e))
    if k.get('error'):
        raise StressError("the kit's cell was not measured: %s" % k['error'])
    if not k.get('netlist'):
        raise StressError("the kit's cell has no extracted netlist in the grader's cache")
    r = check_netlist({'cell': k['cell'], 'shift': 'up', 'iso': None}, k['netlist'], work, bench, pins=k['pins'])
    r['netlist'] = os.path.relpath(r['netlist'], rowcells.REPO)
    return r


def main(argv=None):
    from flow.spice import rowcells
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--out', default=os.path.join(rowcells.REPO, 'reports', 'stress.md'))
    ap.add_argument('--json', default=os.path.join(rowcells.BUILD, 'reports', 'stress.json'))
    ap.add_argument('--targets', default=os.path.join(rowcells.REPO, 'reports', 'targets', 'stress.json'))
    ap.add_argument('--work', default=os.path.join(rowcells.BUILD, 'stress'))
    ap.add_argument('--builder', default=None)
    ap.add_argument('--cells', default='', help='comma-separated; default every row cell')
    ap.add_argument('--no-kit', action='store_true', help="leave out the kit's LevelUp (its reference row)")
    ap.add_argument('--measured', default=os.path.join(rowcells.BUILD, 'studies', 'subjects.json'),
                    help="the kit's cell as the grader measured it: JSON of `python3 -m grader.subjects --json FILE`")
    ap.add_argument('-j', type=int, default=2)
    a = ap.parse_args(argv)
    _, bench = rowcells.kit_bench()
    cells = [c for c in a.cells.split(',') if c] or list(rowcells.cells())
    results, errors = {}, {}

    def one(cell):
        ci = rowcells.prepare(cell, os.path.join(a.work, 'cells'), a.builder)
        r = check_netlist(ci, ci['netlist'], a.work, bench)
        r['netlist'] = os.path.relpath(r['netlist'], rowcells.REPO)
        return r
    with ThreadPoolExecutor(max_workers=a.j) as ex:
        futs = [(c, ex.submit(one, c)) for c in cells]
        fk = None if a.no_kit else ex.submit(check_kit, a.work, bench, a.measured)
        for c, f in futs:
            try:
                results[c] = f.result()
            except (StressError, rowcells.CellError, ls_bench.BenchError) as e:
                errors[c] = str(e)
        kit = fk.result() if fk else None
    for c in cells:
        if c in results:
            r = results[c]
            print('%s %s%s' % (c, 'pass' if r['passed'] else 'FAIL', ''.join('\n  ' + v for v in r['violations'])))
        else:
            print('%s CANNOT CHECK: %s' % (c, errors[c]))
    for path, text in ((a.out, _md(results, errors, bench, kit)),
                       (a.json, json.dumps({'corner': CORNER, 'limits_V': limits(), 'cells': results,
                                            'errors': errors, 'kit': kit}, indent=1) + '\n'),
                       (a.targets, json.dumps(_targets(results, errors), indent=1) + '\n')):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(path, 'w') as f:
            f.write(text)
    return 1 if errors else 0


if __name__ == '__main__':
    sys.exit(main())
