"""A stand-in for the kit's run_drc.py (tests/integration/test_kit_runner.py puts it where
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py would be). What each call does is
the next line of the plan file $APSTEP_FAKE_KIT_PLAN:
  ok     a clean run: both decks' logs and an empty merged report database, exit 0
  crash  what the kit's run looks like when KLayout 0.30.8 crashes in the sg13g2_maximal
         deck: the main deck done, the crash handler's lines, the kit's traceback, exit 1
  hang   no end (sleeps)
  error  a Python exception of the kit's script that is no crash, exit 1
Each call appends its argument list to $APSTEP_FAKE_KIT_PLAN.calls."""
import json
import os
import sys
import time

args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if a.startswith("--") and "=" in a)
plan = os.environ["APSTEP_FAKE_KIT_PLAN"]
with open(plan + ".calls", "a") as f:
    f.write(json.dumps(sys.argv[1:]) + "\n")
with open(plan) as f:
    steps = f.read().split()
with open(plan + ".calls") as f:
    n = len(f.read().splitlines())
what = steps[min(n, len(steps)) - 1]
run_dir = args["run_dir"]
stem = os.path.splitext(os.path.basename(args["path"]))[0]
prefix = os.path.join(run_dir, "%s_%s_" % (stem, args["topcell"]))
EMPTY = "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database><categories/><cells/><items/></report-database>\n"
print("stand-in kit DRC, step %d: %s" % (n, what), flush=True)
if what == "hang":
    time.sleep(3600)
if what == "error":
    raise RuntimeError("stand-in failure that is no crash")
with open(prefix + "main.log", "w") as f:
    f.write("main deck done\n")
with open(prefix + "sg13g2_maximal.log", "w") as f:
    f.write("Rule NW.c1: 0 error(s)\n")
if what == "crash":
    with open(prefix + "main.lyrdb", "w") as f:
        f.write(EMPTY)
    print("Number of DRC errors for maximum rule set: 0ERROR: Signal number: 11")
    print("/usr/local/bin/klayout.bin +0x3d91")
    print("Crash log written to /root/.klayout/klayout_crash.log", end="")
    print("Traceback (most recent call last):")
    print("  File \"run_drc.py\", line 580, in run_check")
    print("subprocess.CalledProcessError: Command 'klayout -b -r sg13g2_maximal.drc' returned non-zero exit status 11.")
    sys.exit(1)
with open(prefix + "full.lyrdb", "w") as f:
    f.write(EMPTY)
sys.exit(0)
