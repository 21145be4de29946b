"""Shared glue of the library views (issues 5 and 8): where things are, the cells,
their pins, the Verilog model's truth table, the extracted netlist, and ngspice runs.

Cells: the lab slices (labs/*/CELL.symlay, template slice80) and the standard-cell
row cells (cells/*/CELL.symlay, template row), both found by globbing.

Runs on /usr/bin/python3 (klayout.db is imported only where a check needs it).
Data goes one way:

    {labs,cells}/*/CELL.symlay --apstep-views--> BUILD/CELL/CELL.lef, CELL.pins.json, CELL.gds
    CELL.gds --Magic (flow/magic/extract.py, parasitic C)--> BUILD/CELL/ext/CELL.spice
    {labs,cells}/*/CELL.v --iverilog--> truth table (function, arcs, unateness)
    extracted netlist + truth table --ngspice--> views/lib/CELL_CORNER.lib
"""
import itertools
import json
import os
import re
import shutil
import subprocess
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
from flow import kit  # noqa: E402
from flow.spice import ls_bench  # noqa: E402
from flow.magic import extract as magic_extract  # noqa: E402

VIEWS_DIR = os.path.join(REPO, 'views')
# ngspice runs its OpenMP threads busy-waiting; on a loaded 2-core CI machine a spinning
# thread that lost its core slows a run down by ten times and more. Sleep instead (this
# also reaches flow/spice/ls_bench.py, which passes our environment on).
os.environ.setdefault('OMP_WAIT_POLICY', 'passive')
# The corners the committed Liberty covers, every cell; their conditions (temperature,
# VDD, IOVDD) are ls_bench.CORNERS, the one table of them.
CORNERS = ls_bench.SIGNOFF_CORNERS
SUPPLY_OF_TRACK = {'in': 'VDD'}    # slices: 1.2 V input track; every other track is 3.3 V (IOVDD)
# Row cells: each signal port of the Verilog model says the supply it swings to,
#   (* apstep_signal_level = "VDD" *) input wire A,
SIGNAL_LEVEL_RE = re.compile(r'\(\*\s*apstep_signal_level\s*=\s*"(\w+)"\s*\*\)\s*(?:input|output|inout)\s+'
                             r'(?:wire\s+)?(\w+)')


class ViewsError(Exception):
    pass


def kit_dir():
    return ls_bench.kit_dir()


CELL_DIRS = ('labs', 'cells')     # labs/LAB/CELL.symlay (slices), cells/CELL/CELL.symlay (row cells)


def cells(family=None):
    """{cell: symlay path} of every lab slice and every row cell (family 'labs' or
    'cells' for one of them), sorted by cell name."""
    out = {}
    for top in CELL_DIRS:
        if family and top != family:
            continue
        base = os.path.join(REPO, top)
        for sub in sorted(os.listdir(base)) if os.path.isdir(base) else []:
            d = os.path.join(base, sub)
            if not os.path.isdir(d):
                continue
            for f in sorted(os.listdir(d)):
                if f.endswith('.symlay'):
                    out[f[:-len('.symlay')]] = os.path.join(d, f)
    return dict(sorted(out.items()))


def verilog_of(cell):
    src = cells().get(cell)
    if not src:
        raise ViewsError('no source for cell %s' % cell)
    v = os.path.splitext(src)[0] + '.v'
    if not os.path.isfile(v):
        raise ViewsError('no Verilog model %s' % v)
    return v


def default_tool():
    for b in (os.environ.get('APSTEP_VIEWS_TOOL'), os.path.join(REPO, 'build', 'cmake', 'apstep-views')):
        if b and os.path.isfile(b):
            return b
    raise ViewsError('apstep-views not found: build it (make tools) or pass --tool')


# --------------------------------------------------------------------------- build
def build_views(cell, tool, out_dir):
    """apstep-views: LEF, pins JSON and GDS of `cell` in out_dir. Returns the paths."""
    src = cells()[cell]
    os.makedirs(out_dir, exist_ok=True)
    p = {'lef': os.path.join(out_dir, cell + '.lef'),
         'pins': os.path.join(out_dir, cell + '.pins.json'),
         'gds': os.path.join(out_dir, cell + '.gds')}
    r = subprocess.run([tool, src, '--templates', os.path.join(REPO, 'templates'), '--lef', p['lef'],
                        '--pins-json', p['pins'], '--gds', p['gds']], capture_output=True, text=True)
    if r.returncode != 0:
        raise ViewsError('apstep-views failed on %s:\n%s' % (src, r.stdout + r.stderr))
    return p


def extract_netlist(cell, gds, out_dir):
    """Magic extraction with parasitic capacitors (the netlist the Liberty is made from),
    put in canonical order (see canonical_netlist); returns the canonical file."""
    try:
        raw = magic_extract.extract(gds, cell, out_dir, parasitics=True)
    except magic_extract.ExtractError as e:
        raise ViewsError(str(e))
    return canonical_netlist(raw, os.path.join(out_dir, cell + '.sim.spice'))


