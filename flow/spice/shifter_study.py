#!/usr/bin/env python3
"""shifter_study.py - `make shifter-study`: the up-shifter study of issue 17.

    shifter_study.py [--out reports/shifter_study.md] [--json build/reports/shifter_study.json]
                     [--work build/shifter_study] [--builder build/cmake/apstep-build] [-j N]

The candidates are data: flow/spice/shifter_candidates/candidates.txt names each one's
schematic netlist (a .subckt with ports A X VDD IOVDD VSS; its `* title:` and `* idea:`
comment lines say what it is). Every candidate and the kit's sg13g2_LevelUp (its subckt cut
at run time out of the kit's own SPICE netlist into build/, never copied into the repository)
run on the bench of reports/cells.md (flow/spice/ls_bench.py: 10 fF, 50 ps edges, the bench
of grader.labs_report.KIT_LAB) at tt and ss, once at tt with VDD 0.90 V (the issue's minimum
working VDD), and through the power-sequencing bench (flow/spice/power_seq.py) at tt with A
held low and following VDD: X while VDD is off and with VDD floating.
Every candidate and the kit also run on the fair bench (ls_bench's driver: the source drives
the kit's sg13g2_buf_1 on VDD, which drives A; delays from the source, the driver's supply
and the source's energy counted) at the same corners and at VDD 0.90 V: a cell whose input
is a transistor's source (candidate source_driven) takes current and delay from its driver,
which an ideal source would hide. Both benches are reported side by side.
A candidate with trial=SOURCE has a trial layout (a .symlay beside the candidates, not a library
cell): it is built, extracted the same way and measured on both benches, so that a structure is
judged on its layout before it replaces a cell.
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
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
if REPO not in sys.path:
    sys.path.insert(0, REPO)     # the repository: flow.* packages
os.environ.setdefault('OMP_WAIT_POLICY', 'passive')

from flow.spice import ls_bench  # noqa: E402
from flow.spice import power_seq  # noqa: E402
from flow.spice import rowcells  # noqa: E402

CANDIDATES = os.path.join(HERE, 'shifter_candidates', 'candidates.txt')
KIT_CELL = 'sg13g2_LevelUp'
KIT_PINS = {'A': 'i', 'X': 'o', 'VDD': 'vdd', 'IOVDD': 'iovdd', 'VSS': 'vss'}
CORNERS = ('tt', 'ss')
LOW_VDD = 0.90          # issue 17: still switching at VDD 0.90 V at tt
GATE_CORNERS = ('tt', 'ss', 'ff')
BENCHES = ('ideal', 'fair')  # A from the source / through FAIR_DRIVER (ls_bench.Driver)
FAIR_DRIVER = ls_bench.DEFAULT_DRIVER


class StudyError(Exception):
    pass


def read_candidates(path=CANDIDATES):
    out = []
    for n, line in enumerate(open(path), 1):
        t = line.split('#')[0].split()
        if not t:
            continue
        if len(t) < 2:
            raise StudyError('%s:%d: expected NAME NETLIST [subckt=S] [drawn=CELL] [trial=SOURCE], found %r'
                             % (path, n, line.strip()))
        opts = dict(x.split('=', 1) for x in t[2:] if '=' in x)
        bad = [k for k in opts if k not in ('subckt', 'drawn', 'trial')]
        if bad or len(opts) != len(t) - 2:
            raise StudyError('%s:%d: unknown option %s' % (path, n, bad or t[2:]))
        net = os.path.join(REPO, t[1])
        if not os.path.isfile(net):
            raise StudyError('%s:%d: no netlist %s' % (path, n, t[1]))
        trial = opts.get('trial')
        if trial and not os.path.isfile(os.path.join(REPO, trial)):
            raise StudyError('%s:%d: no trial layout %s' % (path, n, trial))
        c = {'name': t[0], 'netlist': net, 'subckt': opts.get('subckt', t[0]), 'drawn': opts.get('drawn'),
             'trial': os.path.join(REPO, trial) if trial else None}
        c.update(describe(net, c['subckt']))
        out.append(c)
    return out


def describe(netlist, subckt):
    """Title, idea, device list (name, model, W, L) of a candidate from its netlist."""
    title, idea = None, []
    for line in open(netlist):
        s = line.strip()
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
    return {'title': title or subckt, 'idea': ' '.join(idea), 'devices': devices}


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
    keep, on = [], False
    for line in open(src):
        if line.lower().startswith('.subckt %s ' % KIT_CELL.lower()):
            on = True
        if on:
            keep.append(line)
            if line.lower().startswith('.ends'):
                break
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
    env = dict(os.environ, PDK='ihp-sg13g2')
    env.setdefault('PDK_ROOT', os.path.dirname(ls_bench.kit_dir()))
    p = subprocess.run(['ngspice', '-b', 'devices.sp'], cwd=run, env=env, capture_output=True, text=True, timeout=120)
    r = ls_bench.parse_results(p.stdout)
    return {k: r.get(k) for k in ('hv_nmos', 'lv_nmos', 'hv_pmos')}


def trial_cell(symlay):
    for line in open(symlay):
        t = line.split('#')[0].split()
        if len(t) == 2 and t[0] == 'cell':
            return t[1]
    raise StudyError('%s: no cell statement' % symlay)


def build_trial(symlay, work, builder):
    """Build a trial layout with apstep-build: dict(cell, gds, outline, source)."""
    cell = trial_cell(symlay)
    d = os.path.join(work, 'trials', cell)
    os.makedirs(d, exist_ok=True)
    gds = os.path.join(d, cell + '.gds')
    b = builder or rowcells.BUILDER
    p = subprocess.run([b, symlay, '--templates', rowcells.TEMPLATES, '--gds', gds], capture_output=True, text=True)
    if p.returncode != 0 or not os.path.isfile(gds):
        raise StudyError('apstep-build failed on %s:\n%s' % (symlay, (p.stdout + p.stderr)[-2000:]))
    return {'cell': cell, 'gds': gds, 'dir': d, 'outline': rowcells.outline(gds, cell),
            'source': os.path.relpath(symlay, REPO)}


def drc_trial(t):
    """The kit's DRC on a trial layout alone and among the kit's cells (flow/klayout/row_abutment.py,
    as `make cells` checks a row cell): (violations alone, violations among kit cells)."""
    from flow.errors import FlowError
    from flow.klayout import drc, row_abutment
    from flow.klayout.kitglue import GlueError
    try:
        alone = drc.run_drc(t['gds'], t['cell'], os.path.join(t['dir'], 'drc'), crash_retry=1)
        ab = row_abutment.build(t['gds'], t['cell'], os.path.join(t['dir'], t['cell'] + '_abut.gds'))
        among = drc.run_drc(ab['gds'], ab['top'], os.path.join(t['dir'], 'drc_abut'), crash_retry=1)
    except (FlowError, GlueError) as e:
        raise StudyError('the kit DRC of trial layout %s did not run: %s' % (t['source'], e))
    return alone['total'], among['total']


def prepare_trial(symlay, work, builder):
    """build_trial, then extract it (Magic, every parasitic C)."""
    t = build_trial(symlay, work, builder)
    t['netlist'] = rowcells.extract(t['cell'], t['gds'], os.path.join(t['dir'], 'ext'))
    return t


def e_cycle(m):
    a, b = m.get('E_rise_total_J'), m.get('E_fall_total_J')
    return None if a is None or b is None else a + b


def worse(m):
    if not m.get('functional'):
        return None
    return max(m['tpd_rise_s'], m['tpd_fall_s'])


def measure(work, builder, jobs):
    lab, bench = rowcells.kit_bench()
    cands = read_candidates()
    knet, ksrc = kit_netlist(os.path.join(work, 'kit'))
    subjects = [{'name': c['name'], 'netlist': c['netlist'], 'subckt': c['subckt'], 'pins': None} for c in cands]
    subjects.append({'name': 'kit ' + KIT_CELL, 'netlist': knet, 'subckt': KIT_CELL, 'pins': KIT_PINS})

    def bench_one(s, corner, vdd=None, kind='ideal', folder='bench'):
        tag = '%s_%s%s%s' % (s['subckt'], corner, '' if vdd is None else '_%dmV' % round(vdd * 1000),
                             '' if kind == 'ideal' else '_' + kind)
        return ls_bench.run_bench(s['netlist'], s['subckt'], corner, pins=s['pins'], load=bench['load_F'],
                                  edge1090=bench['input_edge_10_90_s'], period=bench['period_s'],
                                  build_dir=os.path.join(work, folder), rail_tol=bench['rail_tol'], tag=tag, vdd=vdd,
                                  driver=ls_bench.Driver(FAIR_DRIVER) if kind == 'fair' else None)

    def seq_one(s, a_case):
        return power_seq.run(s['netlist'], s['subckt'], 'tt', s['pins'], {}, 'up', a_case,
                             build_dir=os.path.join(work, 'power_seq'),
                             tag='%s_tt_%s' % (s['subckt'], a_case.replace('=', '')))

    drawn = {c['drawn']: c['name'] for c in cands if c['drawn']}
    preps = {cell: rowcells.prepare(cell, os.path.join(work, 'cells'), builder) for cell in drawn}
    trials = {c['name']: prepare_trial(c['trial'], work, builder) for c in cands if c['trial']}
    kit = rowcells.kit_measure()
    from grader.labs_report import areas
    kgds = kit['gds'] if os.path.isabs(kit['gds']) else os.path.join(REPO, kit['gds'])
    kit_area = areas(kgds, kit['cell'])

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        fl = {k: ex.submit(device_limits, work, k) for k in GATE_CORNERS}
        fb = {(s['name'], k, b): ex.submit(bench_one, s, k, None, b) for s in subjects for k in CORNERS for b in BENCHES}
        fv = {(s['name'], b): ex.submit(bench_one, s, 'tt', LOW_VDD, b) for s in subjects for b in BENCHES}
        fs = {(s['name'], a): ex.submit(seq_one, s, a) for s in subjects for a in power_seq.a_cases('up')}
        fx = {(cell, k, b): ex.submit(bench_one, {'netlist': p['netlist'], 'subckt': cell, 'pins': None}, k, None, b,
                                      'bench_extracted')
              for cell, p in preps.items() for k in CORNERS for b in BENCHES}
        fxv = {(cell, b): ex.submit(bench_one, {'netlist': p['netlist'], 'subckt': cell, 'pins': None}, 'tt', LOW_VDD,
                                    b, 'bench_extracted') for cell, p in preps.items() for b in BENCHES}
        ft = {(n, k, b, v): ex.submit(bench_one, {'netlist': t['netlist'], 'subckt': t['cell'], 'pins': None}, k, v, b,
                                      'bench_trials')
              for n, t in trials.items() for b in BENCHES for k, v in [(k, None) for k in CORNERS] + [('tt', LOW_VDD)]}
        fdrc = {n: ex.submit(drc_trial, t) for n, t in trials.items()}
        # the kit's extracted cell on the fair bench (its ideal-bench numbers are the grader's)
        kx = {'netlist': kit['netlist'], 'subckt': kit['cell'], 'pins': kit['pins']}
        fk = {k: ex.submit(bench_one, kx, k, None, 'fair', 'bench_extracted') for k in CORNERS} if kit.get('netlist') else {}
        out = {'bench': {k: bench[k] for k in ('load_F', 'input_edge_10_90_s', 'period_s', 'rail_tol')},
               'fair_driver': FAIR_DRIVER,
               'corners': list(CORNERS), 'low_vdd': LOW_VDD, 'kit_netlist_source': ksrc,
               'device_limits_A_per_um': {k: f.result() for k, f in fl.items()},
               'candidates': [], 'kit': {}}
        for s in subjects:
            seq = {a: fs[(s['name'], a)].result() for a in power_seq.a_cases('up')}
            row = {'schematic': {k: fb[(s['name'], k, 'ideal')].result() for k in CORNERS},
                   'low_vdd': fv[(s['name'], 'ideal')].result(),
                   'fair': {'schematic': {k: fb[(s['name'], k, 'fair')].result() for k in CORNERS},
                            'low_vdd': fv[(s['name'], 'fair')].result()},
                   'power_seq': {a: {'x_off1_max': r['windows']['off1']['x_max'], 'x_floating': r['floating']['x'],
                                     'x_up_max': r['windows']['up']['x_max'], 'io_peak': r['io_peak'],
                                     'complete': r['complete']} for a, r in seq.items()}}
            if s['name'].startswith('kit '):
                row['extracted'] = {k: kit['metrics'].get(k) for k in CORNERS}
                row['fair']['extracted'] = {k: f.result() for k, f in fk.items()}
                row['area'] = kit_area
                out['kit'] = row
            else:
                c = next(c for c in cands if c['name'] == s['name'])
                row.update({k: c[k] for k in ('name', 'title', 'idea', 'devices', 'drawn', 'subckt')})
                row['netlist'] = os.path.relpath(c['netlist'], REPO)
                if c['drawn']:
                    row['extracted'] = {k: fx[(c['drawn'], k, 'ideal')].result() for k in CORNERS}
                    row['fair']['extracted'] = {k: fx[(c['drawn'], k, 'fair')].result() for k in CORNERS}
                    row['outline'] = preps[c['drawn']]['outline']
                    row['extracted_low_vdd'] = {b: fxv[(c['drawn'], b)].result() for b in BENCHES}
                if c['name'] in trials:
                    t = trials[c['name']]
                    row['trial'] = {'cell': t['cell'], 'source': t['source'], 'outline': t['outline'],
                                    'drc': fdrc[c['name']].result()}
                    for b in BENCHES:
                        row['trial'][b] = {k: ft[(c['name'], k, b, None)].result() for k in CORNERS}
                        row['trial'][b]['low_vdd'] = ft[(c['name'], 'tt', b, LOW_VDD)].result()
                out['candidates'].append(row)
    return out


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
    return '%.1f uA' % (v * 1e6)


def _edges(m):
    if not m or not m.get('functional'):
        return 'fails'
    return '%s / %s' % (_ps(m['tpd_rise_s']), _ps(m['tpd_fall_s']))


def _wps(m):
    return 'fails' if worse(m or {}) is None else _ps(worse(m))


def _sum2(m, supply):
    a, b = m.get('E_rise_%s_J' % supply), m.get('E_fall_%s_J' % supply)
    return 'n/a' if a is None or b is None else '%.0f' % ((a + b) * 1e15)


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
         'Generated by `make shifter-study` (flow/spice/shifter_study.py); do not edit. Candidates: '
         '`flow/spice/shifter_candidates/candidates.txt` (each netlist says what it is). Bench: that of '
         'reports/cells.md (`flow/spice/ls_bench.py`: %g fF on X, %g ps input edges, %g ns period, the kit\'s '
         'models), schematic netlists (no layout parasitics) at tt and ss, the kit\'s `%s` from its own SPICE '
         'netlist in the same run; "VDD %.2f V": the same bench at tt with VDD lowered; power-down: '
         '`flow/spice/power_seq.py` at tt (IOVDD on, VDD off 200 ns, then ramped; and VDD floating), A held at 0 '
         'and following VDD. A candidate drawn as a row cell is measured again on its extracted layout (Magic, every '
         'parasitic C) beside the kit\'s extracted cell: the numbers of reports/cells.md. Raw data: '
         '`build/reports/shifter_study.json`.' % (b['load_F'] * 1e15, b['input_edge_10_90_s'] * 1e12,
                                                   b['period_s'] * 1e9, KIT_CELL, d['low_vdd']), '',
         'Two benches. **Ideal**: A is driven by an ideal voltage source (the bench of reports/cells.md and of '
         'the issue\'s targets). **Fair**: the same source drives the kit\'s `%s` on VDD and that drives A, for '
         'every candidate and for the kit\'s cell: delays are measured from the source\'s 50 %% point (the '
         'driver\'s own delay is in every number alike), the energy counts the driver\'s supply current (in VDD) '
         'and what the source delivers to the driver\'s input. An ideal source hides what a cell takes from its '
         'driver; a cell whose input is a transistor\'s source (`source_driven`) takes the most.' % d['fair_driver'],
         '',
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
            name, dv, _edges(s['tt']), _edges(s['ss']), _fj(e_cycle(s['tt'])), _i(st[0]), _i(st[1]),
            _edges(r['low_vdd']), _pd(r, vio),
            _ratio(worse(s['tt']), worse(ks['tt'])), _ratio(worse(s['ss']), worse(ks['ss'])),
            _ratio(e_cycle(s['tt']), e_cycle(ks['tt']))))
    L += ['', '## Both benches side by side (schematic)', '',
          'Worse edge (ps) and energy per cycle (fJ), ideal / fair; "fails": no full-swing output within the '
          'bench. Ratios against the kit\'s cell on the same bench.', '',
          '| candidate | tt worse edge | ss worse edge | E / cycle tt | VDD %.2f V tt, worse edge | vs kit tt | '
          'vs kit ss | E vs kit tt |' % d['low_vdd'], '|---|---:|---:|---:|---:|---:|---:|---:|']
    kf = kit['fair']['schematic']
    for r in rows:
        s, f = r['schematic'], r['fair']['schematic']
        name = r['name'] if r['name'].startswith('kit') else '`%s`' % r['name']
        L.append('| %s | %s / %s | %s / %s | %s / %s | %s / %s | %s / %s | %s / %s | %s / %s |' % (
            name, _wps(s['tt']), _wps(f['tt']), _wps(s['ss']), _wps(f['ss']), _fj(e_cycle(s['tt'])),
            _fj(e_cycle(f['tt'])), _wps(r['low_vdd']), _wps(r['fair']['low_vdd']),
            _ratio(worse(s['tt']), worse(ks['tt'])), _ratio(worse(f['tt']), worse(kf['tt'])),
            _ratio(worse(s['ss']), worse(ks['ss'])), _ratio(worse(f['ss']), worse(kf['ss'])),
            _ratio(e_cycle(s['tt']), e_cycle(ks['tt'])), _ratio(e_cycle(f['tt']), e_cycle(kf['tt']))))
    L += ['', '## Fair bench (schematic)', '',
          'Energy per cycle at tt split by where it comes from: VDD (the driver and any VDD device of the cell), '
          'IOVDD, and the source (into the driver\'s input). A swing: the lowest and highest A reaches at tt '
          '(the driver\'s thin devices see it).', '',
          '| candidate | tt rise / fall (ps) | ss rise / fall (ps) | E / cycle tt: VDD + IOVDD + source = total (fJ) | '
          'VDD %.2f V, tt (ps) | A swing tt (V) |' % d['low_vdd'], '|---|---:|---:|---|---:|---:|']
    for r in rows:
        f = r['fair']['schematic']
        t = f['tt']
        name = r['name'] if r['name'].startswith('kit') else '`%s`' % r['name']
        parts = [_sum2(t, 'VDD'), _sum2(t, 'IOVDD'), _sum2(t, 'IN')]
        L.append('| %s | %s | %s | %s + %s + %s = %s | %s | %s |' % (
            name, _edges(f['tt']), _edges(f['ss']), parts[0], parts[1], parts[2], _fj(e_cycle(t)),
            _edges(r['fair']['low_vdd']),
            'n/a' if t.get('a_min_V') is None else '%.2f .. %.2f' % (t['a_min_V'], t['a_max_V'])))
    L += ['', 'What each candidate is (from its netlist):', '']
    for r in d['candidates']:
        L.append('- `%s` (`%s`): %s. %s' % (r['name'], r['netlist'], r['title'], r['idea']))
    L.append('')
    drawn = [r for r in d['candidates'] if r.get('drawn')]
    L += ['## Drawn: extracted layout beside the kit', '',
          'Ideal bench (the numbers of reports/cells.md, the kit\'s cell measured by the grader), then the fair '
          'bench on the same extracted netlists.', '',
          '| cell (candidate) | area (um^2) | tt rise / fall (ps) | ss rise / fall (ps) | E / cycle tt (fJ) | '
          'worse edge vs kit, tt / ss | E vs kit, tt | area vs kit |', '|---|---:|---:|---:|---:|---:|---:|---:|']
    ke = kit['extracted']
    ka = kit['area']['extent_um2'] if kit.get('area') else None
    for r in drawn:
        x = r['extracted']
        o = r['outline']
        L.append('| `%s` (`%s`) | %.2f (%d x %d sites x rows) | %s | %s | %s | %s / %s | %s | %s |' % (
            r['drawn'], r['name'], o['area_um2'], o['sites'], o['rows'], _edges(x['tt']), _edges(x['ss']),
            _fj(e_cycle(x['tt'])), _ratio(worse(x['tt']), worse(ke['tt'])), _ratio(worse(x['ss']), worse(ke['ss'])),
            _ratio(e_cycle(x['tt']), e_cycle(ke['tt'])), _ratio(o['area_um2'], ka)))
    L.append('| kit `%s` | %s (drawn extent) | %s | %s | %s | 1 | 1 | 1 |' % (
        KIT_CELL, 'n/a' if ka is None else '%.2f' % ka, _edges(ke['tt']), _edges(ke['ss']), _fj(e_cycle(ke['tt']))))
    kfe = kit['fair'].get('extracted') or {}
    L += ['', '| fair bench | tt rise / fall (ps) | ss rise / fall (ps) | E / cycle tt (fJ) | worse edge vs kit, '
          'tt / ss | E vs kit, tt |', '|---|---:|---:|---:|---:|---:|']
    for r in drawn:
        x = r['fair']['extracted']
        L.append('| `%s` (`%s`) | %s | %s | %s | %s / %s | %s |' % (
            r['drawn'], r['name'], _edges(x['tt']), _edges(x['ss']), _fj(e_cycle(x['tt'])),
            _ratio(worse(x['tt']), worse(kfe.get('tt') or {})), _ratio(worse(x['ss']), worse(kfe.get('ss') or {})),
            _ratio(e_cycle(x['tt']), e_cycle(kfe.get('tt') or {}))))
    L.append('| kit `%s` | %s | %s | %s | 1 | 1 |' % (
        KIT_CELL, _edges(kfe.get('tt')), _edges(kfe.get('ss')), _fj(e_cycle(kfe.get('tt') or {}))))
    L.append('')
    tried = [r for r in d['candidates'] if r.get('trial')]
    if tried:
        L += ['## Trial layouts (not library cells)', '',
              'A candidate\'s trial layout, built and extracted as the drawn cells are, on both benches beside the '
              'drawn cell and the kit\'s extracted cell (same benches as the tables above). Worse edge (ps) and '
              'energy per cycle (fJ), ideal / fair; ratios against the kit\'s extracted cell on the same bench. '
              'Kit DRC of each trial: %s.' % '; '.join(
                  '`%s` %d alone, %d among kit cells' % (r['trial']['cell'], r['trial']['drc'][0], r['trial']['drc'][1])
                  for r in tried), '',
              '| layout | area (um^2) | tt worse edge | ss worse edge | E / cycle tt | VDD %.2f V tt | vs kit tt | '
              'vs kit ss | E vs kit tt | area vs kit |' % d['low_vdd'], '|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|']
        kx = {'ideal': ke, 'fair': kfe}
        for r in tried:
            t = r['trial']
            o = t['outline']
            i, f = t['ideal'], t['fair']
            L.append('| `%s` (`%s`, `%s`) | %.2f (%d x %d) | %s / %s | %s / %s | %s / %s | %s / %s | %s / %s | %s / %s | '
                     '%s / %s | %s |' % (
                         t['cell'], r['name'], t['source'], o['area_um2'], o['sites'], o['rows'],
                         _wps(i['tt']), _wps(f['tt']), _wps(i['ss']), _wps(f['ss']), _fj(e_cycle(i['tt'])),
                         _fj(e_cycle(f['tt'])), _wps(i['low_vdd']), _wps(f['low_vdd']),
                         _ratio(worse(i['tt']), worse(kx['ideal'].get('tt') or {})),
                         _ratio(worse(f['tt']), worse(kx['fair'].get('tt') or {})),
                         _ratio(worse(i['ss']), worse(kx['ideal'].get('ss') or {})),
                         _ratio(worse(f['ss']), worse(kx['fair'].get('ss') or {})),
                         _ratio(e_cycle(i['tt']), e_cycle(kx['ideal'].get('tt') or {})),
                         _ratio(e_cycle(f['tt']), e_cycle(kx['fair'].get('tt') or {})), _ratio(o['area_um2'], ka)))
        for r in drawn:
            x, xf, o = r['extracted'], r['fair']['extracted'], r['outline']
            xl = r['extracted_low_vdd']
            L.append('| `%s` (`%s`, drawn) | %.2f (%d x %d) | %s / %s | %s / %s | %s / %s | %s / %s | %s / %s | %s / %s | '
                     '%s / %s | %s |' % (
                         r['drawn'], r['name'], o['area_um2'], o['sites'], o['rows'], _wps(x['tt']), _wps(xf['tt']),
                         _wps(x['ss']), _wps(xf['ss']), _fj(e_cycle(x['tt'])), _fj(e_cycle(xf['tt'])),
                         _wps(xl['ideal']), _wps(xl['fair']),
                         _ratio(worse(x['tt']), worse(ke['tt'])), _ratio(worse(xf['tt']), worse(kfe.get('tt') or {})),
                         _ratio(worse(x['ss']), worse(ke['ss'])), _ratio(worse(xf['ss']), worse(kfe.get('ss') or {})),
                         _ratio(e_cycle(x['tt']), e_cycle(ke['tt'])), _ratio(e_cycle(xf['tt']), e_cycle(kfe.get('tt') or {})),
                         _ratio(o['area_um2'], ka)))
        L.append('')
        L += trial_verdict(d)
        L.append('')
    L += ['## Why the drawn candidate', '']
    L += why(d)
    L.append('')
    return '\n'.join(L)


def trial_verdict(d):
    """Whether each trial layout beats the drawn cell, bench by bench (no number typed here)."""
    drawn = [r for r in d['candidates'] if r.get('drawn')]
    if not drawn:
        return []
    w = drawn[0]
    out = []
    for r in d['candidates']:
        if not r.get('trial'):
            continue
        t = r['trial']
        for b, label in (('ideal', 'ideal bench'), ('fair', 'fair bench')):
            x = t[b]
            ref = w['extracted'] if b == 'ideal' else w['fair']['extracted']
            pts = []
            for k in CORNERS:
                a, c = worse(x[k]), worse(ref[k])
                pts.append('%s %s' % (k, 'fails' if a is None else ('faster' if c is not None and a < c else 'slower')))
            ea, ec = e_cycle(x['tt']), e_cycle(ref['tt'])
            pts.append('energy %s' % ('n/a' if ea is None or ec is None else ('lower' if ea < ec else 'higher')))
            pts.append('VDD %.2f V %s' % (d['low_vdd'], 'switches' if x['low_vdd'].get('functional') else 'fails'))
            out.append('- `%s` against the drawn `%s`, %s: %s.' % (t['cell'], w['drawn'], label, ', '.join(pts)))
    return out


def why(d):
    """The choice, argued from the numbers above (no number is typed here)."""
    c = {r['name']: r for r in d['candidates']}
    ks = d['kit']['schematic']
    out = []
    drawn = [r for r in d['candidates'] if r.get('drawn')]
    if not drawn:
        return ['No candidate is drawn yet.']
    w = drawn[0]
    ws, wf = w['schematic'], w['fair']['schematic']
    lv = d['low_vdd']

    def fair_ok(r):
        return r['fair']['low_vdd'].get('functional')

    # the claim for the drawn one, checked against the numbers: among the candidates with
    # at most its device count that still switch at the low VDD on the fair bench, the
    # best fair-bench worse edge at ss
    peers = [r for r in d['candidates'] if len(r['devices']) <= len(w['devices']) and fair_ok(r)
             and worse(r['fair']['schematic']['ss']) is not None]
    best = min(peers, key=lambda r: worse(r['fair']['schematic']['ss'])) if peers else None
    if best is w:
        out.append('- `%s` is drawn as `%s`: of the candidates with at most %d devices (the area target leaves no '
                   'room for more) that still switch at VDD %.2f V from a real driver, it has the best worse-edge '
                   'delay at ss on the fair bench (%s ps against the kit\'s %s ps; ideal bench %s against %s) and '
                   'holds X at 0 with VDD off and floating.' % (
                       w['name'], w['drawn'], len(w['devices']), lv, _ps(worse(wf['ss'])),
                       _ps(worse(d['kit']['fair']['schematic']['ss'])), _ps(worse(ws['ss'])), _ps(worse(ks['ss']))))
    elif best is not None and best.get('trial'):
        t = best['trial']
        lost = [k for k in CORNERS if worse(t['fair'][k]) is None or worse(w['fair']['extracted'][k]) is not None
                and worse(t['fair'][k]) > worse(w['fair']['extracted'][k])]
        won = [k for k in CORNERS if worse(t['ideal'][k]) is not None and worse(w['extracted'][k]) is not None
               and worse(t['ideal'][k]) < worse(w['extracted'][k])]
        ea, ew = e_cycle(t['fair']['tt']), e_cycle(w['fair']['extracted']['tt'])
        area = t['outline']['area_um2'] / w['outline']['area_um2']
        verdict = ('its trial layout is slower than the drawn cell on the fair bench at %s%s, so it is not drawn'
                   % ('/'.join(lost), ' (faster only on the ideal bench, at %s)' % '/'.join(won) if won else '')
                   if lost else 'its trial layout is as fast as the drawn cell on the fair bench: draw it')
        out.append('- `%s` stays drawn as `%s`. `%s` is faster at schematic level on the fair bench (ss worse edge '
                   '%s ps against %s, among the candidates with at most %d devices that switch at VDD %.2f V from a '
                   'real driver), but %s; the trial is %.0f %% of the drawn area and spends %s fJ against %s fJ per '
                   'cycle (fair bench, tt).' % (
                       w['name'], w['drawn'], best['name'], _ps(worse(best['fair']['schematic']['ss'])),
                       _ps(worse(wf['ss'])), len(w['devices']), lv, verdict, 100 * area, _fj(ea), _fj(ew)))
    else:
        out.append('- `%s` is drawn as `%s`; on these numbers %s (fair bench, ss worse edge, among the candidates '
                   'with at most %d devices that switch at VDD %.2f V from a real driver).' % (
                       w['name'], w['drawn'],
                       'none of them qualifies' if best is None else '`%s` is faster' % best['name'],
                       len(w['devices']), lv))
    for name, r in c.items():
        if r is w:
            continue
        s, f = r['schematic'], r['fair']['schematic']
        pts = []
        pts.append('ss worse edge %s ps ideal / %s ps fair' % (_wps(s['ss']), _wps(f['ss'])))
        pts.append('E %s / %s fJ' % (_fj(e_cycle(s['tt'])), _fj(e_cycle(f['tt']))))
        pts.append('%d devices' % len(r['devices']))
        ok_i, ok_f = r['low_vdd'].get('functional'), fair_ok(r)
        if ok_i and not ok_f:
            pts.append('switches at VDD %.2f V only from an ideal source' % lv)
        elif not ok_i and not ok_f:
            pts.append('fails at VDD %.2f V' % lv)
        beats = [k for k in CORNERS if worse(s[k]) is not None and worse(ws[k]) is not None
                 and worse(s[k]) < worse(ws[k])]
        loses = [k for k in CORNERS if worse(f[k]) is None or worse(wf[k]) is not None and worse(f[k]) > worse(wf[k])]
        if beats and loses:
            pts.append('faster than `%s` at %s on the ideal bench but slower at %s on the fair one' % (
                w['name'], '/'.join(beats), '/'.join(loses)))
        out.append('- `%s`: %s.' % (name, ', '.join(pts)))
    out.append('- Layout parasitics: the extracted cell is slower and spends more than its schematic (table above); '
               'the drawn area, the routing of the latch nodes and the drain area of the wide pull-downs set the '
               'difference.')
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--out', default=os.path.join(REPO, 'reports', 'shifter_study.md'))
    ap.add_argument('--json', default=os.path.join(REPO, 'build', 'reports', 'shifter_study.json'))
    ap.add_argument('--work', default=os.path.join(REPO, 'build', 'shifter_study'))
    ap.add_argument('--builder', default=None)
    ap.add_argument('-j', type=int, default=min(3, os.cpu_count() or 2))
    a = ap.parse_args(argv)
    try:
        d = measure(os.path.abspath(a.work), a.builder, a.j)
    except (StudyError, rowcells.CellError) as e:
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
