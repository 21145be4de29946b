#!/usr/bin/python3
"""bench_views.py - `make bench-views`: how long the whole library's Liberty takes.

    bench_views.py --tool build/cmake/apstep-views --build DIR [-j 2] [--targets reports/targets/views.json]

Regenerates every cell's Liberty at each of its operating points (make_views.regenerate,
the very code `make views` and the regeneration check run) into DIR/out on -j workers,
then prints the wall time, the CPU time of the ngspice processes and their number, and
whether every file equals the committed one. With --targets it writes issue 19's row
"the whole library on 2 cores in <= 10 minutes" with what it measured (a list of one
object, the targets contract). A benchmark: nothing here asserts a time.
"""
import argparse
import json
import os
import resource
import sys
import time

sys.dont_write_bytecode = True
from flow.views import characterize  # noqa: E402
from flow.views import common  # noqa: E402
from flow.views import make_views  # noqa: E402

LIMIT_S = 600.0     # issue 19: the whole library, 2 cores, <= 10 minutes


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('--tool', required=True)
    ap.add_argument('--build', required=True)
    ap.add_argument('-j', '--jobs', type=int, default=2)
    ap.add_argument('--targets', default=None)
    a = ap.parse_args(argv)
    cells = list(common.cells())
    build = os.path.abspath(a.build)
    out = os.path.join(build, 'out')
    failures, runs = [], []
    t0 = time.time()
    load0 = os.getloadavg()[0]
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    timings = make_views.regenerate(cells, None, {'lib'}, out, os.path.join(build, 'work'), a.tool, a.jobs,
                                    log=print, failures=failures, counter=runs)
    wall = time.time() - t0
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)
    load = max(load0, os.getloadavg()[0])
    ncpu = os.cpu_count() or 1
    tasks = make_views.lib_tasks(cells)
    same = 0
    for cell, op in tasks:
        name = characterize.lib_name(cell, op) + '.lib'
        a_, b_ = os.path.join(common.VIEWS_DIR, 'lib', name), os.path.join(out, 'lib', name)
        if os.path.isfile(a_) and os.path.isfile(b_) and open(a_, 'rb').read() == open(b_, 'rb').read():
            same += 1
    print('bench-views: %d cells, %d Liberty files (%d failed), %d ngspice runs, %d workers: wall %.1f s '
          '(%.2f min), CPU of the child processes %.1f s (%.2f min on %d free cores); load average %.1f on %d '
          'cores; %d of %d equal the committed views/lib' % (
              len(cells), len(tasks), len(failures), len(runs), a.jobs, wall, wall / 60, cpu, cpu / a.jobs / 60,
              a.jobs, load, ncpu, same, len(tasks)))
    for cell, op, msg in failures:
        print('bench-views: %s %s failed: %s' % (cell, op, msg))
    if a.targets:
        met = wall <= LIMIT_S and not failures
        row = {'issue': 19,
               'item': 'make bench-views: the whole library\'s Liberty (%d cells, %d files) on %d workers, wall time'
                       % (len(cells), len(tasks), a.jobs),
               'limit': '<= 10 min on 2 cores',
               'measured': '%.1f min wall (%d ngspice runs, %.0f s CPU = %.1f min on %d free cores; load average '
                           '%.1f on %d cores during the run)' % (wall / 60, len(runs), cpu, cpu / a.jobs / 60, a.jobs,
                                                                 load, ncpu),
               'met': met,
               'reason': '' if met else (
                   '%d files failed to characterize' % len(failures) if failures else
                   'the machine was shared (load average %.1f on %d cores): the CPU time on %d free cores would be '
                   '%.1f min' % (load, ncpu, a.jobs, cpu / a.jobs / 60) if cpu / a.jobs <= LIMIT_S else
                   'ngspice time per table point: %.0f s CPU for %d points' % (
                       cpu, sum(1 for _ in tasks) * 49))}
        characterize.write_text(a.targets, json.dumps([row], indent=2) + '\n')
        print('wrote %s' % a.targets)
    return 1 if failures else 0


if __name__ == '__main__':
    sys.exit(main())