def canonical_netlist(src, dst):
    """Magic writes the same devices and capacitors in an order that changes from run to
    run (and names the capacitors by that order). ngspice sums the matrix in element
    order, so the last bits of a result, and now and then a printed digit, followed.
    Here every element line of a subckt is sorted (a capacitor's two nodes in name order
    first) and renumbered: the same layout gives the same file, byte for byte."""
    out, body = [], []

    def flush():
        xs, cs, other = [], [], []
        for t in body:
            tok = t.split()
            kind = tok[0][0].upper()
            if kind == 'C' and len(tok) >= 4:
                a, b = sorted(tok[1:3])
                cs.append(' '.join([a, b] + tok[3:]))
            elif kind == 'X':
                xs.append(' '.join(tok[1:]))
            else:
                other.append(t)
        out.extend('X%d %s' % (i, t) for i, t in enumerate(sorted(xs)))
        out.extend('C%d %s' % (i, t) for i, t in enumerate(sorted(cs)))
        out.extend(sorted(other))
        body.clear()

    inside = False
    for line in ls_bench.read_logical_lines(src):
        low = line.lower()
        if low.startswith('.subckt'):
            inside = True
            out.append(line)
        elif low.startswith('.ends'):
            flush()
            inside = False
            out.append(line)
        elif inside:
            body.append(line)
        else:
            out.append(line)
    with open(dst, 'w') as f:
        f.write('* %s, elements sorted by flow/views/common.py canonical_netlist\n' % os.path.basename(src))
        f.write('\n'.join(out) + '\n')
    return dst


def prepare(cell, tool, build):
    """Build the views and extract: returns dict(lef, pins, gds, netlist, pin_info)."""
    d = os.path.join(build, cell)
    p = build_views(cell, tool, d)
    p['netlist'] = extract_netlist(cell, p['gds'], os.path.join(d, 'ext'))
    p['pin_info'] = load_pins(p['pins'])
    return p


def load_pins(path):
    """The pins JSON of apstep-views, each signal pin with its 'supply' (the level it
    swings to: 'VDD' or 'IOVDD'): a slice's from its track, a row cell's from the
    apstep_signal_level attributes of its Verilog model."""
    with open(path) as f:
        j = json.load(f)
    levels = signal_levels(j['cell']) if is_row(j) else {}
    for pin in j['pins']:
        if pin['use'] != 'SIGNAL':
            continue
        if is_row(j):
            if pin['name'] not in levels:
                raise ViewsError('%s: the Verilog model gives no apstep_signal_level for %s' % (j['cell'], pin['name']))
            pin['supply'] = levels[pin['name']]
        else:
            pin['supply'] = SUPPLY_OF_TRACK.get(pin['track'], 'IOVDD')
    return j


def is_row(pin_info):
    """A standard-cell row cell (LEF CLASS CORE on a site), not a lab slice."""
    return pin_info.get('class') == 'CORE'


def signal_levels(cell):
    """{port: 'VDD'|'IOVDD'} from the model's (* apstep_signal_level = "..." *) attributes."""
    with open(verilog_of(cell)) as f:
        text = f.read()
    from flow import kit
    known = set()
    for p in kit.operating_points(cell):
        known |= set(p['supplies'])
    out = {}
    for lvl, port in SIGNAL_LEVEL_RE.findall(text):
        if lvl not in known:
            raise ViewsError('%s: apstep_signal_level of %s is %s, a supply with no voltage at the cell\'s '
                             'operating points (flow/corners.json: %s)' % (cell, port, lvl, ', '.join(sorted(known))))
        out[port] = lvl
    return out


def supply_pins(pin_info):
    """The cell's supply pins in pin order (['VDD', 'IOVDD', 'VSS'], a down-shifter
    ['VDD', 'VSS'])."""
    return [p['name'] for p in pin_info['pins'] if p['use'] != 'SIGNAL']


def power_pins(pin_info):
    return [p['name'] for p in pin_info['pins'] if p['use'] == 'POWER']


def level_of(pin_info, pin):
    for p in pin_info['pins']:
        if p['name'] == pin:
            return p['supply']
    raise ViewsError('no pin %s' % pin)


def signal_pins(pin_info, direction):
    return [p['name'] for p in pin_info['pins'] if p['use'] == 'SIGNAL' and p['direction'] == direction]


