"""rowcells.py - the library's row cells (cells/<cell>/) as the SPICE benches see them.

Shared by cells_report.py (make cells-report), power_seq.py (the power-sequencing bench)
and the tests under tests/integration/. Nothing here lists cells: they are the folders
cells/*/ that hold <cell>.symlay and <cell>.cdl. What a bench needs about a cell is read
from its hand-written CDL:

  ports and directions   the .SUBCKT line and `*.PININFO A:I X:O ...`
  direction of shift     up (A 1.2 V -> X 3.3 V) when the cell has an IOVDD port, down
                         (A 3.3 V -> X 1.2 V, no IOVDD port) when it has none, wide
                         (A in a VDDL domain, 0.4 .. 1.32 V -> X in VDD) when it has a
                         VDDL port: the wide-range core shifters, which the 1.2 V / 3.3 V
                         benches (cells.md, the sweep, the Monte Carlo, the drives) leave
                         to their own study (measure/widerange_study.py)
  isolation input        an input other than A (ISO, EN ...); its stated level comes from
                         the CDL's header, a line of the form `PIN = v: X = w` with v and w
                         0 or 1 (e.g. `ISO = 1: X = 0 ...`). An isolation input without such
                         a statement is an error: the bench will not guess what it means.

The kit's sg13g2_LevelUp is measured by the grader's own code (grader/kitcell.py on the
bench of KIT_LAB; `python3 -m grader.subjects`), so its numbers are those of reports/labs.md.
"""
import glob
import json
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
os.environ.setdefault('OMP_WAIT_POLICY', 'passive')

from flow.spice import ls_bench  # noqa: E402
from flow.magic import extract as magic_extract  # noqa: E402

CELLS_DIR = os.path.join(REPO, 'cells')
BUILD = os.path.join(REPO, 'build')
BUILDER = os.path.join(BUILD, 'cmake', 'apstep-build')
TEMPLATES = os.path.join(REPO, 'templates')
KIT_LAB = 'lab1_cross_coupled'   # the kit's cell and the row cells are measured on this lab's bench
STATEMENT_RE = re.compile(r'\b([A-Za-z_]\w*)\s*=\s*([01])\s*:\s*X\s*=\s*([01])\b')


class CellError(Exception):
    pass


# The shifts of the 1.2 V / 3.3 V library, which share the lab bench (ls_bench.CORNERS).
IO_SHIFTS = ('up', 'down')


def cells(shifts=None):
    """{cell: folder} of every row cell, sorted by name; with `shifts`, only the cells
    whose direction of shift (info()['shift']) is one of them."""
    out = {}
    for d in sorted(glob.glob(os.path.join(CELLS_DIR, '*', ''))):
        name = os.path.basename(os.path.dirname(d))
        if os.path.isfile(os.path.join(d, name + '.symlay')) and os.path.isfile(os.path.join(d, name + '.cdl')):
            out[name] = os.path.dirname(d)
    if shifts is not None:
        out = {c: f for c, f in out.items() if info(c)['shift'] in shifts}
    return out


def info(cell):
    """What the benches need to know about a cell, from its CDL (see the module doc)."""
    folder = cells().get(cell)
    if not folder:
        raise CellError('no row cell %s under %s' % (cell, CELLS_DIR))
    cdl = os.path.join(folder, cell + '.cdl')
    text = open(cdl).read()
    _, ports = ls_bench.subckt_ports(cdl, cell)
    dirs = {}
    for m in re.finditer(r'^\*\.PININFO\s+(.*)$', text, re.M | re.I):
        for tok in m.group(1).split():
            if ':' in tok:
                n, d = tok.rsplit(':', 1)
                dirs[n] = d.upper()
    missing = [p for p in ('A', 'X', 'VDD', 'VSS') if p not in ports]
    if missing:
        raise CellError('%s: ports %s missing from .SUBCKT %s' % (cdl, missing, ' '.join(ports)))
    shift = 'wide' if 'VDDL' in ports else 'up' if 'IOVDD' in ports else 'down'
    extra_in = [p for p in ports if dirs.get(p) == 'I' and p != 'A']
    iso = None
    if len(extra_in) > 1:
        raise CellError('%s: more than one control input %s; the bench knows one isolation input' % (cdl, extra_in))
    if extra_in:
        pin = extra_in[0]
        header = '\n'.join(l for l in text.splitlines() if l.startswith('*') and not l.startswith('*.'))
        st = [m for m in STATEMENT_RE.finditer(header) if m.group(1) == pin]
        if len(st) != 1:
            raise CellError('%s: control input %s has %s statement "%s = v: X = w" in the header'
                            % (cdl, pin, 'no' if not st else 'more than one', pin))
        asserted, x_level = int(st[0].group(2)), int(st[0].group(3))
        iso = {'pin': pin, 'asserted': asserted, 'x_level': x_level,
               'statement': st[0].group(0), 'domain': 'IOVDD'}
    return {'cell': cell, 'folder': folder, 'cdl': cdl, 'symlay': os.path.join(folder, cell + '.symlay'),
            'ports': ports, 'dirs': dirs, 'shift': shift, 'iso': iso}


