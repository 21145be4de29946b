#!/usr/bin/python3
"""Add a second top cell.

    two_tops.py IN.gds OUT.gds --cell C [--name EXTRA_TOP] [--empty]

Writes IN plus a new top cell NAME (default C + "_EXTRA") holding a 1 x 1 um Metal1
square (so it is a real cell with geometry that a check on C alone would never look
at; --empty leaves it without shapes). Error if NAME exists. Expected: drc.py and
lvs.py refuse the file (exit 2: more than one top cell) unless --allow-multiple-tops.
"""
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import damagelib as dl  # noqa: E402


def main():
    import klayout.db as db
    ap = dl.parser(__doc__.split("\n")[1])
    ap.add_argument("--name")
    ap.add_argument("--empty", action="store_true")
    a = ap.parse_args()
    ly, top = dl.load(a.inp, a.cell)
    name = a.name or a.cell + "_EXTRA"
    if ly.has_cell(name):
        raise dl.DamageError("cell %r already exists in %s" % (name, a.inp))
    c = ly.create_cell(name)
    if not a.empty:
        n = int(round(1.0 / ly.dbu))
        c.shapes(ly.layer(*dl.LAYERS["Metal1"])).insert(db.Box(0, 0, n, n))
    dl.write(ly, a.out)
    dl.report({"damage": "two_tops", "cell": a.cell, "added_top": name,
               "top_cells": sorted(t.name for t in ly.top_cells()), "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
