"""studies.py - the VDDL sweep and the Monte Carlo spread of a level shifter (issue 10).

Both studies run ls_bench.py's bench unchanged (the bench of reports/labs.md: sources,
load, input edges, period, measurements and the `functional` verdict); only the supply
VDD (sweep) or the transistor models (Monte Carlo) differ. Conditions come from the one
corner registry, ls_bench.CORNERS (temperature and IOVDD per corner).

VDDL sweep  (sweep(), min_vdd())
    VDD from 1.20 V down in 50 mV steps to a floor (default 0.50 V) at a corner's IOVDD and
    temperature; every point is simulated (none is skipped after the first failure).
    The minimum working VDD is the lowest VDD such that the cell is `functional` (switches
    on both edges within a quarter period and reaches both rails within rail_tol) at it
    and at every step above it down from 1.20 V. Steps are whole millivolts (no float
    drift in the grid).

Monte Carlo  (stat_lib(), mc_run(), mc_runs())
    The kit's statistical corner: the section mos_tt_stat of cornerMOSlv.lib and
    cornerMOShv.lib (global process spread: gauss() of the *_norm parameters, from
    sg13g2_mos{lv,hv}_stat.lib) with the kit's mismatch models (the includes of the kit's
    mos_tt_mismatch section: sg13g2_mos{lv,hv}_mismatch.lib, *_mod_mismatch.lib, which give
    every device instance its own agauss() of W, L, delvto and factuo) in place of the
    plain device models. The section is written at run time from the kit's own files into
    build/ (<work>/models/cornerMOS{lv,hv}_stat_mismatch.lib, `.LIB mos_tt_stat_mismatch`):
    its parameter lines and *_stat.lib include are the kit's mos_tt_stat, its device
    includes the kit's mos_tt_mismatch; nothing of the kit is copied into the repository.
    The deck is ls_bench.build_deck's, with its two `.lib ... cornerMOS{lv,hv}.lib mos_tt`
    lines replaced by these and `.option seed=N`: ngspice draws every gauss/agauss from
    that seed when it reads the deck, so a run regenerates exactly from its seed.
    Seeds: seed0 + run index (seed0 fixed per study, default 1000). Runs go in parallel
    (processes, one ngspice each). ngspice's own exit status is kept: a run whose
    simulator failed is counted apart from a run whose cell failed.

Subjects (subjects()): the five lab references (grader cache: built, DRC/LVS clean,
Magic extraction with parasitic C), every row cell (rowcells.py: build, Magic extraction
with parasitic C) and the kit's sg13g2_LevelUp (grader/kitcell.py). The lab references and
the kit's cell come as data from the grader (`python3 -m grader.subjects --json FILE`,
load_measured()). Lab references on their lab's bench, row cells and the kit's cell on
rowcells.KIT_LAB's bench (as cells_report.py).
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..'))
os.environ.setdefault('OMP_WAIT_POLICY', 'passive')

from flow.spice import ls_bench  # noqa: E402
from measure.metrics import e_cycle, static_worst  # noqa: E402,F401  (studies.e_cycle as before)

TOP_MV = 1200          # sweep start (mV)
STEP_MV = 50           # sweep step (mV)
FLOOR_MV = 500         # sweep floor (mV)
SEED0 = 1000           # first Monte Carlo seed
STAT_SECTION = 'mos_tt_stat_mismatch'
BENCH_KEYS = ('load_F', 'input_edge_10_90_s', 'period_s', 'rail_tol')


class StudyError(Exception):
    pass


# ------------------------------------------------------------------ results of one run
def point(m):
    """The few numbers a study keeps of one bench run."""
    return {'vdd': m['VDD'], 'iovdd': m['IOVDD'], 'temp_C': m['temp_C'], 'functional': bool(m['functional']),
            'rails_ok': bool(m['rails_ok']), 'tpd_rise_s': m.get('tpd_rise_s'), 'tpd_fall_s': m.get('tpd_fall_s'),
            'E_cycle_J': e_cycle(m), 'I_static_A': static_worst(m), 'ngspice_rc': m.get('ngspice_rc'),
            'vx_tran': m.get('vx_tran'), 'deck': m.get('deck')}


# ------------------------------------------------------------------ subjects
def subject(name, netlist, subckt=None, pins=None, ties=None, inverting=False, shift='up', bench=None,
            kind='cell'):
    b = {k: bench[k] for k in BENCH_KEYS} if bench else {'load_F': 10e-15, 'input_edge_10_90_s': 50e-12,
                                                          'period_s': 20e-9, 'rail_tol': 0.05}
    return {'name': name, 'subckt': subckt or name, 'netlist': netlist, 'pins': pins, 'ties': ties or {},
            'inverting': inverting, 'shift': shift, 'bench': b, 'kind': kind}


def row_subject(cell, work, builder=None):
    from flow.spice import rowcells
    _, bench = rowcells.kit_bench()
    p = rowcells.prepare(cell, os.path.join(work, 'cells'), builder)
    return subject(cell, p['netlist'], cell, None, rowcells.ties_for(p, False), False, p['shift'], bench, 'row')


def load_measured(path):
    """What `python3 -m grader.subjects --json PATH` wrote: the lab references and the kit's
    cell as the grader measured them (this layer never imports the grader)."""
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        raise StudyError('cannot read the grader\'s subjects %s (written by `python3 -m grader.subjects --json %s`): %s'
                         % (path, path, e))
    if not isinstance(data, dict) or not isinstance(data.get('subjects'), list):
        raise StudyError('%s: no "subjects" list: not written by `python3 -m grader.subjects`' % path)
    return data


def subjects(work, builder=None, only=None, measured=None):
    """Every lab reference, every row cell, the kit's LevelUp: (list, errors {name: why}).
    The lab references and the kit's cell are measured's (load_measured), each either a
    subject() dict or {kind, name, lab, error}; the row cells are built and extracted here.
    only: a set of cell or lab names (the kit's cell by its name or 'kit'); None for all."""
    from flow.spice import rowcells
    given = (measured or {}).get('subjects', [])
    jobs = [('lab', e.get('lab'), e['name'], e) for e in given if e.get('kind') == 'lab']
    # the 1.2 V / 3.3 V cells; the wide-range (VDDL) cells have their own study (widerange_study.py)
    jobs += [('row', c, c, None) for c in rowcells.cells(shifts=rowcells.IO_SHIFTS)]
    jobs += [('kit', None, e['name'], e) for e in given if e.get('kind') == 'kit']
    out, errors = [], {}
    for kind, n, cell, e in jobs:
        if only and not ({cell, n} & set(only) or (kind == 'kit' and 'kit' in only)):
            continue
        if e is not None and e.get('error'):
            errors[cell] = e['error']
            continue
        try:
            s = e if e is not None else row_subject(n, work, builder)
        except Exception as ex:  # noqa: BLE001  one subject that cannot be prepared is reported, not fatal
            errors[cell] = '%s: %s' % (type(ex).__name__, ex)
            continue
        out.append(s)
    return out, errors


# ------------------------------------------------------------------ one bench run
def bench(s, corner, vdd, build_dir, tag, timeout=600):
    b = s['bench']
    return ls_bench.run_bench(s['netlist'], s['subckt'], corner, pins=s['pins'], ties=s['ties'], load=b['load_F'],
                              edge1090=b['input_edge_10_90_s'], period=b['period_s'], build_dir=build_dir,
                              rail_tol=b['rail_tol'], inverting=s['inverting'], tag=tag, vdd=vdd, timeout=timeout,
                              shift=s['shift'])


# ------------------------------------------------------------------ VDDL sweep
def grid_mv(top=TOP_MV, step=STEP_MV, floor=FLOOR_MV):
    return list(range(top, floor - 1, -step))


def sweep(s, corner, work, grid=None, jobs=None, executor=None):
    """Every point of the grid at the corner's temperature and IOVDD: [point, ...] from the top down."""
    if corner not in ls_bench.CORNERS:
        raise StudyError('corner %s not in ls_bench.CORNERS' % corner)
    grid = grid or grid_mv()
    d = os.path.join(work, 'sweep')

    def one(mv):
        m = bench(s, corner, mv / 1000.0, d, '%s_%s_%04dmV' % (s['name'], corner, mv))
        p = point(m)
        p['mV'] = mv
        return p

    if executor is not None:
        futs = [executor.submit(one, mv) for mv in grid]
        return [f.result() for f in futs]
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 2) as ex:
        return list(ex.map(one, grid))


