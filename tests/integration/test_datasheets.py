#!/usr/bin/python3
"""reports/datasheets/ is what `make datasheets` writes today, one sheet a row cell.

    test_datasheets.py --tool BUILD/apstep-views --out DIR

Regenerates every datasheet and picture (flow/views/datasheet.py) into DIR and compares
each committed file byte for byte; checks that each sheet has a row for every corner the
cell is characterized at and both pictures; a sheet with one number changed (a damaged
copy) must fail the comparison. Prints 'N passed, N failed'.
"""
import argparse
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import views_testlib as vt  # noqa: E402
from flow import kit  # noqa: E402
from flow.views import common  # noqa: E402
from flow.views import datasheet  # noqa: E402

SHEETS = os.path.join(vt.ROOT, 'reports', 'datasheets')


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--tool', required=True)
    ap.add_argument('--out', required=True)
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    rc = datasheet.main(['--tool', a.tool, '--out', os.path.join(out, 'sheets'), '--build', os.path.join(out, 'build')])
    results = [('datasheet.py regenerates every sheet', rc == 0, 'exit %d' % rc)]
    cells = list(common.cells('cells'))
    want = sorted('%s%s' % (c, s) for c in cells for s in ('.md', '.symbol.png', '.layout.png'))
    have = sorted(os.listdir(SHEETS)) if os.path.isdir(SHEETS) else []
    results.append(('reports/datasheets holds a sheet and two pictures for each row cell, nothing else',
                    have == want, 'missing %s, extra %s' % (sorted(set(want) - set(have)), sorted(set(have) - set(want)))))
    for f in want:
        ok, detail = vt.same_bytes(os.path.join(SHEETS, f), os.path.join(out, 'sheets', f))
        results.append(('reports/datasheets/%s equals the regenerated file' % f, ok, detail))
    for c in cells:
        p = os.path.join(SHEETS, c + '.md')
        text = open(p).read() if os.path.isfile(p) else ''
        ops = [o['op'] for o in kit.operating_points(c)]
        missing = [o for o in ops if '| %s |' % o not in text]
        results.append(('%s.md has a row for each of its %d corners' % (c, len(ops)), not missing,
                        'missing %s' % missing))
    if cells:
        c = cells[0]
        text = open(os.path.join(SHEETS, c + '.md')).read()
        i = text.index('| %s |' % kit.operating_points(c)[0]['op'])
        bad = os.path.join(out, c + '.damaged.md')
        j = next(k for k in range(i, len(text)) if text[k].isdigit())
        open(bad, 'w').write(text[:j] + str((int(text[j]) + 1) % 10) + text[j + 1:])
        ok, _ = vt.same_bytes(bad, os.path.join(out, 'sheets', c + '.md'))
        results.append(('%s.md with one digit changed fails the comparison' % c, not ok, 'it passed'))
    return vt.finish(results)


if __name__ == '__main__':
    sys.exit(main())
