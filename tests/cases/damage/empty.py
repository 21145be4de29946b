#!/usr/bin/python3
"""Write an empty GDS.

    empty.py IN.gds OUT.gds --cell C [--mode nocells|zero|emptycell]

nocells (default): a valid GDS library with the same database unit and no cells.
zero: a 0-byte file. emptycell: a valid GDS with one cell named C and no shapes.
IN is read only for its database unit (and to check --cell is in it).
Expected: drc.py / lvs.py exit 2 ("holds no cells" / "empty (0 bytes)" / "cell is empty").
"""
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import damagelib as dl  # noqa: E402


def main():
    import klayout.db as db
    ap = dl.parser(__doc__.split("\n")[1])
    ap.add_argument("--mode", choices=("nocells", "zero", "emptycell"), default="nocells")
    a = ap.parse_args()
    src, _ = dl.load(a.inp, a.cell)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    if a.mode == "zero":
        open(a.out, "wb").close()
    else:
        ly = db.Layout()
        ly.dbu = src.dbu
        if a.mode == "emptycell":
            ly.create_cell(a.cell)
        dl.write(ly, a.out)
    dl.report({"damage": "empty", "cell": a.cell, "mode": a.mode, "bytes": os.path.getsize(a.out), "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
