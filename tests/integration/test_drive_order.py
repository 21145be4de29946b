#!/usr/bin/python3
"""The library's drive variants are ordered as measure/drive_sweep.CLAIMS states.

    test_drive_order.py --builder apstep-build --out DIR [-j N] [--cells DIR]

(--cells: check another cells/ folder, e.g. an older source copied to a temporary
folder; the default is the repository's.)

1. The claims' cells (cells/*/) are built, extracted by Magic with parasitic C and run on
   the lab bench at every sign-off corner and every swept load from the claim's load up
   (drive_sweep.sweep); every claim must hold: the faster cell's worse edge below the
   slower cell's at each point (drive_sweep.check).
2. Negative control: a copy of cells/ in DIR where the fastest cell of the last claim
   (apstep_lsup_4) has its output inverter cut to drive-1 size (MPO one 0.7 um finger,
   MNO 0.7 um in two 0.35 um devices; it still builds). The check must fail that claim at every point
   with 'not faster', and no other claim: the comparison is not vacuous and the
   damage is what it catches.
Delays are ngspice's on the extracted netlists; nothing is timed by the wall clock.
Prints PASS/FAIL lines and 'N passed, N failed'; exit 1 on any failure.
"""
import argparse
import os
import shutil
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..', '..'))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from measure import drive_sweep  # noqa: E402
from flow.spice import ls_bench  # noqa: E402
from flow.spice import rowcells  # noqa: E402

# The damage: (cell, text in its .symlay, replacement).
DAMAGE_CELL = 'apstep_lsup_4'
DAMAGE = (
    ('at 19 8 w=1.40 l=0.40 nf=2 s=IOVDD g=XB d=X', 'at 19 8 w=0.70 l=0.40 s=IOVDD g=XB d=X'),
    ('at 29 2 w=0.90 l=0.45 nf=2 s=VSS g=XB d=X', 'at 29 2 w=0.35 l=0.45 s=VSS g=XB d=X'),
    ('at 29 10 w=0.90 l=0.45 nf=2 s=VSS g=XB d=X', 'at 29 10 w=0.35 l=0.45 s=VSS g=XB d=X'),
)

passed, failed = [], []


def report(ok, what):
    (passed if ok else failed).append(what)
    print('%s %s' % ('PASS' if ok else 'FAIL', what), flush=True)


def run(cells_dir, cells, work, builder, jobs):
    rowcells.CELLS_DIR = cells_dir
    corners = list(ls_bench.SIGNOFF_CORNERS)
    loads = [l for l in drive_sweep.SWEEP_LOADS_F if l >= min(c[2] for c in drive_sweep.CLAIMS) - 1e-18]
    preps = {c: rowcells.prepare(c, os.path.join(work, 'cells'), builder) for c in cells}
    return drive_sweep.sweep(preps, corners, loads, work, jobs), corners, loads


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--builder', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('-j', type=int, default=2)
    ap.add_argument('--cells', default=None)
    a = ap.parse_args()
    if a.cells:
        rowcells.CELLS_DIR = os.path.abspath(a.cells)
    out = os.path.abspath(a.out)
    if os.path.isdir(out):
        shutil.rmtree(out)
    os.makedirs(out)
    claims = drive_sweep.CLAIMS
    cells = sorted({c for cl in claims for c in cl[:2]})
    missing = [c for c in cells if c not in rowcells.cells()]
    report(not missing, 'the claims\' cells are in cells/ (%s)' % ', '.join(cells))
    if missing:
        return finish()

    res, corners, loads = run(rowcells.CELLS_DIR, cells, os.path.join(out, 'pristine'), a.builder, a.j)
    bad = drive_sweep.check(res, corners, loads)
    for claim in claims:
        fails = [b for b in bad if b[0] == claim]
        pts = ', '.join('%s %g fF %.0f vs %.0f ps' % (k, l * 1e15, df * 1e12, ds * 1e12)
                        for _, k, l, df, ds, _w in fails if df is not None and ds is not None)
        report(not fails, '%s at %s, loads %s fF (%s)' % (
            drive_sweep.claim_text(claim), '/'.join(corners),
            '/'.join('%g' % (l * 1e15) for l in loads if l >= claim[2] - 1e-18),
            'failing: ' + (pts or ', '.join(b[5] for b in fails)) if fails else 'every point'))

    # Negative control: the last claim's faster cell with a drive-1 output stage.
    damaged = os.path.join(out, 'cells_damaged')
    shutil.copytree(rowcells.cells()[DAMAGE_CELL], os.path.join(damaged, DAMAGE_CELL))
    src = os.path.join(damaged, DAMAGE_CELL, DAMAGE_CELL + '.symlay')
    text = open(src).read()
    applied = all(old in text for old, _ in DAMAGE)
    for old, new in DAMAGE:
        text = text.replace(old, new)
    open(src, 'w').write(text)
    report(applied, 'damage applied to a copy of %s (output inverter cut to drive-1 size)' % DAMAGE_CELL)
    if not applied:
        return finish()
    # The other cells are the pristine ones: copy their folders beside the damaged one.
    for c in cells:
        if c != DAMAGE_CELL:
            shutil.copytree(rowcells.cells()[c], os.path.join(damaged, c))
    try:
        dres, _, _ = run(damaged, [DAMAGE_CELL], os.path.join(out, 'damaged'), a.builder, a.j)
    except rowcells.CellError as e:
        report(False, 'the damaged copy builds and extracts: %s' % e)
        return finish()
    mixed = dict(res)
    mixed[DAMAGE_CELL] = dres[DAMAGE_CELL]
    dbad = drive_sweep.check(mixed, corners, loads)
    target = [cl for cl in claims if cl[0] == DAMAGE_CELL]
    hit = [b for b in dbad if b[0] in target]
    n_pts = sum(len(corners) * len([l for l in loads if l >= cl[2] - 1e-18]) for cl in target)
    report(len(hit) == n_pts and all(b[5] == 'not faster' for b in hit),
           'damaged %s fails %s at %d of %d points' % (DAMAGE_CELL, ' and '.join(
               drive_sweep.claim_text(cl) for cl in target), len(hit), n_pts))
    others = [b for b in dbad if b[0] not in target and b[0][1] != DAMAGE_CELL]
    report(not others, 'the damage fails no other claim')
    return finish()


def finish():
    print('%d passed, %d failed' % (len(passed), len(failed)))
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