def min_vdd(points):
    """(lowest working mV reached from the top without a failure, or None when the top
    fails; the mV of the first failing step below it, or None when none fails)."""
    pts = sorted(points, key=lambda p: -p['mV'])
    last = None
    for p in pts:
        if not p['functional']:
            return last, p['mV']
        last = p['mV']
    return last, None


# ------------------------------------------------------------------ Monte Carlo models
def _sections(text):
    """{name: [lines]} of the .LIB sections of a kit corner file."""
    out, cur = {}, None
    for line in text.splitlines():
        s = line.strip()
        m = re.match(r'^\.lib\s+(\S+)\s*$', s, re.I)
        if m and cur is None:
            cur = m.group(1)
            out[cur] = []
            continue
        if re.match(r'^\.endl\b', s, re.I):
            cur = None
            continue
        if cur is not None:
            out[cur].append(line)
    return out


def _include(line):
    m = re.match(r'^\s*\.include\s+(\S+)', line, re.I)
    return m.group(1) if m else None


def stat_lib(kind, out_dir, mismatch=True):
    """Write <out_dir>/cornerMOS<kind>_stat_mismatch.lib from the kit's cornerMOS<kind>.lib
    (see the module doc) and return its path. kind: 'lv' or 'hv'."""
    mdl = os.path.join(ls_bench.kit_dir(), 'libs.tech', 'ngspice', 'models')
    src = os.path.join(mdl, 'cornerMOS%s.lib' % kind)
    secs = _sections(open(src).read())
    if 'mos_tt_stat' not in secs or 'mos_tt_mismatch' not in secs:
        raise StudyError('%s has no mos_tt_stat / mos_tt_mismatch section' % src)
    stat = secs['mos_tt_stat']
    params = [l for l in stat if _include(l) is None and l.strip() and not l.strip().startswith('*')]
    stat_inc = [_include(l) for l in stat if _include(l) and _include(l).endswith('_stat.lib')]
    dev_inc = [_include(l) for l in (secs['mos_tt_mismatch'] if mismatch else stat)
               if _include(l) and not _include(l).endswith('_stat.lib')]
    if not params or len(stat_inc) != 1 or not dev_inc:
        raise StudyError('%s: mos_tt_stat / mos_tt_mismatch not as expected (params %d, stat includes %s, '
                         'device includes %s)' % (src, len(params), stat_inc, dev_inc))
    os.makedirs(out_dir, exist_ok=True)
    name = 'cornerMOS%s_stat%s.lib' % (kind, '_mismatch' if mismatch else '')
    path = os.path.join(out_dir, name)
    L = ['* generated by measure/studies.py from %s at run time (never committed):' % src,
         '* the parameters and statistics of its section mos_tt_stat, with the device models of its',
         '* section mos_tt_mismatch%s.' % ('' if mismatch else ' (here: without mismatch, mos_tt_stat as it is)'),
         '.LIB %s' % STAT_SECTION]
    L += params
    L += ['  .include %s' % os.path.join(mdl, f) for f in stat_inc + dev_inc]
    L += ['.ENDL %s' % STAT_SECTION, '']
    tmp = path + '.%d.tmp' % os.getpid()
    with open(tmp, 'w') as f:
        f.write('\n'.join(L))
    os.replace(tmp, path)
    return path