# --------------------------------------------------------------------------- Verilog
def run_iverilog(verilog, top, inputs, outputs, vectors, power=False, supplies=None, work=None,
                 power_define='APSTEP_POWER_PINS'):
    """Simulates the model over `vectors` (tuples of 0/1 for `inputs`, or dicts with
    supplies too) and returns a list of dicts {output: '0'|'1'|'x'|'z'}."""
    work = os.path.abspath(work or tempfile.mkdtemp(prefix='apstep_views_iv_'))
    os.makedirs(work, exist_ok=True)
    sup = list(supplies or [])
    regs = inputs + (sup if power else [])
    L = ['`timescale 1ns / 1ps', 'module tb;']
    L += ['  reg %s;' % r for r in regs]
    L += ['  wire %s;' % o for o in outputs]
    conns = ['.%s(%s)' % (n, n) for n in inputs + outputs + (sup if power else [])]
    L.append('  %s dut (%s);' % (top, ', '.join(conns)))
    L.append('  initial begin')
    for v in vectors:
        vals = v if isinstance(v, dict) else dict(zip(inputs, v))
        for r in regs:
            L.append("    %s = 1'b%s;" % (r, vals.get(r, 1 if r != 'VSS' else 0)))
        L.append('    #10;')
        L.append('    $display("OUT %s", %s);' % (' '.join(['%b'] * len(outputs)), ', '.join(outputs)))
    L += ['    $finish;', '  end', 'endmodule']
    tb = os.path.join(work, 'tb.v')
    with open(tb, 'w') as f:
        f.write('\n'.join(L) + '\n')
    exe = os.path.join(work, 'tb.vvp')
    cmd = ['iverilog', '-g2005', '-o', exe] + (['-D' + power_define] if power else []) + [tb, verilog]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise ViewsError('iverilog failed on %s:\n%s' % (verilog, r.stdout + r.stderr))
    r = subprocess.run(['vvp', '-n', exe], capture_output=True, text=True, cwd=work)
    outs = []
    for line in r.stdout.splitlines():
        if line.startswith('OUT '):
            outs.append(dict(zip(outputs, line.split()[1:])))
    if r.returncode != 0 or len(outs) != len(vectors):
        raise ViewsError('vvp gave %d of %d results for %s:\n%s' % (len(outs), len(vectors), verilog,
                                                                      r.stdout + r.stderr))
    return outs


def truth_table(cell, pin_info, work=None):
    """The model's function: {'inputs', 'outputs', 'rows': [(vector, {out: '0'/'1'})]}."""
    ins = signal_pins(pin_info, 'INPUT')
    outs = signal_pins(pin_info, 'OUTPUT')
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    res = run_iverilog(verilog_of(cell), cell, ins, outs, vecs, work=work)
    for v, r in zip(vecs, res):
        for o in outs:
            if r[o] not in '01':
                raise ViewsError('%s model gives %s=%s for %s' % (cell, o, r[o], dict(zip(ins, v))))
    return {'inputs': ins, 'outputs': outs, 'rows': list(zip(vecs, res))}


def function_string(tt, out):
    """Liberty function: an input's name when the output equals it, else a sum of
    minterms ("A & !ISO")."""
    ins = tt['inputs']
    ones = [v for v, r in tt['rows'] if r[out] == '1']
    for i, n in enumerate(ins):
        if all((v[i] == 1) == (r[out] == '1') for v, r in tt['rows']):
            return n
    if not ones:
        return '0'
    if len(ones) == len(tt['rows']):
        return '1'
    terms = [' & '.join(n if b else '!' + n for n, b in zip(ins, v)) for v in ones]
    return ' | '.join('(%s)' % t if len(ones) > 1 else t for t in terms)


def arcs(tt):
    """Timing arcs: for each (input, output) the unateness and the first (in input
    order) assignment of the other inputs that makes the output follow the input."""
    ins = tt['inputs']
    table = {v: r for v, r in tt['rows']}
    out = []
    for o in tt['outputs']:
        for i, p in enumerate(ins):
            senses, side = set(), None
            for v in tt['rows']:
                vec = v[0]
                if vec[i] != 0:
                    continue
                hi = vec[:i] + (1,) + vec[i + 1:]
                a, b = table[vec][o], table[hi][o]
                if a != b:
                    s = 'positive_unate' if b == '1' else 'negative_unate'
                    senses.add(s)
                    if side is None:
                        side = {n: vec[k] for k, n in enumerate(ins) if k != i}
            if not senses:
                continue
            if len(senses) > 1:
                raise ViewsError('arc %s -> %s is not unate; the characterizer handles unate arcs only' % (p, o))
            out.append({'from': p, 'to': o, 'sense': senses.pop(), 'side': side})
    return out


# --------------------------------------------------------------------------- ngspice
def corner_conditions(corner):
    """A bench corner (tt, ss, ff) or a kit corner by name: temp, process, vdd, iovdd and
    supplies {VDD, IOVDD} (a cell's own operating points: characterize.conditions)."""
    if corner not in ls_bench.CORNERS:
        raise ViewsError('unknown corner %s' % corner)
    c = dict(ls_bench.CORNERS[corner])
    c['supplies'] = {'VDD': c['vdd'], 'IOVDD': c['iovdd']}
    c.setdefault('op', corner)
    return c


