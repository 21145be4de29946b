#!/usr/bin/env python3
"""shifter_study.py - `make shifter-study`: the up-shifter study of issue 17.

    python3 -m measure.shifter_study --measured build/studies/subjects.json [--out reports/shifter_study.md] [--json build/reports/shifter_study.json]
                     [--work build/shifter_study] [--builder build/cmake/apstep-build] [-j N]

The candidates are data: flow/spice/shifter_candidates/candidates.txt names each one's
schematic netlist (a .subckt with ports A X VDD IOVDD VSS; its `* title:` and `* idea:`
comment lines say what it is). Every candidate and the kit's sg13g2_LevelUp (its subckt cut
at run time out of the kit's own SPICE netlist into build/, never copied into the repository)
run on the bench of reports/cells.md (flow/spice/ls_bench.py: 10 fF, 50 ps edges, the bench
of flow.spice.rowcells.KIT_LAB) at tt and ss, once at tt with VDD 0.90 V (the issue's minimum
working VDD), and through the power-sequencing bench (flow/spice/power_seq.py) at tt with A
held low and following VDD: X while VDD is off and with VDD floating.
A candidate marked drawn=CELL is also measured as laid out: the row cell built from
cells/CELL/CELL.symlay, extracted by Magic with every parasitic C (flow/spice/rowcells.py),
beside the kit's extracted cell measured by the grader (the numbers of reports/cells.md).
The device figures that bound every candidate (drain current per um of a thick NMOS whose
gate sits at VDD, of a thin NMOS, of a thick PMOS at IOVDD) come from one DC point per corner.
Everything measured goes to the JSON (under build/); the Markdown is short and committed.
Exit 1 when a run gave no result.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
os.environ.setdefault('OMP_WAIT_POLICY', 'passive')

from flow.kit import tool_env  # noqa: E402
from flow.spice import ls_bench  # noqa: E402
from flow.spice import power_seq  # noqa: E402
from flow.spice import rowcells  # noqa: E402
from measure import metrics  # noqa: E402
from measure import studies  # noqa: E402
from measure.metrics import areas  # noqa: E402

REPO = ls_bench.REPO
CANDIDATES = os.path.join(REPO, 'flow', 'spice', 'shifter_candidates', 'candidates.txt')
KIT_CELL = 'sg13g2_LevelUp'
KIT_PINS = {'A': 'i', 'X': 'o', 'VDD': 'vdd', 'IOVDD': 'iovdd', 'VSS': 'vss'}
CORNERS = ('tt', 'ss')
LOW_VDD = 0.90          # issue 17: still switching at VDD 0.90 V at tt
GATE_CORNERS = ('tt', 'ss', 'ff')


class StudyError(Exception):
    pass


def read_candidates(path=CANDIDATES):
    out = []
    for n, line in enumerate(open(path), 1):
        t = line.split('#')[0].split()
        if not t:
            continue
        if len(t) < 2:
            raise StudyError('%s:%d: expected NAME NETLIST [subckt=S] [drawn=CELL], found %r' % (path, n, line.strip()))
        opts = dict(x.split('=', 1) for x in t[2:] if '=' in x)
        bad = [k for k in opts if k not in ('subckt', 'drawn')]
        if bad or len(opts) != len(t) - 2:
            raise StudyError('%s:%d: unknown option %s' % (path, n, bad or t[2:]))
        net = os.path.join(REPO, t[1])
        if not os.path.isfile(net):
            raise StudyError('%s:%d: no netlist %s' % (path, n, t[1]))
        c = {'name': t[0], 'netlist': net, 'subckt': opts.get('subckt', t[0]), 'drawn': opts.get('drawn')}
        c.update(describe(net, c['subckt']))
        out.append(c)
    return out


def describe(netlist, subckt):
    """Title, idea, device list (name, model, W, L) of a candidate from its netlist."""
    title, idea, first = None, [], None
    for line in open(netlist):
        s = line.strip()
        if first is None and s.startswith('*') and len(s) > 1:
            first = s.lstrip('* ').strip()
        m = re.match(r'^\*\s*(title|idea):\s*(.*)$', s)
        if m:
            if m.group(1) == 'title':
                title = m.group(2)
            else:
                idea.append(m.group(2))
    devices, inside = [], False
    for line in ls_bench.read_logical_lines(netlist):
        t = line.split()
        if t[0].lower() == '.subckt':
            inside = t[1].lower() == subckt.lower()
            continue
        if t[0].lower().startswith('.ends'):
            inside = False
            continue
        if inside and t[0][0] in 'Xx':
            model = next((x for x in t[1:] if x.startswith('sg13_')), None)
            kv = dict(x.split('=', 1) for x in t if '=' in x)
            devices.append({'name': t[0], 'model': model, 'w_um': _um(kv.get('w')), 'l_um': _um(kv.get('l'))})
    if not devices:
        raise StudyError('%s: no devices in .subckt %s' % (netlist, subckt))
    idea = ' '.join(idea)
    return {'title': (title or first or subckt).rstrip(',;:. '), 'idea': idea[:1].upper() + idea[1:],
            'devices': devices}


def _um(v):
    if v is None:
        return None
    m = re.match(r'^([0-9.eE+-]+)\s*(u|n|um)?$', v)
    if not m:
        return None
    x = float(m.group(1))
    return x / 1000.0 if m.group(2) == 'n' else x


def kit_netlist(work):
    """The kit's LevelUp subckt, cut out of the kit's SPICE netlist into build/."""
    src = os.path.join(ls_bench.kit_dir(), 'libs.ref', 'sg13g2_io', 'spice', 'sg13g2_io.spi')
    keep = ls_bench.cut_subckt(src, KIT_CELL)
    if not keep:
        raise StudyError('%s has no .subckt %s' % (src, KIT_CELL))
    os.makedirs(work, exist_ok=True)
    dst = os.path.join(work, KIT_CELL + '.spice')
    with open(dst, 'w') as f:
        f.write('* cut at run time from %s\n' % src)
        f.writelines(keep)
    return dst, src


def device_limits(work, corner):
    """Drain current per um of width: a thick NMOS with its gate at VDD (Vds = IOVDD/2), a
    thin NMOS at VDD (Vds = VDD/2) and a thick PMOS with its gate at 0 (Vds = -IOVDD/2)."""
    c = ls_bench.CORNERS[corner]
    mdl = os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', 'models')
    run = os.path.join(work, 'devices_%s' % corner)
    os.makedirs(run, exist_ok=True)
    shutil.copy(os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', '.spiceinit'), os.path.join(run, '.spiceinit'))
    deck = '\n'.join([
        '* device figures at %s' % corner,
        '.lib %s/cornerMOSlv.lib mos_%s' % (mdl, corner),
        '.lib %s/cornerMOShv.lib mos_%s' % (mdl, corner),
        '.temp %g' % c['temp'],
        'Vg g 0 %g' % c['vdd'], 'Vio io 0 %g' % c['iovdd'],
        'Vdh dh 0 %g' % (c['iovdd'] / 2), 'Vdl dl 0 %g' % (c['vdd'] / 2), 'Vdp dp 0 %g' % (c['iovdd'] / 2),
        'Vz z 0 0',
        'Xhn dh g 0 0 sg13_hv_nmos w=1u l=0.45u',
        'Xln dl g 0 0 sg13_lv_nmos w=1u l=0.13u',
        'Xhp dp z io io sg13_hv_pmos w=1u l=0.4u',
        '.control', 'set noaskquit', 'op',
        'let hn = -i(Vdh)', 'let ln = -i(Vdl)', 'let hp = i(Vdp)',
        'echo RESULT hv_nmos $&hn', 'echo RESULT lv_nmos $&ln', 'echo RESULT hv_pmos $&hp',
        'quit', '.endc', '.end']) + '\n'
    with open(os.path.join(run, 'devices.sp'), 'w') as f:
        f.write(deck)
    env = tool_env()
    p = subprocess.run(['ngspice', '-b', 'devices.sp'], cwd=run, env=env, capture_output=True, text=True, timeout=120)
    r = ls_bench.parse_results(p.stdout)
    return {k: r.get(k) for k in ('hv_nmos', 'lv_nmos', 'hv_pmos')}


def e_cycle(m):
    a, b = m.get('E_rise_total_J'), m.get('E_fall_total_J')
    return None if a is None or b is None else a + b


def worse(m):
    if not m.get('functional'):
        return None
    return max(m['tpd_rise_s'], m['tpd_fall_s'])


def measure(work, builder, jobs, measured=None):
    """measured: the grader's subjects (studies.load_measured): the kit's extracted cell."""
    lab, bench = rowcells.kit_bench()
    cands = read_candidates()
    knet, ksrc = kit_netlist(os.path.join(work, 'kit'))
    subjects = [{'name': c['name'], 'netlist': c['netlist'], 'subckt': c['subckt'], 'pins': None} for c in cands]
    subjects.append({'name': 'kit ' + KIT_CELL, 'netlist': knet, 'subckt': KIT_CELL, 'pins': KIT_PINS})

    def bench_one(s, corner, vdd=None):
        tag = '%s_%s%s' % (s['subckt'], corner, '' if vdd is None else '_%dmV' % round(vdd * 1000))
        return ls_bench.run_bench(s['netlist'], s['subckt'], corner, pins=s['pins'], load=bench['load_F'],
                                  edge1090=bench['input_edge_10_90_s'], period=bench['period_s'],
                                  build_dir=os.path.join(work, 'bench'), rail_tol=bench['rail_tol'], tag=tag, vdd=vdd)

    def seq_one(s, a_case):
        return power_seq.run(s['netlist'], s['subckt'], 'tt', s['pins'], {}, 'up', a_case,
                             build_dir=os.path.join(work, 'power_seq'),
                             tag='%s_tt_%s' % (s['subckt'], a_case.replace('=', '')))

    drawn = {c['drawn']: c['name'] for c in cands if c['drawn']}
    preps = {cell: rowcells.prepare(cell, os.path.join(work, 'cells'), builder) for cell in drawn}
    kit = (measured or {}).get('kit') or {}
    if kit.get('error') or not kit.get('gds'):
        raise StudyError("the kit's cell was not measured by the grader: %s"
                         % (kit.get('error') or 'no entry "kit" in the grader\'s subjects'))
    kgds = kit['gds'] if os.path.isabs(kit['gds']) else os.path.join(REPO, kit['gds'])
    kit_area = areas(kgds, kit['cell'])

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        fl = {k: ex.submit(device_limits, work, k) for k in GATE_CORNERS}
        fb = {(s['name'], k): ex.submit(bench_one, s, k) for s in subjects for k in CORNERS}
        fv = {s['name']: ex.submit(bench_one, s, 'tt', LOW_VDD) for s in subjects}
        fs = {(s['name'], a): ex.submit(seq_one, s, a) for s in subjects for a in power_seq.a_cases('up')}
        fx = {(cell, k): ex.submit(ls_bench.run_bench, p['netlist'], cell, k, load=bench['load_F'],
                                   edge1090=bench['input_edge_10_90_s'], period=bench['period_s'],
                                   build_dir=os.path.join(work, 'bench_extracted'), rail_tol=bench['rail_tol'],
                                   tag='%s_%s' % (cell, k))
              for cell, p in preps.items() for k in CORNERS}
        out = {'bench': {k: bench[k] for k in ('load_F', 'input_edge_10_90_s', 'period_s', 'rail_tol')},
               'corners': list(CORNERS), 'low_vdd': LOW_VDD, 'kit_netlist_source': ksrc,
               'device_limits_A_per_um': {k: f.result() for k, f in fl.items()},
               'candidates': [], 'kit': {}}
        for s in subjects:
            seq = {a: fs[(s['name'], a)].result() for a in power_seq.a_cases('up')}
            row = {'schematic': {k: fb[(s['name'], k)].result() for k in CORNERS},
                   'low_vdd': fv[s['name']].result(),
                   'power_seq': {a: {'x_off1_max': r['windows']['off1']['x_max'], 'x_floating': r['floating']['x'],
                                     'x_up_max': r['windows']['up']['x_max'], 'io_peak': r['io_peak'],
                                     'complete': r['complete']} for a, r in seq.items()}}
            if s['name'].startswith('kit '):
                row['extracted'] = {k: kit['metrics'].get(k) for k in CORNERS}
                row['area'] = kit_area
                out['kit'] = row
            else:
                c = next(c for c in cands if c['name'] == s['name'])
                row.update({k: c[k] for k in ('name', 'title', 'idea', 'devices', 'drawn', 'subckt')})
                row['netlist'] = os.path.relpath(c['netlist'], REPO)
                if c['drawn']:
                    row['extracted'] = {k: fx[(c['drawn'], k)].result() for k in CORNERS}
                    row['outline'] = preps[c['drawn']]['outline']
                out['candidates'].append(row)
    return out


# ------------------------------------------------------------------ Markdown


def _edges(m):
    if not m or not m.get('functional'):
        return 'fails'
    return '%s / %s' % (metrics.ps(m['tpd_rise_s']), metrics.ps(m['tpd_fall_s']))


def _ratio(a, b):
    return 'n/a' if a is None or not b else '%.2fx' % (a / b)


def _static(m):
    vals = []
    for s in ('lo', 'hi'):
        a, b = m.get('I_static_VDD_A_%s' % s), m.get('I_static_IOVDD_A_%s' % s)
        vals.append(None if a is None or b is None else a + b)
    return vals


def _pd(row, iovdd):
    """'0' when X stayed at 0 (within 5 % of IOVDD) while VDD was off and with VDD floating."""
    tol = 0.05 * iovdd
    bad = []
    for a, r in row['power_seq'].items():
        if not r['complete']:
            bad.append('%s: no result' % a)
            continue
        if r['x_off1_max'] > tol:
            bad.append('%s: X %.2f V with VDD off' % (a, r['x_off1_max']))
        if abs(r['x_floating']) > tol:
            bad.append('%s: X %.2f V with VDD floating' % (a, r['x_floating']))
    return 'X = 0' if not bad else '; '.join(bad)


def study_md(d):
    b = d['bench']
    kit = d['kit']
    lim = d['device_limits_A_per_um']
    vio = ls_bench.CORNERS['tt']['iovdd']
    L = ['# Up-shifter study (issue 17)', '',
         'Generated by `make shifter-study` (measure/shifter_study.py); do not edit. Candidates: '
         '`flow/spice/shifter_candidates/candidates.txt` (each netlist says what it is). Bench: that of '
         'reports/cells.md (`flow/spice/ls_bench.py`: %g fF on X, %g ps input edges, %g ns period, the kit\'s '
         'models), schematic netlists (no layout parasitics) at tt and ss, the kit\'s `%s` from its own SPICE '
         'netlist in the same run; "VDD %.2f V": the same bench at tt with VDD lowered; power-down: '
         '`flow/spice/power_seq.py` at tt (IOVDD on, VDD off 200 ns, then ramped; and VDD floating), A held at 0 '
         'and following VDD. A candidate drawn as a row cell is measured again on its extracted layout (Magic, every '
         'parasitic C) beside the kit\'s extracted cell: the numbers of reports/cells.md. Raw data: '
         '`build/reports/shifter_study.json`.' % (b['load_F'] * 1e15, b['input_edge_10_90_s'] * 1e12,
                                                   b['period_s'] * 1e9, KIT_CELL, d['low_vdd']), '',
         '## What bounds every candidate', '',
         'Drain current per um of width (one DC point per corner): a thick NMOS (L 0.45 um) whose gate is driven '
         'from the 1.2 V domain (Vgs = VDD, Vds = IOVDD/2), a thin NMOS (L 0.13 um, Vgs = VDD, Vds = VDD/2) and a '
         'thick PMOS (L 0.40 um, Vgs = -IOVDD, Vds = -IOVDD/2).', '',
         '| corner | thick NMOS at VDD (uA/um) | thin NMOS at VDD (uA/um) | thick PMOS at IOVDD (uA/um) | '
         'PMOS / thick NMOS |', '|---|---:|---:|---:|---:|']
    for k in GATE_CORNERS:
        x = lim[k]
        hn, ln, hp = (x.get(q) for q in ('hv_nmos', 'lv_nmos', 'hv_pmos'))
        L.append('| %s | %s | %s | %s | %s |' % (
            k, 'n/a' if hn is None else '%.0f' % (hn * 1e6), 'n/a' if ln is None else '%.0f' % (ln * 1e6),
            'n/a' if hp is None else '%.0f' % (hp * 1e6), 'n/a' if not hn or hp is None else '%.1f' % (hp / hn)))
    L += ['', 'Every 3.3 V node of an up shifter is first moved by a thick NMOS whose gate swings only to VDD: '
          'no thin device may hold off IOVDD, and a thin pull-down behind a thick cascode whose gate sits on VDD '
          'is still limited by that cascode at Vgs <= VDD (candidate `cascode`). That device is several times '
          'weaker per um than the thick PMOS it must overcome, and weakest at ss (125 C, VDD 1.08 V). Every '
          'candidate trades pull-down width (speed) against the capacitance and contention current it adds '
          '(energy), and the latch PMOS strength (speed of the rising latch node, which the falling output '
          'edge waits for) against the contention at low VDD (the 0.90 V point).', '',
          '## Candidates at schematic level', '',
          '| candidate | devices (sum W x L, um^2) | tt rise / fall (ps) | ss rise / fall (ps) | E / cycle tt (fJ) | '
          'I static A=0 / A=1, tt | VDD %.2f V, tt (ps) | power-down, tt | worse edge vs kit, tt / ss | '
          'E vs kit, tt |' % d['low_vdd'],
          '|---|---|---:|---:|---:|---:|---:|---|---:|---:|']
    ks = kit['schematic']
    rows = d['candidates'] + [dict(kit, name='kit `%s`' % KIT_CELL, devices=None)]
    for r in rows:
        s = r['schematic']
        st = _static(s['tt'])
        if r.get('devices'):
            dv = '%d (%.2f)' % (len(r['devices']), sum((x['w_um'] or 0) * (x['l_um'] or 0) for x in r['devices']))
        else:
            dv = '8'
        name = r['name'] if r['name'].startswith('kit') else '`%s`' % r['name']
        L.append('| %s | %s | %s | %s | %s | %s / %s | %s | %s | %s / %s | %s |' % (
            name, dv, _edges(s['tt']), _edges(s['ss']), metrics.fj(e_cycle(s['tt'])), metrics.amps(st[0]),
            metrics.amps(st[1]),
            _edges(r['low_vdd']), _pd(r, vio),
            _ratio(worse(s['tt']), worse(ks['tt'])), _ratio(worse(s['ss']), worse(ks['ss'])),
            _ratio(e_cycle(s['tt']), e_cycle(ks['tt']))))
    L += ['', 'What each candidate is (from its netlist):', '']
    for r in d['candidates']:
        L.append('- `%s` (`%s`): %s. %s' % (r['name'], r['netlist'], r['title'], r['idea']))
    L.append('')
    drawn = [r for r in d['candidates'] if r.get('drawn')]
    L += ['## Drawn: extracted layout beside the kit', '',
          '| cell (candidate) | area (um^2) | tt rise / fall (ps) | ss rise / fall (ps) | E / cycle tt (fJ) | '
          'worse edge vs kit, tt / ss | E vs kit, tt | area vs kit |', '|---|---:|---:|---:|---:|---:|---:|---:|']
    ke = kit['extracted']
    ka = kit['area']['extent_um2'] if kit.get('area') else None
    for r in drawn:
        x = r['extracted']
        o = r['outline']
        L.append('| `%s` (`%s`) | %.2f (%d x %d sites x rows) | %s | %s | %s | %s / %s | %s | %s |' % (
            r['drawn'], r['name'], o['area_um2'], o['sites'], o['rows'], _edges(x['tt']), _edges(x['ss']),
            metrics.fj(e_cycle(x['tt'])), _ratio(worse(x['tt']), worse(ke['tt'])),
            _ratio(worse(x['ss']), worse(ke['ss'])),
            _ratio(e_cycle(x['tt']), e_cycle(ke['tt'])), _ratio(o['area_um2'], ka)))
    L.append('| kit `%s` | %s (drawn extent) | %s | %s | %s | 1 | 1 | 1 |' % (
        KIT_CELL, 'n/a' if ka is None else '%.2f' % ka, _edges(ke['tt']), _edges(ke['ss']),
        metrics.fj(e_cycle(ke['tt']))))
    L.append('')
    L += ['## Why the drawn candidate', '']
    L += why(d)
    L.append('')
    L += ['## What limits the issue\'s targets', '']
    L += limits(d)
    L.append('')
    return '\n'.join(L)


def limits(d):
    """Where the targets of issue 17 stand against the best eligible candidate (see why())."""
    ks, ke = d['kit']['schematic'], d['kit']['extracted']
    elig = [r for r in d['candidates'] if r['low_vdd'].get('functional') and _pd_ok(r) and not _rejected(r)
            and figure(r) is not None]
    out = []
    if not elig:
        return ['No candidate is eligible.']
    bt = min(elig, key=lambda r: worse(r['schematic']['tt']) or 1)
    bs = min(elig, key=lambda r: worse(r['schematic']['ss']) or 1)
    be = min(elig, key=lambda r: e_cycle(r['schematic']['tt']) or 1)
    out.append('- Delay (target 0.5x the kit at tt, ss and ff): the fastest eligible schematic reaches %s at tt '
               '(`%s`) and %s at ss (`%s`), before any layout parasitic.' % (
                   _ratio(worse(bt['schematic']['tt']), worse(ks['tt'])), bt['name'],
                   _ratio(worse(bs['schematic']['ss']), worse(ks['ss'])), bs['name']))
    out.append('- Energy (target 0.25x at tt): the most frugal eligible schematic spends %s of the kit (`%s`); '
               'the load alone, 10 fF charged to IOVDD once a cycle, is %.0f fJ.' % (
                   _ratio(e_cycle(be['schematic']['tt']), e_cycle(ks['tt'])), be['name'],
                   10e-15 * ls_bench.CORNERS['tt']['iovdd'] ** 2 * 1e15))
    for r in (x for x in d['candidates'] if x.get('drawn')):
        x, sc = r['extracted'], r['schematic']
        out.append('- Layout: `%s` extracted is %s (tt) and %s (ss) slower and spends %s the energy of its schematic.'
                   % (r['drawn'], _ratio(worse(x['tt']), worse(sc['tt'])), _ratio(worse(x['ss']), worse(sc['ss'])),
                      _ratio(e_cycle(x['tt']), e_cycle(sc['tt']))))
    out.append('- Area (target 48 um^2, 13 sites of two rows): an IOVDD NWell must keep NW_b1 = 1.80 um from every '
               'VDD NWell: from the input inverter\'s own and from a kit neighbour\'s, which reaches 0.30 um into the '
               'cell along the middle rail. With the thin input PMOS on the left that leaves, before any device, '
               'about 2.1 um on the right of the IOVDD well and 1.8 um plus the thin PMOS\'s well on its left; the '
               'thick NMOS (NW_d1 = 0.62 um from either well) need columns of their own. DigiBnd relaxes NW_c1 / '
               'NW_d1 inside digital blocks but not NW_b1. Only a cell without a VDD NWell (`source_driven`, '
               'rejected above) fits about 13 sites.')
    return out


def _pd_ok(row):
    return _pd(row, ls_bench.CORNERS['tt']['iovdd']) == 'X = 0'


def _rejected(row):
    m = re.search(r'Rejected:\s*(.*)$', row.get('idea') or '')
    return m.group(1).rstrip('.') if m else None


def figure(row):
    """The study's figure of merit: ss worse-edge delay x tt energy per cycle (a delay-energy
    product, as the reference paper's PDP; the issue asks for both)."""
    s = row['schematic']
    w, e = worse(s['ss']), e_cycle(s['tt'])
    return None if w is None or e is None else w * e


