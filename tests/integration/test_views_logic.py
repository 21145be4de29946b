#!/usr/bin/python3
"""ngspice on the extracted layout of a lab cell matches its Verilog model over every
input vector at tt and ss (flow/views/check_logic.py: DC per vector, a transient walk
through the vectors, the core supply off where the power-aware model still knows X).

    test_views_logic.py --tool BUILD/apstep-views --cell CELL --out DIR

Prints 'N passed, N failed'.
"""
import argparse
import os
import sys
import time

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import views_testlib as vt  # noqa: E402
from flow.views import check_logic  # noqa: E402
from flow.views import common  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--tool', required=True)
    ap.add_argument('--cell', required=True)
    ap.add_argument('--out', required=True)
    ap.add_argument('--corners', default=','.join(common.CORNERS))
    a = ap.parse_args()
    t0 = time.time()
    try:
        prep = common.prepare(a.cell, a.tool, a.out)
        results = check_logic.check(a.cell, prep['netlist'], prep['pin_info'], a.corners.split(','), a.out)
    except common.ViewsError as e:
        results = [('%s: build, extract and simulate' % a.cell, False, str(e))]
    results = [('%s %s' % (a.cell, r[0]),) + tuple(r[1:]) for r in results]
    print('(%s: %.1f s)' % (a.cell, time.time() - t0))
    return vt.finish(results)


if __name__ == '__main__':
    sys.exit(main())
