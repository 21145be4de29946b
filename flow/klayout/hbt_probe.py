#!/usr/bin/python3
"""hbt_probe.py - what the kit's checks see of an npn13G2 (issue 23; reports/hbt.md).

    hbt_probe.py [--out DIR]        (make hbt-probe; about 2 min)

Places the kit's own npn13G2 PCell (library SG13_dev, default parameters: one emitter
0.07 x 0.90 um) in a scratch layout under DIR (build/hbt_probe), flattens it there, makes
altered copies of its inside, and runs the kit's DRC (extra rules on, flow/klayout/drc.py)
and the kit's LVS extraction (flow/klayout/lvs.py) on each. It prints, per copy, the DRC
count and the device the LVS extracted. Nothing it makes is committed or shipped: the GDS
stays in DIR, and no apstep cell instances the PCell (the issue forbids it).

The question it answers: does passing the kit's DRC and LVS show that a drawn npn13G2 is the
kit's device? The kit's layout rules (SG13G2_os_layout_rules, section 6.1) withhold the
bipolar rules and say a modified HBT layout is a non-working device; if altered copies still
pass, the checks cannot tell a working HBT from a broken one, and a generator that passes
them proves nothing about the transistor.
"""
import argparse
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True
from flow import kit  # noqa: E402
from flow.klayout import drc, lvs  # noqa: E402
from flow.klayout.kitglue import GlueError  # noqa: E402

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../.."))

# The scratch script KLayout runs (the kit's PCells load only inside KLayout with its
# KLAYOUT_PATH). Each variant alters the flattened device; layers by the kit's names.
PLACE = r'''
import pya, json
L = json.loads(%(layers)r)
def lay(ly, name): return ly.layer(*L[name])
def fresh():
    ly = pya.Layout(); ly.technology_name = "sg13g2"
    top = ly.create_cell("npn_probe")
    pc = ly.create_cell("npn13G2", "SG13_dev", {})
    top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
    ly.flatten(top.cell_index(), -1, True)
    return ly, top
def moved_emitter(ly, top):        # emitter window (and its HeatTrans) 0.40 um right, 0.30 um up
    for n in ("EmWind", "HeatTrans"):
        for s in list(top.shapes(lay(ly, n)).each()): s.transform(pya.Trans(400, 300))
def base_as_box(ly, top):          # nSD:block (the base region) redrawn as its bounding box
    sh = top.shapes(lay(ly, "nSD.block")); bb = pya.Region(sh).bbox(); sh.clear(); sh.insert(bb)
def no_heattrans(ly, top):
    top.shapes(lay(ly, "HeatTrans")).clear()
def no_metal2_emitter(ly, top):    # the emitter's Metal2 and Via1 removed (a change the deck sees)
    for n in ("Metal2", "Metal2.pin", "Via1"): top.shapes(lay(ly, n)).clear()
for name, fn in (("kit", None), ("moved_emitter", moved_emitter), ("base_as_box", base_as_box),
                 ("no_heattrans", no_heattrans), ("no_metal2_emitter", no_metal2_emitter)):
    ly, top = fresh()
    if fn: fn(ly, top)
    ly.write("%(out)s/npn_" + name + ".gds")
'''

VARIANTS = ('kit', 'moved_emitter', 'base_as_box', 'no_heattrans', 'no_metal2_emitter')
CDL = """.SUBCKT npn_probe C B E SUB
Q1 C B E SUB npn13G2 le=0.9u we=0.07u m=1
.ENDS
"""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'hbt_probe'))
    a = ap.parse_args(argv)
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    names = ("EmWind", "HeatTrans", "nSD.block", "Metal2", "Metal2.pin", "Via1")
    layers = {n: list(kit.layer(n)) for n in names}
    import json
    script = os.path.join(out, 'place.py')
    with open(script, 'w') as f:
        f.write(PLACE % {'layers': json.dumps(layers), 'out': out})
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(kit.kit_root(), 'libs.tech', 'klayout'))
    p = subprocess.run(['klayout', '-zz', '-r', script], env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, timeout=600)
    if p.returncode != 0 or not os.path.isfile(os.path.join(out, 'npn_kit.gds')):
        print('hbt_probe.py: KLayout could not place the kit PCell: %s' % (p.stdout + p.stderr)[-1200:], file=sys.stderr)
        return 2
    cdl = os.path.join(out, 'npn_probe.cdl')
    with open(cdl, 'w') as f:
        f.write(CDL)
    rows = []
    for v in VARIANTS:
        gds = os.path.join(out, 'npn_%s.gds' % v)
        try:
            d = drc.run_drc(gds, 'npn_probe', os.path.join(out, 'drc_' + v))
            lvs.run_lvs(gds, 'npn_probe', cdl, os.path.join(out, 'lvs_' + v))
        except GlueError as e:
            print('hbt_probe.py: %s: %s' % (v, e), file=sys.stderr)
            return 2
        cir = os.path.join(out, 'lvs_' + v, 'npn_%s_extracted.cir' % v)
        dev = [ln.strip() for ln in open(cir) if re.match(r'^Q', ln)] if os.path.isfile(cir) else []
        dev = [re.sub(r'^\S+ (\S+ ){4}', '', x) for x in dev]
        rules = ', '.join('%s %d' % (k, n['count']) for k, n in sorted(d['rules'].items())) if d['total'] else ''
        rows.append((v, d['total'], rules, '; '.join(dev) or 'none'))
    print('| copy of the kit npn13G2 | kit DRC | rules | device the kit LVS extracts |')
    print('|---|---|---|---|')
    for r in rows:
        print('| %s | %d | %s | %s |' % r)
    return 0


if __name__ == '__main__':
    sys.exit(main())
