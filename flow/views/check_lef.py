#!/usr/bin/python3
"""check_lef.py - a LEF abstract agrees with its layout, and OpenROAD reads it cleanly.

    check_lef.py --lef CELL.lef --gds CELL.gds --cell CELL [--no-openroad]

Checks (each printed PASS/FAIL; exit 1 on any failure):
  macro     the LEF has exactly one MACRO, named CELL, ORIGIN 0 0, and its SIZE is the
            extent of the GDS cell (the slice frame); a row cell (CLASS CORE): its SIZE is
            the GDS outline (prBoundary) and a whole number of the tech LEF's site
            (SITE CoreSite 0.48 x 3.78), SYMMETRY X Y.
  rails     (row cells) a Metal1 rail of the supply pins, SHAPE ABUTMENT, full width and
            centred on every row edge (y = 0, 3.78, ...), VSS and VDD alternating;
            every other supply pin (IOVDD) is USE POWER.
  pins      every LEF pin rectangle is a pin shape of the GDS (same layer's .pin purpose,
            datatype 2, same rectangle) carrying the pin's name as a label on the layer's
            .text purpose (datatype 25), and every labelled GDS pin shape is in the LEF.
  direction the LEF DIRECTION agrees with the lab CDL's *.PININFO (I/O/B).
  obs       the OBS of each layer is exactly the layer's drawn metal minus its pin shapes
            (XOR of the two regions is empty).
  openroad  `openroad` reads the kit's tech LEF and this LEF with no warning or error
            and makes the macro with all its pins.
"""
import argparse
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
from flow.views import common  # noqa: E402


def parse_lef(path):
    """Macros of a LEF: {name: {'size', 'origin', 'class', 'pins': {name: {'direction',
    'use', 'rects': [(layer, x0, y0, x1, y1)]}}, 'obs': [...]}} (um floats)."""
    with open(path) as f:
        text = re.sub(r'#[^\n]*', '', f.read())
    tok = text.replace(';', ' ; ').split()
    macros, i = {}, 0

    def stmt(j):
        k = j
        while tok[k] != ';':
            k += 1
        return tok[j:k], k + 1

    while i < len(tok):
        if tok[i] == 'MACRO':
            name = tok[i + 1]
            m = {'pins': {}, 'obs': [], 'size': None, 'origin': None, 'class': None, 'site': None,
                 'symmetry': None}
            macros[name] = m
            i += 2
            while not (tok[i] == 'END' and tok[i + 1] == name):
                t = tok[i]
                if t == 'SIZE':
                    s, i = stmt(i)
                    m['size'] = (float(s[1]), float(s[3]))
                elif t == 'ORIGIN':
                    s, i = stmt(i)
                    m['origin'] = (float(s[1]), float(s[2]))
                elif t == 'CLASS':
                    s, i = stmt(i)
                    m['class'] = ' '.join(s[1:])
                elif t == 'SITE':
                    s, i = stmt(i)
                    m['site'] = s[1]
                elif t == 'SYMMETRY':
                    s, i = stmt(i)
                    m['symmetry'] = ' '.join(s[1:])
                elif t == 'PIN':
                    pname = tok[i + 1]
                    pin = {'direction': None, 'use': None, 'shape': None, 'rects': []}
                    m['pins'][pname] = pin
                    i += 2
                    layer = None
                    while not (tok[i] == 'END' and tok[i + 1] == pname):
                        if tok[i] == 'DIRECTION':
                            s, i = stmt(i)
                            pin['direction'] = s[1]
                        elif tok[i] == 'USE':
                            s, i = stmt(i)
                            pin['use'] = s[1]
                        elif tok[i] == 'SHAPE':
                            s, i = stmt(i)
                            pin['shape'] = s[1]
                        elif tok[i] == 'LAYER':
                            s, i = stmt(i)
                            layer = s[1]
                        elif tok[i] == 'RECT':
                            s, i = stmt(i)
                            pin['rects'].append((layer,) + tuple(float(v) for v in s[1:5]))
                        else:
                            i += 1
                    i += 2
                elif t == 'OBS':
                    i += 1
                    layer = None
                    while tok[i] != 'END':
                        if tok[i] == 'LAYER':
                            s, i = stmt(i)
                            layer = s[1]
                        elif tok[i] == 'RECT':
                            s, i = stmt(i)
                            m['obs'].append((layer,) + tuple(float(v) for v in s[1:5]))
                        else:
                            i += 1
                    i += 1
                else:
                    i += 1
            i += 2
        else:
            i += 1
    return macros


