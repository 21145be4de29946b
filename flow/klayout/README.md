# flow/klayout: the kit's DRC and LVS, and KLayout glue

Every run of the kit's `run_drc.py` and `run_lvs.py` in the project (the main job, the
tests, the grader, the block check, the views, labs 6 and 7) goes through one runner:

| module | what |
|---|---|
| `drc.py` | `run_drc(gds, cell, run_dir)`: the kit's DRC (`--no_density`, extra rules on), counted from its report database; command line `drc.py --gds --cell --run-dir [--json] [--timeout] [--retries]` |
| `lvs.py` | `run_lvs(gds, cell, netlist, run_dir, run_mode)`: the kit's LVS, the verdict from the cross reference and the log; `run_lvs_net_only` for the kit's extraction alone (lab 6's pads); command line alike |
| `kitglue.py` | what both share: the kit's paths, the GDS check, `run_logged` (one kit run with a log and a timeout), `run_with_retries`, the cache keys, the result files |

## A run that crashes or hangs

KLayout 0.30.8 crashes now and then (signal 11, "Crash log written to ..." in the log) in
a worker thread of the kit's `sg13g2_maximal` deck, and once hung for 900 s at that deck's
first rule. Such a run gives no verdict. The runner:

- asks the kit for one thread in that deck: `run_drc.py --density_thr=1` (the kit's switch
  that sets `threads($threads)` in `sg13g2_maximal.drc`; its default is every CPU the machine
  has, not the CPUs the process may use). `APSTEP_DRC_THREADS=N` sets another count.
- runs a crashed run (KLayout's crash handler's lines in one of the logs, or the kit died of
  a signal) or a hung one (no end within the timeout: `--timeout`, `APSTEP_KIT_TIMEOUT`,
  `KIT_TIMEOUT` in make, 900 s there) again, at most twice (`APSTEP_KIT_RETRIES`). The new
  log starts with `# attempt N of at most 3; earlier: run 1 crashed: <cause>, log kept as
  <log>.attempt1`, the warning says the same, and the result lists each earlier run under
  `retried` (`attempt`, `cause`, `log`).
- raises `KitRunError` for a run that did not finish, whose first line names the cause (the
  log's first error line, e.g. `ERROR: Signal number: 11`) and the log's path; `--json OUT`
  then writes no `OUT` but `OUT` with `.error.json` (the table of `make` shows it; the next
  `make` runs the check again), and nothing is cached. Any other failure (a Python error of
  the kit's script, a missing deck) is not run again.

`tests/integration/test_kit_runner.py` shows each of these on a stand-in kit
(`tests/cases/fake_kit`), through make's own DRC rule.

## What the one thread costs

`make bench-drc-threads` (`bench/kit_drc_threads.py`: the kit's script straight, no
retries, no cache) runs each layout with `--density_thr=1` and with the machine's CPU count
in turn and reports wall and CPU time and crashes. Measured here on 2026-12-16 on the 8-CPU
machine shared with six other engineers (load average 15 to 24 throughout: wall times are
long and noisy; CPU time is the steadier figure):

| layout | threads | runs | crashed | CPU s (mean) | wall s (mean) |
|---|---|---|---|---|---|
| `apstep_lsdn_2_abut` (23.8 kB) | 1 | 6 | 0 | 25.1 | 55.3 |
| `apstep_lsdn_2_abut` | 8 | 6 | 1 | 27.2 | 68.0 |
| `apstep_lsup_1_abut` (39.5 kB) | 1 | 3 | 0 | 26.5 | 65.4 |
| `apstep_lsup_1_abut` | 8 | 3 | 0 | 31.6 | 149.0 |
| lab 6's five pads alone (19.7 MB) | 1 | 1 | 0 | 139.2 | 465.8 |
| lab 6's five pads alone | 8 | 1 | 0 | 163.5 | 522.7 |

On these layouts, the large one included, one thread cost less CPU time and, on this loaded
machine, less wall time too; the crash (1 in 10 runs with 8 threads here, 5 in 17 in the
issue's measurement) did not occur in the 10 runs with one. On an idle machine more threads
may finish the maximal deck of a large layout sooner: not measured here.

## Result caches

The kit's DRC and LVS are pure functions of their inputs, so a result is kept by a key of
every input: the layout's bytes, the cell, (LVS) the netlist's bytes and the mode, every file
of the kit's deck folder, the kit's Python and KLayout's version. The same layout checked
again (a cell built by `make` and by its test, a lab reference measured for the grader's
cache and then graded as a submission, lab 6's pads in four tests) gets the first run's
report database / lvsdb, log and extracted netlist, copied into the new run folder, and
its verdict (`cached` in the result). `build/cache/kit-drc` and `build/cache/kit-lvs`;
`APSTEP_DRC_CACHE` / `APSTEP_LVS_CACHE` = `off` or another folder. A netlist that includes
another file is never cached (its key would not see that file), nor the Magic+netgen route
of `lvs.py`, nor a run that did not finish. Test: `integration.drc_cache`.

## The rest

`row_abutment.py` (a row cell among the kit's cells), `kit_levelup.py` (the kit's
`sg13g2_LevelUp` cut out for comparison, never copied into the repository),
`pad_segment*.py` (lab 6's segment: build, check, bench), `snapshot.py` (a PNG of a layout).
