#!/usr/bin/python3
"""run_timed.py OUT -- CMD...: run CMD, then write 'wall W cpu C' (seconds) to OUT; exit as CMD."""
import resource
import subprocess
import sys
import time

out, cmd = sys.argv[1], sys.argv[3:]
t0 = time.time()
rc = subprocess.call(cmd)
ru = resource.getrusage(resource.RUSAGE_CHILDREN)
with open(out, "w") as f:
    f.write("wall %.1f cpu %.1f\n" % (time.time() - t0, ru.ru_utime + ru.ru_stime))
sys.exit(rc)