def openroad_read(lef, macro, pins, site=None):
    """(ok, detail): openroad reads tech LEF + lef with no WARNING/ERROR line (a row
    cell's SITE: the kit's standard-cell LEF, which defines it, is read between)."""
    with tempfile.TemporaryDirectory(prefix='apstep_lef_') as d:
        tcl = os.path.join(d, 'read.tcl')
        with open(tcl, 'w') as f:
            f.write('read_lef {%s}\n' % common.tech_lef())
            if site:
                f.write('read_lef {%s}\n' % common.stdcell_lef())
            f.write('read_lef {%s}\n' % os.path.abspath(lef))
            f.write('set m [[ord::get_db] findMaster {%s}]\n' % macro)
            f.write('if {$m eq "NULL"} { puts "NOMASTER" } else {\n')
            f.write('  foreach t [$m getMTerms] { puts "MTERM [$t getName] [$t getSigType] [$t getIoType]" }\n}\n')
            f.write('exit\n')
        p = subprocess.run(['openroad', '-no_init', '-no_splash', '-exit', tcl], capture_output=True, text=True,
                           timeout=300, cwd=d)
    out = p.stdout + p.stderr
    bad = [l for l in out.splitlines() if re.search(r'\b(WARNING|ERROR|Warning|Error)\b', l)]
    got = sorted(l.split()[1] for l in out.splitlines() if l.startswith('MTERM '))
    ok = p.returncode == 0 and not bad and 'NOMASTER' not in out and got == sorted(pins)
    detail = '; '.join(bad[:5]) or ('exit %d, mterms %s, want %s' % (p.returncode, got, sorted(pins)))
    return ok, detail