def ties_for(ci, isolate):
    """Bench ties of the control input: asserted (isolate=True) or released."""
    if not ci['iso']:
        return {}
    level = ci['iso']['asserted'] if isolate else 1 - ci['iso']['asserted']
    return {ci['iso']['pin']: ci['iso']['domain'] if level else 'VSS'}


def build_gds(cell, out_dir, builder=None):
    ci = info(cell)
    os.makedirs(out_dir, exist_ok=True)
    gds = os.path.join(out_dir, cell + '.gds')
    b = builder or BUILDER
    if not os.path.isfile(b):
        raise CellError('%s not found: run `make tools` first' % b)
    p = subprocess.run([b, ci['symlay'], '--templates', TEMPLATES, '--gds', gds], capture_output=True, text=True)
    if p.returncode != 0 or not os.path.isfile(gds):
        raise CellError('apstep-build failed on %s:\n%s' % (ci['symlay'], (p.stdout + p.stderr)[-2000:]))
    return gds


def extract(cell, gds, out_dir):
    """Magic extraction with every parasitic C (flow/magic/extract.py --parasitics)."""
    try:
        return magic_extract.extract(gds, cell, out_dir, parasitics=True)
    except magic_extract.ExtractError as e:
        raise CellError(str(e))


def site():
    """(name, w, h) of the row template's site (templates/row.tmpl)."""
    with open(os.path.join(TEMPLATES, 'row.tmpl')) as f:
        for line in f:
            t = line.split('#')[0].split()
            if len(t) == 4 and t[0] == 'site':
                return t[1], float(t[2]), float(t[3])
    raise CellError('templates/row.tmpl has no site line')


def outline(gds, cell):
    """The cell outline (prBoundary 189/4) in sites and rows and its area."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    from flow import kit  # the kit's layers, as the C++ core read them
    li = ly.find_layer(*kit.layer('prBoundary.boundary'))
    box = db.Box()
    if li is not None:
        for it in top.begin_shapes_rec(li).each():
            box += it.shape().bbox().transformed(it.trans())
    if box.empty():
        raise CellError('%s: no prBoundary.boundary in cell %s' % (gds, cell))
    b = box.to_dtype(ly.dbu)
    name, sw, sh = site()
    sites, rows = b.width() / sw, b.height() / sh
    if abs(sites - round(sites)) > 1e-6 or abs(rows - round(rows)) > 1e-6:
        raise CellError('%s: outline %.3f x %.3f um is not whole %s sites and rows' % (cell, b.width(), b.height(), name))
    sites, rows = int(round(sites)), int(round(rows))
    return {'sites': sites, 'rows': rows, 'w_um': round(b.width(), 3), 'h_um': round(b.height(), 3),
            'area_um2': round(sites * sw * rows * sh, 4), 'site': [name, sw, sh]}


def prepare(cell, out_root, builder=None):
    """Build, extract, outline: dict(info..., gds, netlist, outline)."""
    ci = info(cell)
    d = os.path.join(out_root, cell)
    ci['gds'] = build_gds(cell, d, builder)
    ci['netlist'] = extract(cell, ci['gds'], os.path.join(d, 'ext'))
    ci['outline'] = outline(ci['gds'], cell)
    return ci


def kit_bench():
    """The lab bench the kit's LevelUp is measured on (reports/labs.md) and its lab's name:
    the "bench" of KIT_LAB's grading.json, the dict the grader reads (grader/lab.py checks it)."""
    path = os.path.join(REPO, 'labs', KIT_LAB, 'grading.json')
    try:
        with open(path) as f:
            data = json.load(f)
        return data.get('lab', KIT_LAB), data['bench']
    except (OSError, ValueError, KeyError) as e:
        raise CellError('cannot read the bench of %s: %s' % (path, e))


