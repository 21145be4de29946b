"""A stand-in for the kit's run_lvs.py (see run_drc.py beside it): every call crashes as
KLayout 0.30.8 does (the crash handler's lines, no lvsdb), exit 1. Each call appends its
argument list to $APSTEP_FAKE_KIT_PLAN.lvs_calls."""
import json
import os
import sys

with open(os.environ["APSTEP_FAKE_KIT_PLAN"] + ".lvs_calls", "a") as f:
    f.write(json.dumps(sys.argv[1:]) + "\n")
print("stand-in kit LVS")
print("ERROR: Signal number: 11")
print("Crash log written to /root/.klayout/klayout_crash.log")
sys.exit(1)
