#!/usr/bin/python3
"""Swap the gates of the cross-coupled PMOS pair, in the source, and build it.

    swap_cross_gates.py SOURCE.symlay OUT.gds [--builder build/cmake/apstep-build]

Finds in the .symlay the two PMOS devices whose gate is the other's drain (the
cross-coupled loads: MP1 d=XB g=X, MP2 d=X g=XB), exchanges their gate nets (MP1 g=XB,
MP2 g=X: each becomes diode-connected), writes the changed source beside OUT and builds
it with apstep-build, so the result is a legal, DRC-clean layout wired wrongly: exactly
the mistake of a student who swapped the two gate connections.

Why not KLayout geometry: tests/cases/damage/swap_gates.py (mirror the two gate heads)
refuses this layout, rightly: both heads are contacted at mirror-image places, so the
mirror changes no connection ("symmetric heads"); any other geometric swap needs a
crossing in metal that the layout has no room for without new DRC faults. Expected:
DRC clean, LVS mismatch naming MP1 and MP2's gates (the kit's KLayout comparer stops
with an internal error on this netlist: the grader compares itself then).
Exit 2 with a message when there is no such pair or the build fails.
"""
import argparse
import os
import re
import subprocess
import sys

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))


def fail(msg):
    print("swap_cross_gates.py: error: %s" % msg, file=sys.stderr)
    sys.exit(2)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[1])
    ap.add_argument("source")
    ap.add_argument("out")
    ap.add_argument("--builder", default=os.path.join(REPO, "build", "cmake", "apstep-build"))
    ap.add_argument("--templates", default=os.path.join(REPO, "templates"))
    a = ap.parse_args()
    try:
        lines = open(a.source).read().splitlines(True)
    except OSError as e:
        fail("cannot read %s: %s" % (a.source, e))
    dev = {}
    for i, ln in enumerate(lines):
        t = ln.split("#")[0].split()
        if len(t) > 2 and t[0] == "device" and t[2].endswith("pmos"):
            kv = dict(x.split("=", 1) for x in t if "=" in x)
            dev[t[1]] = (i, kv.get("d"), kv.get("g"))
    pair = None
    for n1, (i1, d1, g1) in dev.items():
        for n2, (i2, d2, g2) in dev.items():
            if n1 < n2 and g1 == d2 and g2 == d1 and d1 != d2:
                pair = (n1, n2)
    if pair is None:
        fail("no cross-coupled PMOS pair (gate of each = drain of the other) in %s" % a.source)
    for name, new_gate in ((pair[0], dev[pair[1]][2]), (pair[1], dev[pair[0]][2])):
        i = dev[name][0]
        lines[i], n = re.subn(r"\bg=\S+", "g=" + new_gate, lines[i], count=1)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    src = os.path.splitext(os.path.abspath(a.out))[0] + ".symlay"
    with open(src, "w") as f:
        f.writelines(lines)
    if not os.path.isfile(a.builder):
        fail("builder not found: %s (run make tools)" % a.builder)
    p = subprocess.run([a.builder, src, "--templates", a.templates, "--gds", a.out], capture_output=True, text=True)
    if p.returncode != 0:
        fail("apstep-build failed on the swapped source %s:\n%s" % (src, p.stderr + p.stdout))
    print('{"damage": "swap_cross_gates", "pair": ["%s", "%s"], "source": "%s", "out": "%s", '
          '"expected": "DRC clean; LVS mismatch (gates of the cross-coupled pair swapped)"}'
          % (pair[0], pair[1], src, a.out))


if __name__ == "__main__":
    main()
