#!/usr/bin/python3
"""The corner registry (flow/corners.json) says what the kit's own Liberty says.

    test_corners.py --out DIR

For every corner: the kit's IO library sg13g2_io_<name>.lib and its stdcell library
<kit_stdcell>.lib exist, and their operating_conditions name themselves, their
nom_temperature is the registry's temperature, the IO library's voltage_map gives the
registry's VDD and IOVDD and the stdcell library's nom_voltage its VDD. Every cell has
operating points, each with a voltage for every supply its pins and signal levels use;
ls_bench's tt/ss/ff are the kit's typ/slow/fast 1.2 V corners. A damaged copy of the
registry (typ at 27 C, the temperature apstep once used) must fail the same check.
Prints 'N passed, N failed'.
"""
import argparse
import json
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import views_testlib as vt  # noqa: E402
from flow import kit  # noqa: E402
from flow.views import common  # noqa: E402
from flow.views import liberty  # noqa: E402


def head(path):
    """The library group's attributes and complex attributes, read from the file's head
    (the kit's files are large; everything checked is before the first cell)."""
    with open(path) as f:
        text = f.read(20000)
    text = text[:text.index('  cell (')] + '}\n' if '  cell (' in text else text
    text = text[:text.index('  wire_load')] + '}\n' if '  wire_load' in text else text
    return liberty.parse_text(text, path)


def check_registry(registry_path):
    """[(name, ok, detail)] of the registry at registry_path against the kit's files."""
    old = kit.CORNERS_FILE
    kit.CORNERS_FILE = registry_path
    kit._corner_cache.clear()
    out = []
    try:
        kdir = common.kit_dir()
        for name in kit.corner_names():
            c = kit.corner(name)
            io = os.path.join(kdir, 'libs.ref', 'sg13g2_io', 'lib', c['kit_io'] + '.lib')
            sc = os.path.join(kdir, 'libs.ref', 'sg13g2_stdcell', 'lib', c['kit_stdcell'] + '.lib')
            bad = []
            for path in (io, sc):
                if not os.path.isfile(path):
                    bad.append('no %s' % path)
            if not bad:
                gi, gs = head(io), head(sc)
                vm = {a[0].lower(): float(a[1]) for k, a in gi.complex if k == 'voltage_map'}
                for g, path in ((gi, io), (gs, sc)):
                    oc = g.find('operating_conditions')
                    if not oc or oc[0].name != g.name:
                        bad.append('%s: operating_conditions %s' % (os.path.basename(path), [o.name for o in oc]))
                    if float(g.attrs['nom_temperature']) != float(c['temp']):
                        bad.append('%s: nom_temperature %s, registry %s' % (os.path.basename(path),
                                                                           g.attrs['nom_temperature'], c['temp']))
                if abs(vm.get('vdd', -1) - c['supplies']['VDD']) > 1e-9 or \
                        abs(vm.get('iovdd', -1) - c['supplies']['IOVDD']) > 1e-9:
                    bad.append('%s: voltage_map vdd %s iovdd %s, registry %s' % (
                        os.path.basename(io), vm.get('vdd'), vm.get('iovdd'), c['supplies']))
                if abs(float(gs.attrs['nom_voltage']) - c['supplies']['VDD']) > 1e-9:
                    bad.append('%s: nom_voltage %s, registry VDD %s' % (os.path.basename(sc), gs.attrs['nom_voltage'],
                                                                       c['supplies']['VDD']))
            out.append(('corner %s = the kit\'s %s and %s' % (name, c['kit_io'], c['kit_stdcell']), not bad,
                        '; '.join(bad)))
        b = kit.bench_corners()
        want = {'tt': ('tt', 'typ_'), 'ss': ('ss', 'slow_'), 'ff': ('ff', 'fast_')}
        bad = ['%s -> %s (%s)' % (k, b[k]['corner'], b[k]['process']) for k, (p, pre) in want.items()
               if b[k]['process'] != p or not b[k]['corner'].startswith(pre) or b[k]['vdd'] not in (1.2, 1.08, 1.32)]
        out.append(('bench tt/ss/ff are the kit\'s 1.2 V typ/slow/fast corners', not bad, '; '.join(bad)))
    finally:
        kit.CORNERS_FILE = old
        kit._corner_cache.clear()
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--out', required=True)
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    results = check_registry(kit.CORNERS_FILE)
    # every cell: operating points with a voltage for each of its supplies and levels
    for cell in common.cells():
        try:
            ops = kit.operating_points(cell)
            levels = set(common.signal_levels(cell).values()) if cell in common.cells('cells') else {'VDD', 'IOVDD'}
            missing = ['%s: %s' % (o['op'], sorted(levels - set(o['supplies']))) for o in ops
                       if levels - set(o['supplies'])]
            results.append(('%s: %d operating points, each with a voltage for %s' % (cell, len(ops), sorted(levels)),
                            bool(ops) and not missing, 'missing %s' % missing))
        except (kit.KitError, common.ViewsError) as e:
            results.append(('%s: operating points' % cell, False, str(e)))
    # damaged copy: typ at 27 C
    reg = json.load(open(kit.CORNERS_FILE))
    for c in reg['corners']:
        if c['name'].startswith('typ_'):
            c['temp'] = 27
    bad = os.path.join(a.out, 'corners.typ27.json')
    with open(bad, 'w') as f:
        json.dump(reg, f, indent=1)
    res = check_registry(bad)
    hit = [r for r in res if not r[1]]
    results.append(('damaged registry (typ at 27 C) fails on both typ corners', len(hit) == 2 and all(
        'nom_temperature' in r[2] for r in hit), 'failed: %s' % [r[0] for r in hit],
                    '; '.join(r[2] for r in hit)[:300]))
    return vt.finish(results)


if __name__ == '__main__':
    sys.exit(main())