def swap_models(deck, libs):
    """ls_bench's deck with its mos_tt lines replaced by the statistical section."""
    out, done = [], set()
    for line in deck.splitlines():
        m = re.match(r'^\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+mos_tt\s*$', line.strip())
        if m:
            out.append('.lib %s %s' % (libs[m.group(1)], STAT_SECTION))
            done.add(m.group(1))
            continue
        out.append(line)
    if done != {'lv', 'hv'}:
        raise StudyError('the bench deck has no `.lib cornerMOSlv/hv.lib mos_tt` line to replace (found %s)'
                         % sorted(done))
    return '\n'.join(out) + '\n'


# Worker side: each process of the Monte Carlo pool runs ls_bench.run_bench with its deck
# builder wrapped (the bench, the result parsing and the verdict stay ls_bench's own).
_MC = {}


def _mc_init(libs):
    _MC['libs'] = libs
    orig = ls_bench.build_deck

    def build_deck_stat(*args, **kwargs):
        deck, times = orig(*args, **kwargs)
        return swap_models(deck, _MC['libs']), times

    ls_bench.build_deck = build_deck_stat


def _mc_one(s, vdd, seed, build_dir, tag, keep):
    m = ls_bench.run_bench(s['netlist'], s['subckt'], 'tt', pins=s['pins'], ties=s['ties'], load=s['bench']['load_F'],
                           edge1090=s['bench']['input_edge_10_90_s'], period=s['bench']['period_s'],
                           build_dir=build_dir, rail_tol=s['bench']['rail_tol'], inverting=s['inverting'], tag=tag,
                           vdd=vdd, shift=s['shift'], extra_lines=('.option seed=%d' % seed,))
    p = point(m)
    p['seed'] = seed
    with open(m['deck']) as f:
        deck = f.read()
    p['stat_models'] = STAT_SECTION in deck and ('.option seed=%d' % seed) in deck
    if not keep:
        shutil.rmtree(os.path.join(build_dir, tag), ignore_errors=True)
        p['deck'] = None
    return p


