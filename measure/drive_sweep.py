#!/usr/bin/env python3
"""drive_sweep.py - delay against load for the library's drive variants, and the
ordering each drive variant must meet.

A drive family is every row cell whose name ends in _<N> with the same stem
(apstep_lsup_1, _2, _4; apstep_lsdn_1, _2), read from cells/*/ (rowcells.cells()),
never listed here; a cell alone in its stem (apstep_lsupen_1) is no family.

Each member is built and extracted as the report does (rowcells.prepare: Magic with
every parasitic C) and run on the lab bench of reports/cells.md (ls_bench.run_bench with
grading.json's input edge, period and rail tolerance) with the load on X swept over
SWEEP_LOADS_F at every sign-off corner.
A cell's delay at a point is the worse of its two edges (tpd rise, tpd fall): what a
timing path through it is designed against.

CLAIMS is what the library states of its drive variants: (faster, slower, from_load):
at every swept load >= from_load and every sign-off corner, `faster` has the smaller
delay. check() returns every point where a claim fails (or could not be measured).

    drive_sweep.py [--cells DIR] [--builder B] [--work DIR] [-j N] [--only-claims]

prints the sweep and the claims; exit 1 when a claim fails. --cells runs the check on
another cells/ folder (a damaged or older copy); --only-claims sweeps only the cells
and loads the claims need.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
from flow.spice import ls_bench  # noqa: E402
from flow.spice import rowcells  # noqa: E402

SWEEP_LOADS_F = (10e-15, 40e-15, 80e-15, 160e-15)
# The library's statement about its drives: an up-shifter of drive 2 is faster than
# drive 1 from a moderate load (40 fF, four times the bench load) up; drive 4 is faster
# than drive 2 from 80 fF up. The down-shifter of drive 2 is faster than drive 1 at
# every swept load, from the bench load (10 fF) up.
CLAIMS = (
    ('apstep_lsup_2', 'apstep_lsup_1', 40e-15),
    ('apstep_lsup_4', 'apstep_lsup_2', 80e-15),
    ('apstep_lsdn_2', 'apstep_lsdn_1', 10e-15),
)
NAME_RE = re.compile(r'^(.*)_(\d+)$')


def families(cells):
    """{stem: [cells sorted by drive]} for every stem with two or more drives."""
    fam = {}
    for c in cells:
        m = NAME_RE.match(c)
        if m:
            fam.setdefault(m.group(1), []).append((int(m.group(2)), c))
    return {s: [c for _, c in sorted(v)] for s, v in sorted(fam.items()) if len(v) > 1}


def delay(m):
    """The worse edge of one bench result, or None when it did not switch."""
    if not m or not m.get('functional') or m.get('tpd_rise_s') is None or m.get('tpd_fall_s') is None:
        return None
    return max(m['tpd_rise_s'], m['tpd_fall_s'])


def sweep(preps, corners, loads, work, jobs, bench=None):
    """{cell: {corner: {load: bench result}}} for prepared cells (rowcells.prepare), on
    the lab bench (bench: grading.json's bench dict, default rowcells.kit_bench()'s) with
    only the load changed, so the bench load's column is the report's main table."""
    if bench is None:
        bench = rowcells.kit_bench()[1]

    def one(c, corner, load):
        p = preps[c]
        return ls_bench.run_bench(p['netlist'], c, corner, ties=rowcells.ties_for(p, False), load=load,
                                  edge1090=bench['input_edge_10_90_s'], period=bench['period_s'],
                                  rail_tol=bench['rail_tol'], build_dir=os.path.join(work, 'sweep'),
                                  shift=p['shift'], tag='%s_%s_%gfF' % (c, corner, load * 1e15))
    out = {c: {k: {} for k in corners} for c in preps}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        fs = [(c, k, l, ex.submit(one, c, k, l)) for c in preps for k in corners for l in loads]
        for c, k, l, f in fs:
            out[c][k][l] = f.result()
    return out


def check(results, corners, loads, claims=CLAIMS):
    """[(claim, corner, load, d_faster, d_slower, why)] for every failing point; a claim
    whose cells are missing fails once with why='missing'."""
    bad = []
    for fast, slow, from_load in claims:
        if fast not in results or slow not in results:
            bad.append(((fast, slow, from_load), None, None, None, None, 'missing'))
            continue
        pts = [l for l in loads if l >= from_load - 1e-18]
        if not pts:
            bad.append(((fast, slow, from_load), None, None, None, None, 'no swept load >= the claim'))
        for corner in corners:
            for l in pts:
                df = delay(results[fast][corner].get(l))
                ds = delay(results[slow][corner].get(l))
                if df is None or ds is None:
                    bad.append(((fast, slow, from_load), corner, l, df, ds, 'not measured'))
                elif not df < ds:
                    bad.append(((fast, slow, from_load), corner, l, df, ds, 'not faster'))
    return bad


def claim_text(claim):
    fast, slow, from_load = claim
    return '`%s` faster than `%s` from %g fF' % (fast, slow, from_load * 1e15)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--cells', default=None, help='a cells/ folder (default: the repository\'s)')
    ap.add_argument('--builder', default=None)
    ap.add_argument('--work', default=os.path.join(rowcells.BUILD, 'drive_sweep'))
    ap.add_argument('-j', type=int, default=os.cpu_count() or 2)
    ap.add_argument('--only-claims', action='store_true')
    a = ap.parse_args(argv)
    if a.cells:
        rowcells.CELLS_DIR = os.path.abspath(a.cells)
    corners = list(ls_bench.SIGNOFF_CORNERS)
    cells = sorted({c for cl in CLAIMS for c in cl[:2]}) if a.only_claims else \
        [c for f in families(rowcells.cells(shifts=rowcells.IO_SHIFTS)).values() for c in f]
    loads = [l for l in SWEEP_LOADS_F if not a.only_claims or l >= min(cl[2] for cl in CLAIMS) - 1e-18]
    work = os.path.abspath(a.work)
    preps = {c: rowcells.prepare(c, os.path.join(work, 'cells'), a.builder) for c in cells if c in rowcells.cells()}
    res = sweep(preps, corners, loads, work, a.j)
    for c in res:
        for k in corners:
            print('%-16s %s  %s' % (c, k, '  '.join(
                '%gfF %s' % (l * 1e15, 'n/a' if delay(res[c][k][l]) is None else '%.0f ps' % (delay(res[c][k][l]) * 1e12))
                for l in loads)))
    bad = check(res, corners, loads)
    for claim in CLAIMS:
        fails = [b for b in bad if b[0] == claim]
        print('%s: %s' % (claim_text(claim), 'met' if not fails else 'FAILS'))
        for _, k, l, df, ds, why in fails:
            print('  %s %s %s: %s vs %s (%s)' % (claim[0], k, '' if l is None else '%g fF' % (l * 1e15),
                                                 'n/a' if df is None else '%.0f ps' % (df * 1e12),
                                                 'n/a' if ds is None else '%.0f ps' % (ds * 1e12), why))
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main())