def model_lines(process):
    """The kit's model sections of a process corner (tt, ss, ff, sf, fs: mos_<process>)."""
    corner = process
    mdl = os.path.join(kit_dir(), 'libs.tech', 'ngspice', 'models')
    return ['.lib %s/cornerMOSlv.lib mos_%s' % (mdl, corner),
            '.lib %s/cornerMOShv.lib mos_%s' % (mdl, corner),
            '.lib %s/cornerRES.lib res_typ' % mdl]


def dut_line(netlist, subckt, node_of):
    """XDUT line with the netlist's own port order; node_of maps port name -> node."""
    name, ports = ls_bench.subckt_ports(netlist, subckt)
    nodes = []
    for p in ports:
        n = node_of.get(p) or node_of.get(p.upper())
        if n is None:
            if ls_bench.SUB_RE.match(p):
                n = 'vss'
            else:
                raise ViewsError('port %s of %s has no node' % (p, subckt))
        nodes.append(n)
    return 'XDUT %s %s' % (' '.join(nodes), name)


def run_deck(run_dir, deck_text, netlist, timeout=600):
    """Writes the deck beside a copy of the netlist and the kit's .spiceinit, runs
    ngspice -b, returns the RESULT values (dict) and the log text."""
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(kit_dir(), 'libs.tech', 'ngspice', '.spiceinit')) as f:
        init = f.read()
    # ngspice evaluates the OSDI models on OpenMP threads (2 unless told); the order of
    # the threads' sums changes the last bits of a result from run to run. One thread
    # makes every run the same, so the Liberty regenerates byte for byte.
    with open(os.path.join(run_dir, '.spiceinit'), 'w') as f:
        f.write(init.rstrip('\n') + '\n\n* apstep: deterministic results (one OpenMP thread)\nset num_threads=1\n')
    ls_bench.copy_netlist(netlist, os.path.join(run_dir, 'dut.spice'))
    with open(os.path.join(run_dir, 'deck.sp'), 'w') as f:
        f.write(deck_text)
    env = dict(os.environ)
    env = kit.tool_env(env)
    env['OMP_NUM_THREADS'] = '1'
    p = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=run_dir, env=env, capture_output=True, text=True,
                       timeout=timeout)
    log = p.stdout + '\n' + p.stderr
    with open(os.path.join(run_dir, 'ngspice.log'), 'w') as f:
        f.write(log)
    res = ls_bench.parse_results(log)
    if p.returncode != 0 and not res:
        raise ViewsError('ngspice failed in %s:\n%s' % (run_dir, '\n'.join(log.splitlines()[-20:])))
    return res, log


def node(pin):
    return 'n_' + pin.lower()


# --------------------------------------------------------------------------- kit layers
def kit_layers():
    """{'Metal2.pin': (10, 2), 'Activ': (1, 0), ...} from the kit's sg13g2.lyp
    ('X.drawing' is also given as 'X')."""
    import xml.etree.ElementTree as ET
    path = os.path.join(kit_dir(), 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp')
    out = {}
    for props in ET.parse(path).getroot().iter('properties'):
        name, src = props.findtext('name'), props.findtext('source')
        if not name or not src:
            continue
        m = re.match(r'^\s*(\d+)/(\d+)', src)
        if not m:
            continue
        key = (int(m.group(1)), int(m.group(2)))
        out.setdefault(name, key)
        if name.endswith('.drawing'):
            out.setdefault(name[:-len('.drawing')], key)
    return out


def tech_lef():
    return os.path.join(kit_dir(), 'libs.ref', 'sg13g2_stdcell', 'lef', 'sg13g2_tech.lef')


def stdcell_lef():
    """The kit's standard-cell LEF: it defines SITE CoreSite (the tech LEF does not)."""
    return os.path.join(kit_dir(), 'libs.ref', 'sg13g2_stdcell', 'lef', 'sg13g2_stdcell.lef')


def cdl_pininfo(cell):
    """{'A': 'I', 'X': 'O', 'VDD': 'B', ...} from the lab CDL's *.PININFO line."""
    src = cells().get(cell)      # a cell of the library's views; another (a lab's) has none here
    out = {}
    if src is None:
        return out
    cdl = os.path.splitext(src)[0] + '.cdl'
    if not os.path.isfile(cdl):
        return out
    with open(cdl) as f:
        for line in f:
            if line.upper().startswith('*.PININFO'):
                for item in line.split()[1:]:
                    if ':' in item:
                        n, d = item.split(':', 1)
                        out[n] = d.upper()
    return out