def check(lef, gds, cell, use_openroad=True):
    import klayout.db as db
    results = []
    macros = parse_lef(lef)
    m = macros.get(cell)
    results.append(('macro: one MACRO named %s' % cell, list(macros) == [cell], 'macros %s' % list(macros)))
    if m is None:
        return results
    ly = db.Layout()
    ly.read(gds)
    if not ly.has_cell(cell):
        results.append(('gds has cell %s' % cell, False, 'cells %s' % [c.name for c in ly.each_cell()]))
        return results
    top = ly.cell(cell)
    dbu = ly.dbu
    layers = common.kit_layers()
    row = m['class'] == 'CORE'
    if row:
        pr = ly.find_layer(*layers['prBoundary.boundary']) if 'prBoundary.boundary' in layers else None
        bb = db.Region(top.begin_shapes_rec(pr)).bbox().to_dtype(dbu) if pr is not None else db.DBox()
        what = 'GDS outline (prBoundary)'
    else:
        bb = top.dbbox()
        what = 'GDS extent'
    size_ok = (m['size'] is not None and m['origin'] == (0.0, 0.0) and not bb.empty() and abs(bb.left) < 1e-9
               and abs(bb.bottom) < 1e-9 and abs(bb.width() - m['size'][0]) < 1e-6
               and abs(bb.height() - m['size'][1]) < 1e-6)
    results.append(('macro: ORIGIN 0 0 and SIZE %s = %s %.3f x %.3f' % (m['size'], what, bb.width(), bb.height()),
                    size_ok, 'origin %s, %s %s' % (m['origin'], what, bb)))
    if row:
        results += row_checks(m, cell)

    lef_layers = sorted({r[0] for p in m['pins'].values() for r in p['rects']} | {r[0] for r in m['obs']})

    unknown = [L for L in lef_layers if L + '.pin' not in layers or L not in layers]
    results.append(('macro: every LEF layer is a kit metal layer', not unknown, 'unknown layers %s' % unknown))
    lef_layers = [L for L in lef_layers if L not in unknown]

    def li(name):
        k = layers[name]
        return ly.layer(k[0], k[1])

    def um(v):
        return int(round(v / dbu))

    # GDS pin shapes with their labels, on every metal layer the LEF uses (and Metal1-3).
    gds_pins, unlabelled = set(), []
    metal_names = sorted(set(lef_layers) | {'Metal1', 'Metal2', 'Metal3'})
    for L in metal_names:
        texts = []
        it = top.begin_shapes_rec(li(L + '.text'))
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                texts.append((t.x, t.y, t.string))
            it.next()
        it = top.begin_shapes_rec(li(L + '.pin'))
        while not it.at_end():
            s = it.shape()
            box = s.bbox().transformed(it.trans())
            names = {n for x, y, n in texts if box.left <= x <= box.right and box.bottom <= y <= box.top}
            if len(names) == 1:
                gds_pins.add((names.pop(), L, box.left, box.bottom, box.right, box.top))
            else:
                unlabelled.append((L, str(box), sorted(names)))
            it.next()
    lef_pins = set()
    for pname, p in m['pins'].items():
        for (L, x0, y0, x1, y1) in p['rects']:
            lef_pins.add((pname, L, um(x0), um(y0), um(x1), um(y1)))
    missing_in_gds = sorted(lef_pins - gds_pins)
    missing_in_lef = sorted(gds_pins - lef_pins)
    results.append(('pins: every LEF pin rect is a labelled GDS pin shape (%d rects)' % len(lef_pins),
                    not missing_in_gds, 'not in the GDS: %s' % missing_in_gds[:4]))
    results.append(('pins: every labelled GDS pin shape is in the LEF (%d shapes)' % len(gds_pins),
                    not missing_in_lef and not unlabelled,
                    'not in the LEF: %s; shapes without exactly one label: %s' % (missing_in_lef[:4], unlabelled[:4])))

    info = common.cdl_pininfo(cell)
    if info:
        want = {'I': 'INPUT', 'O': 'OUTPUT', 'B': 'INOUT'}
        bad = ['%s LEF %s CDL %s' % (n, p['direction'], info.get(n)) for n, p in sorted(m['pins'].items())
               if want.get(info.get(n)) != p['direction']]
        bad += ['%s in the CDL only' % n for n in info if n not in m['pins']]
        results.append(('direction: LEF pin directions agree with the CDL *.PININFO', not bad, '; '.join(bad)))

    bad = []
    for L in lef_layers:
        metal = db.Region(top.begin_shapes_rec(li(L))).merged()
        pins = db.Region(top.begin_shapes_rec(li(L + '.pin'))).merged()
        obs = db.Region()
        for (OL, x0, y0, x1, y1) in m['obs']:
            if OL == L:
                obs.insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
        want = metal - pins
        x = (obs.merged() ^ want)
        if not x.is_empty():
            bad.append('%s: OBS differs from metal - pins over %.4f um2 (e.g. %s)' % (
                L, x.area() * dbu * dbu, next(iter(x.each())).bbox().to_dtype(dbu)))
        overlap = obs & pins
        if not overlap.is_empty():
            bad.append('%s: OBS overlaps a pin shape' % L)
    results.append(('obs: OBS = drawn metal minus pin shapes on %s' % ', '.join(lef_layers), not bad, '; '.join(bad)))

    if use_openroad:
        ok, detail = openroad_read(lef, cell, list(m['pins']), m['site'])
        results.append(('openroad: read_lef with no warning, macro and %d pins made' % len(m['pins']), ok, detail))
    return results


def um_text(v):
    """LEF-style um number: '11.52', '8'."""
    t = ('%.3f' % v).rstrip('0').rstrip('.')
    return '0' if t in ('-0', '') else t


