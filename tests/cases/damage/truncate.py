#!/usr/bin/python3
"""Cut a GDS file to its first N bytes (a broken download / a crashed writer).

    truncate.py IN.gds OUT.gds --cell C [--bytes N | --fraction F]

Default: half the file (--fraction 0.5), rounded down. --cell is checked to be in IN
(for a uniform interface) but otherwise unused. Error if N is not below the size.
Expected: drc.py / lvs.py exit 2, "GDS file is unreadable".
"""
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import damagelib as dl  # noqa: E402


def main():
    ap = dl.parser(__doc__.split("\n")[1])
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--bytes", type=int)
    g.add_argument("--fraction", type=float, default=0.5)
    a = ap.parse_args()
    dl.load(a.inp, a.cell)
    size = os.path.getsize(a.inp)
    n = a.bytes if a.bytes is not None else int(size * a.fraction)
    if not 0 <= n < size:
        raise dl.DamageError("--bytes %d must be >= 0 and below the file size %d" % (n, size))
    with open(a.inp, "rb") as f:
        data = f.read(n)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "wb") as f:
        f.write(data)
    dl.report({"damage": "truncate", "cell": a.cell, "bytes": n, "of": size, "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
