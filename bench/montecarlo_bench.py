#!/usr/bin/python3
"""Benchmark (not a test: it asserts nothing, it measures): the time of N Monte Carlo runs.

    bench/montecarlo_bench.py [--runs 200] [--cell apstep_lsup_1] [-j N] [--builder ...]
                              [--out build/bench/montecarlo]

One row cell (default apstep_lsup_1) is built and extracted (measure/studies.py,
rowcells.py; not timed), then --runs Monte Carlo runs (the kit's mos_tt_stat with
mismatch, seeds 1000.., tt, VDD 1.20 V, the bench of reports/labs.md) go over -j
processes, as `make montecarlo` runs them. Writes OUT/report.md and OUT/bench.json (wall
time, seconds per run, runs per second, the machine's cores) and prints the report.
`make bench-montecarlo` runs it with 200 runs on every core.
"""
import argparse
import json
import os
import platform
import sys
import time

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, '..'))
from measure import studies  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--runs', type=int, default=200)
    ap.add_argument('--cell', default='apstep_lsup_1')
    ap.add_argument('--vdd', type=float, default=1.20)
    ap.add_argument('-j', type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument('--builder', default=None)
    ap.add_argument('--out', default=os.path.join(REPO, 'build', 'bench', 'montecarlo'))
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    t = time.time()
    s = studies.row_subject(a.cell, os.path.join(out, 'work'), a.builder)
    t_prep = time.time() - t
    libs = {k: studies.stat_lib(k, os.path.join(out, 'work', 'models')) for k in ('lv', 'hv')}
    pool = studies.mc_pool(libs, a.j)
    try:
        pool.submit(int, 0).result()      # workers started before the clock
        t = time.time()
        pts = studies.mc_runs(s, a.vdd, a.runs, os.path.join(out, 'work'), pool=pool)
        wall = time.time() - t
    finally:
        pool.shutdown()
    sm = studies.mc_summary(pts)
    res = {'cell': a.cell, 'runs': a.runs, 'jobs': a.j, 'vdd': a.vdd, 'cores': os.cpu_count(),
           'usable_cores': len(os.sched_getaffinity(0)), 'machine': platform.processor() or platform.machine(),
           'prepare_s': round(t_prep, 2), 'wall_s': round(wall, 2), 's_per_run': round(wall / a.runs, 4),
           'runs_per_s': round(a.runs / wall, 2), 'cpu_s_per_run': round(wall * a.j / a.runs, 3),
           'failed': sm['failed'], 'sim_errors': sm['sim_errors'],
           'tpd_rise_mean_ps': sm['tpd_rise']['mean'] and round(sm['tpd_rise']['mean'] * 1e12, 1),
           'tpd_rise_sigma_ps': sm['tpd_rise']['sigma'] and round(sm['tpd_rise']['sigma'] * 1e12, 1),
           'date': time.strftime('%Y-%m-%d %H:%M:%S')}
    with open(os.path.join(out, 'bench.json'), 'w') as f:
        json.dump(res, f, indent=1)
    md = '\n'.join([
        '# Monte Carlo benchmark', '',
        '%d runs of `%s` (kit mos_tt_stat + mismatch, tt, VDD %.2f V, bench of reports/labs.md) on %d processes '
        '(%d usable cores), %s.' % (a.runs, a.cell, a.vdd, a.j, res['usable_cores'], res['date']), '',
        '| build + extract (not timed) | wall time of the runs | per run | runs / s | process-seconds per run | '
        'failed |', '|---:|---:|---:|---:|---:|---:|',
        '| %.1f s | %.1f s | %.3f s | %.1f | %.2f s | %d |' % (t_prep, wall, wall / a.runs, a.runs / wall,
                                                             wall * a.j / a.runs, sm['failed']), ''])
    with open(os.path.join(out, 'report.md'), 'w') as f:
        f.write(md)
    print(md)
    return 0


if __name__ == '__main__':
    sys.exit(main())