def mc_runs(s, vdd, n, work, seed0=SEED0, jobs=None, mismatch=True, keep=False, pool=None, libs=None):
    """n runs of subject s at tt conditions with VDD = vdd and the statistical models.
    Returns [point + seed, ...] in seed order. `pool`: a pool made by mc_pool() (reused)."""
    own = pool is None
    if own:
        libs = libs or {k: stat_lib(k, os.path.join(work, 'models'), mismatch) for k in ('lv', 'hv')}
        pool = mc_pool(libs, jobs)
    d = os.path.join(work, 'mc')
    try:
        futs = [pool.submit(_mc_one, s, vdd, seed0 + i, d, '%s_%04dmV_s%d' % (s['name'], round(vdd * 1000), seed0 + i),
                            keep) for i in range(n)]
        return [f.result() for f in futs]
    finally:
        if own:
            pool.shutdown()


def mc_pool(libs, jobs=None):
    return ProcessPoolExecutor(max_workers=jobs or os.cpu_count() or 2, initializer=_mc_init, initargs=(libs,))


def stats(values):
    v = [x for x in values if x is not None]
    if not v:
        return {'n': 0, 'mean': None, 'sigma': None, 'min': None, 'max': None}
    mu = sum(v) / len(v)
    sd = math.sqrt(sum((x - mu) ** 2 for x in v) / (len(v) - 1)) if len(v) > 1 else 0.0
    return {'n': len(v), 'mean': mu, 'sigma': sd, 'min': min(v), 'max': max(v)}


def mc_summary(points):
    ok = [p for p in points if p['functional']]
    return {'runs': len(points), 'failed': len(points) - len(ok),
            'sim_errors': sum(1 for p in points if p.get('ngspice_rc') not in (0, None)),
            'tpd_rise': stats([p['tpd_rise_s'] for p in ok]), 'tpd_fall': stats([p['tpd_fall_s'] for p in ok]),
            'all_stat_models': all(p.get('stat_models') for p in points)}


def mc_low_mv(min_mv, step=STEP_MV, top=TOP_MV):
    """The lower VDD of the Monte Carlo study: one sweep step above the cell's minimum
    working VDD at tt (the minimum itself is the edge, where nominal already barely works)."""
    if min_mv is None:
        return None
    return min(min_mv + step, top)


# ------------------------------------------------------------------ damage (tests)
def weaken_pulldowns(netlist, subckt, out, factor=0.25):
    """A copy of an extracted netlist with the latch's pull-downs weakened: every thick-oxide
    NMOS with its source (or drain) on VSS whose other diffusion is the drain of a
    cross-coupled thick-oxide PMOS (gate on the drain of the other PMOS of the pair) gets
    W x factor (and its ad/as/pd/ps left as extracted). Returns (path, [device names])."""
    lines = ls_bench.read_logical_lines(netlist)
    dev = []
    for i, l in enumerate(lines):
        t = l.split()
        if t[0][0] in 'Xx' and len(t) >= 6 and t[5].startswith('sg13_'):
            dev.append((i, t[0], t[1:5], t[5]))
    pdr = {}
    for _, n, (d, g, s, b), mdl in dev:
        if mdl == 'sg13_hv_pmos':
            pdr.setdefault(d, []).append(g)
            pdr.setdefault(s, []).append(g)
    latch = set()
    for node, gates in pdr.items():
        for g in gates:
            if node in pdr.get(g, []) and node != g:   # PMOS on node gated by g, PMOS on g gated by node
                latch.add(node)
    vss = {'VSS', 'vss', '0', 'gnd', 'GND', 'sub!'}
    hit = []
    for i, n, (d, g, s, b), mdl in dev:
        if mdl == 'sg13_hv_nmos' and ((s in vss and d in latch) or (d in vss and s in latch)):
            t = lines[i].split()
            for k, tok in enumerate(t):
                m = re.match(r'^(w)=([0-9.eE+-]+)([a-zA-Z]*)$', tok, re.I)
                if m:
                    t[k] = 'w=%s' % _scaled(m.group(2), m.group(3), factor)
            lines[i] = ' '.join(t)
            hit.append(n)
    if not hit:
        raise StudyError('%s: no latch pull-down found to weaken' % netlist)
    with open(out, 'w') as f:
        f.write('\n'.join(lines) + '\n.end\n')
    return out, hit


def _scaled(num, unit, factor):
    scale = {'': 1, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'm': 1e-3}[unit.lower()]
    return '%.6g' % (float(num) * scale * factor)
