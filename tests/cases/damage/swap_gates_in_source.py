#!/usr/bin/python3
"""Swap the gate nets of two devices in a symbolic source (a damaged copy).

    swap_gates_in_source.py IN.symlay OUT.symlay --a MP1 --b MP2

Used where the drawn gates are translation copies of each other, so swapping
them in the GDS cannot change connectivity (swap_gates.py refuses those): the
generator then builds and routes the cell with the two gates crossed, exactly
the layout a student who crossed them would submit. Exit 2 when a device is
not found.
"""
import argparse
import re
import sys


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("src")
    ap.add_argument("out")
    ap.add_argument("--a", required=True)
    ap.add_argument("--b", required=True)
    a = ap.parse_args()
    lines = open(a.src).read().split("\n")
    found = {}
    for i, line in enumerate(lines):
        m = re.match(r"\s*device\s+(\S+)\s", line)
        if m and m.group(1) in (a.a, a.b):
            g = re.search(r"\bg=(\S+)", line)
            if not g:
                sys.exit("swap_gates_in_source: %s: device %s has no g=" % (a.src, m.group(1)))
            found[m.group(1)] = (i, g.group(1))
    for name in (a.a, a.b):
        if name not in found:
            print("swap_gates_in_source: %s: no device %s" % (a.src, name), file=sys.stderr)
            return 2
    (ia, ga), (ib, gb) = found[a.a], found[a.b]
    if ga == gb:
        print("swap_gates_in_source: %s and %s share gate net %s: nothing to swap" % (a.a, a.b, ga), file=sys.stderr)
        return 2
    lines[ia] = re.sub(r"\bg=\S+", "g=" + gb, lines[ia])
    lines[ib] = re.sub(r"\bg=\S+", "g=" + ga, lines[ib])
    with open(a.out, "w") as f:
        f.write("\n".join(lines))
    print('{"damage": "swap_gates_in_source", "a": "%s", "b": "%s", "gate_a_now": "%s", "gate_b_now": "%s"}'
          % (a.a, a.b, gb, ga))
    return 0


if __name__ == "__main__":
    sys.exit(main())
