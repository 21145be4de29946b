#!/usr/bin/python3
"""Every row cell's hand-drawn xschem schematic equals its hand-written CDL.

    test_rowcell_schematics.py [--out DIR]

For each cell folder cells/<cell>/ (flow/spice/rowcells.cells(): nothing listed here):
  - <cell>.sch and <cell>.sym exist;
  - xschem netlists the schematic with the kit's xschemrc (-n -s -q -x) and
    flow/spice/compare_netlists.py finds the same devices (model, W, L) on the same
    nets as the CDL (ports by name, internal nets up to renaming, fingers merged);
  - the schematic's pins (*.ipin / *.opin / *.iopin) and the symbol's pins (B 5 boxes,
    name and dir) are the CDL's ports with the directions of its *.PININFO;
  - two damaged copies of each schematic (the first transistor's gate label moved to
    another net; its width doubled) must compare unequal, so the comparison is not
    vacuous.
Prints PASS/FAIL lines and 'N passed, N failed'; exit 1 on any failure.
"""
import argparse
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow import kit  # noqa: E402
from flow.spice import rowcells  # noqa: E402

DIRS = {'I': 'in', 'O': 'out', 'B': 'inout'}
PIN_KIND = {'ipin': 'in', 'opin': 'out', 'iopin': 'inout'}


def xschemrc():
    return kit.kit_dir('libs.tech', 'xschem', 'xschemrc')


def netlist(sch, out_dir, name):
    os.makedirs(out_dir, exist_ok=True)
    out = os.path.join(out_dir, name)
    if os.path.exists(out):
        os.remove(out)
    p = subprocess.run(['xschem', '-n', '-s', '-q', '-x', '--rcfile', xschemrc(), '-o', out_dir, '-N', name, sch],
                       capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not os.path.isfile(out):
        raise RuntimeError('xschem did not netlist %s (exit %d): %s' % (sch, p.returncode, (p.stdout + p.stderr)[-800:]))
    return out


def compare(cdl, got):
    p = subprocess.run([sys.executable, '-m', 'flow.spice.compare_netlists', cdl, got], capture_output=True, text=True,
                       cwd=REPO)
    return p.returncode, p.stdout + p.stderr


def sch_pins(spice):
    ports, kinds = None, {}
    for line in open(spice):
        t = line.split()
        if not t:
            continue
        if t[0].lower() == '**.subckt':
            ports = t[2:]
        m = re.match(r'^\*\.(ipin|opin|iopin)$', t[0])
        if m and len(t) > 1:
            kinds[t[1]] = PIN_KIND[m.group(1)]
    return ports, kinds


def sym_pins(sym):
    return {m.group(1): m.group(2) for m in re.finditer(r'^B 5 .*\{name=(\S+) dir=(\w+)\}', open(sym).read(), re.M)}


def damaged(sch_text):
    """(what, text) pairs: the first transistor's gate label moved, its width doubled."""
    out = []
    m = re.search(r'^C \{sg13g2_pr/sg13_\w+\.sym\} (-?\d+) (-?\d+) .*?^\}', sch_text, re.M | re.S)
    if not m:
        return out
    x, y = int(m.group(1)), int(m.group(2))
    dev = m.group(0)
    # the gate wire ends at (x-60, y) with a lab_pin there
    g = re.search(r'^(C \{lab_pin\.sym\} %d %d .*lab=)(\w+)\}$' % (x - 60, y), sch_text, re.M)
    if g:
        other = 'VSS' if g.group(2) != 'VSS' else 'VDD'
        t = sch_text[:g.start()] + g.group(1) + other + '}' + sch_text[g.end():]
        t = t.replace('N %d %d %d %d {lab=%s}' % (x - 20, y, x - 60, y, g.group(2)),
                      'N %d %d %d %d {lab=%s}' % (x - 20, y, x - 60, y, other))
        out.append(('gate of the first transistor on %s' % other, t))
    w = re.search(r'^w=([\d.]+)u$', dev, re.M)
    if w:
        dev2 = dev.replace(w.group(0), 'w=%gu' % (2 * float(w.group(1))))
        out.append(('first transistor twice as wide', sch_text.replace(dev, dev2)))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'integration', 'rowcell_schematics'))
    a = ap.parse_args()
    results = []

    def rec(name, ok, why=''):
        results.append((name, ok))
        print('%s %s%s' % ('PASS' if ok else 'FAIL', name, '' if ok or not why else ': ' + why), flush=True)

    cells = rowcells.cells()
    rec('row cells found under cells/', bool(cells), 'none')
    for cell, folder in cells.items():
        ci = rowcells.info(cell)
        sch = os.path.join(folder, cell + '.sch')
        sym = os.path.join(folder, cell + '.sym')
        if not os.path.isfile(sch) or not os.path.isfile(sym):
            rec('%s: schematic and symbol present' % cell, False, 'missing %s' % ' '.join(
                p for p in (sch, sym) if not os.path.isfile(p)))
            continue
        out_dir = os.path.join(a.out, cell)
        try:
            got = netlist(sch, out_dir, cell + '.sch.spice')
        except (RuntimeError, subprocess.TimeoutExpired) as e:
            rec('%s: xschem netlists the schematic' % cell, False, str(e))
            continue
        rc, text = compare(ci['cdl'], got)
        rec('%s: schematic == CDL (devices, W, L, nets)' % cell, rc == 0, text.strip()[-1500:])
        ports, kinds = sch_pins(got)
        want = {p: DIRS.get(ci['dirs'].get(p, ''), '?') for p in ci['ports']}
        rec('%s: schematic pins == CDL ports and PININFO' % cell,
            ports is not None and sorted(ports) == sorted(ci['ports']) and kinds == want,
            'schematic %s %s, CDL %s' % (ports, kinds, want))
        sp = sym_pins(sym)
        rec('%s: symbol pins == CDL ports and PININFO' % cell, sp == want, 'symbol %s, CDL %s' % (sp, want))
        txt = open(sch).read()
        dmg = damaged(txt)
        rec('%s: damaged copies made' % cell, len(dmg) == 2, 'made %d of 2' % len(dmg))
        for i, (what, t) in enumerate(dmg):
            dsch = os.path.join(out_dir, 'damaged%d_%s.sch' % (i, cell))
            with open(dsch, 'w') as f:
                f.write(t)
            try:
                dgot = netlist(dsch, out_dir, 'damaged%d.spice' % i)
                rc, text = compare(ci['cdl'], dgot)
            except (RuntimeError, subprocess.TimeoutExpired) as e:
                rc, text = 0, str(e)
            rec('%s: damaged schematic (%s) caught' % (cell, what), rc == 1, text.strip()[-600:])
    nf = sum(1 for _, ok in results if not ok)
    print('%d passed, %d failed' % (len(results) - nf, nf))
    return 1 if nf else 0


if __name__ == '__main__':
    sys.exit(main())