def why(d):
    """The choice, argued from the numbers above (no number is typed here). Eligible: switches
    at the low VDD, X = 0 at power-down, a CMOS input (no 'Rejected:' in its netlist); the
    smallest figure() wins."""
    out = []
    drawn = [r for r in d['candidates'] if r.get('drawn')]
    elig = [r for r in d['candidates'] if r['low_vdd'].get('functional') and _pd_ok(r) and not _rejected(r)
            and figure(r) is not None]
    best = min(elig, key=figure) if elig else None
    out.append('Rule: among the candidates that switch at VDD %.2f V, keep X at 0 at power-down and have a CMOS '
               'input, the smallest product of the ss worse-edge delay and the tt energy per cycle.' % d['low_vdd'])
    for r in sorted(d['candidates'], key=lambda r: (figure(r) is None, figure(r) or 0)):
        f = figure(r)
        why_not = []
        if not r['low_vdd'].get('functional'):
            why_not.append('fails at VDD %.2f V' % d['low_vdd'])
        if not _pd_ok(r):
            why_not.append('X not 0 at power-down')
        if _rejected(r):
            why_not.append('rejected: ' + _rejected(r))
        out.append('- `%s`: %s ps x %s fJ = %s%s%s.' % (
            r['name'], metrics.ps(worse(r['schematic']['ss'])), metrics.fj(e_cycle(r['schematic']['tt'])),
            'n/a' if f is None else '%.0f ps.pJ' % (f * 1e24), ', %d devices' % len(r['devices']),
            '' if not why_not else '; ' + '; '.join(why_not)))
    if best is not None:
        out.append('')
        out.append('By the rule: `%s`%s.' % (best['name'], (' (drawn as `%s`)' % best['drawn']) if best.get('drawn')
                                             else '; not the drawn one (%s)' % ', '.join(
                                                 '`%s`' % r['name'] for r in drawn)))
    out.append('')
    out.append('Layout parasitics: the extracted cell is slower and spends more than its schematic (table above); the '
               'drawn area, the routing of the latch nodes and the drain area of the wide pull-downs set the '
               'difference.')
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--measured', required=True,
                    help="the kit's cell as the grader measured it: JSON of `python3 -m grader.subjects --json FILE`")
    ap.add_argument('--out', default=os.path.join(REPO, 'reports', 'shifter_study.md'))
    ap.add_argument('--json', default=os.path.join(REPO, 'build', 'reports', 'shifter_study.json'))
    ap.add_argument('--work', default=os.path.join(REPO, 'build', 'shifter_study'))
    ap.add_argument('--builder', default=None)
    ap.add_argument('-j', type=int, default=min(3, os.cpu_count() or 2))
    a = ap.parse_args(argv)
    try:
        d = measure(os.path.abspath(a.work), a.builder, a.j, studies.load_measured(a.measured))
    except (StudyError, studies.StudyError, rowcells.CellError) as e:
        print('shifter_study: %s' % e, file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
    with open(a.json, 'w') as f:
        json.dump(d, f, indent=1, default=str)
    with open(a.out, 'w') as f:
        f.write(study_md(d))
    print('wrote %s and %s' % (os.path.relpath(a.out, REPO), a.json))
    missing = [r['name'] for r in d['candidates'] + [dict(d['kit'], name=KIT_CELL)]
               if any(r['schematic'][k].get('tpd_rise_s') is None and r['schematic'][k].get('E_rise_total_J') is None
                      for k in CORNERS)]
    if missing:
        print('shifter_study: no result for %s' % missing, file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