# The kit's down shifter, the counterpart of the apstep down shifters (the kit's LevelUp is
# that of the up shifters). It is a pad cell's input stage: sg13g2_LevelDown = the pad's
# sg13g2_SecondaryProtection (a series rppd and two antenna clamp diodes to IOVDD and
# IOVSS) in front of a thick-oxide inverter on VDD and a thin-oxide one. The clamps are
# off on a 0..IOVDD input; with the kit's antenna-diode models in the deck ngspice stops at
# the first input edge (timestep too small), so the bench netlist leaves out those two
# diodes and keeps the resistor and both inverters, with every parasitic C Magic extracts.
KIT_DOWN = {'cell': 'sg13g2_LevelDown',
            'pins': {'A': 'pad', 'X': 'core', 'VDD': 'vdd', 'IOVDD': 'iovdd', 'VSS': 'vss'},
            'ties': {'iovss': 'VSS'},
            'dropped_devices': ('dantenna', 'dpantenna')}


def kit_down_prepare(work):
    """Cut sg13g2_LevelDown out of the kit's sg13g2_io GDS (flow/klayout/kit_levelup.py,
    at run time, never committed), extract it with Magic (parasitic C) and write the bench
    netlist: without the clamp diodes (KIT_DOWN) and without capacitors on nodes that Magic
    marks **FLOATING (the rppd body: only capacitors, a singular matrix in DC).
    Returns {'cell', 'gds', 'netlist', 'pins', 'ties', 'dropped'}."""
    from flow.klayout import kit_levelup
    cell = KIT_DOWN['cell']
    os.makedirs(work, exist_ok=True)
    gds = os.path.join(work, cell + '.gds')
    kit_levelup.cut_gds(cell, gds)
    try:
        raw = magic_extract.extract(gds, cell, os.path.join(work, 'ext'), parasitics=True)
    except magic_extract.ExtractError as e:
        raise CellError('Magic could not extract %s: %s' % (cell, e))
    lines = open(raw).read().splitlines()
    floating = set()
    for ln in lines:
        t = ln.split()
        if t and t[0].upper().startswith('C') and '**FLOATING' in ln:
            floating |= {n for n in t[1:3] if n.startswith('a_')}
    out, dropped = [], []
    for ln in lines:
        t = ln.split()
        if t and t[0].upper().startswith('C') and set(t[1:3]) & floating:
            dropped.append(ln)
            continue
        if t and t[0].upper().startswith('X') and any(d in t for d in KIT_DOWN['dropped_devices']):
            dropped.append(ln)
            continue
        out.append(ln)
    if sum(1 for d in dropped if any(k in d.split() for k in KIT_DOWN['dropped_devices'])) != 2:
        raise CellError('%s: expected the two clamp diodes of its SecondaryProtection in %s, dropped %s'
                        % (cell, raw, dropped))
    netlist = os.path.join(work, cell + '.bench.spice')
    with open(netlist, 'w') as f:
        f.write('* %s extracted by Magic; the clamp diodes and capacitors of capacitor-only nodes dropped by '
                'flow/spice/rowcells.py kit_down_prepare\n' % cell)
        f.write('\n'.join(out) + '\n')
    return {'cell': cell, 'gds': gds, 'netlist': netlist, 'pins': dict(KIT_DOWN['pins']),
            'ties': dict(KIT_DOWN['ties']), 'dropped': dropped}