def tech_site(name='CoreSite'):
    """(width, height) um of a SITE of the kit's LEF (sg13g2_stdcell.lef defines CoreSite)."""
    with open(common.stdcell_lef()) as f:
        text = f.read()
    g = re.search(r'SITE\s+%s\b(.*?)END\s+%s' % (name, name), text, re.S)
    sz = g and re.search(r'SIZE\s+([\d.]+)\s+BY\s+([\d.]+)', g.group(1))
    if not sz:
        raise common.ViewsError('no SITE %s in %s' % (name, common.stdcell_lef()))
    return float(sz.group(1)), float(sz.group(2))


def row_checks(m, cell):
    """A row cell's frame in its LEF: site, size in sites and rows, symmetry, rails."""
    res = []
    site = m['site']
    sw, sh = tech_site(site) if site else (0.0, 0.0)
    w, h = m['size'] or (0.0, 0.0)
    n_sites, n_rows = (round(w / sw), round(h / sh)) if site else (0, 0)
    ok = (site == 'CoreSite' and m['symmetry'] == 'X Y' and n_sites >= 1 and 1 <= n_rows <= 3
          and abs(n_sites * sw - w) < 1e-6 and abs(n_rows * sh - h) < 1e-6)
    res.append(('macro: CLASS CORE, SITE CoreSite, SYMMETRY X Y, SIZE = %d sites x %d rows of %g x %g' % (
        n_sites, n_rows, sw, sh), ok, 'SITE %s SYMMETRY %s SIZE %s' % (site, m['symmetry'], m['size'])))
    bad = []
    rails = {}
    for k in range(n_rows + 1):
        y = k * sh
        on = [(n, r) for n, p in m['pins'].items() if p['use'] in ('POWER', 'GROUND') for r in p['rects']
              if r[0] == 'Metal1' and abs(r[1]) < 1e-6 and abs(r[3] - w) < 1e-6 and abs((r[2] + r[4]) / 2 - y) < 1e-6]
        if len(on) != 1:
            bad.append('row edge y = %g: %d full-width Metal1 rail pin rects %s' % (y, len(on), on))
            continue
        n, r = on[0]
        rails[k] = n
        if m['pins'][n]['shape'] != 'ABUTMENT':
            bad.append('rail pin %s has no SHAPE ABUTMENT' % n)
        if (m['pins'][n]['use'] == 'GROUND') != (n == 'VSS'):
            bad.append('rail %s is USE %s' % (n, m['pins'][n]['use']))
    nets = [rails.get(k) for k in range(n_rows + 1)]
    if any(nets[k] == nets[k + 1] for k in range(n_rows)) or not set(nets) <= {'VDD', 'VSS'}:
        bad.append('rails from the bottom %s: VSS and VDD must alternate' % nets)
    for n, p in m['pins'].items():
        if p['use'] in ('POWER', 'GROUND') and n not in rails.values():
            if p['shape'] == 'ABUTMENT':
                bad.append('%s draws no rail but has SHAPE ABUTMENT' % n)
            if n == 'IOVDD' and (p['use'] != 'POWER' or p['direction'] != 'INOUT'):
                bad.append('IOVDD is %s %s, not INOUT POWER' % (p['direction'], p['use']))
    res.append(('rails: VDD/VSS Metal1 rails centred on the %d row edges, full width, SHAPE ABUTMENT; IOVDD USE POWER'
                % (n_rows + 1), not bad, '; '.join(bad)))
    return res


def report(results, out=sys.stdout):
    passed = sum(1 for r in results if r[1])
    for r in results:
        name, ok, detail = r[:3]
        note = r[3] if len(r) > 3 else ''
        out.write('%s  %s%s%s\n' % ('PASS' if ok else 'FAIL', name, '' if ok else '\n      ' + str(detail),
                                   ('\n      ' + note) if note else ''))
    out.flush()
    return passed == len(results)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--lef', required=True)
    ap.add_argument('--gds', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--no-openroad', action='store_true')
    a = ap.parse_args(argv)
    return 0 if report(check(a.lef, a.gds, a.cell, not a.no_openroad)) else 1


if __name__ == '__main__':
    sys.exit(main())
