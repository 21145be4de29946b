#!/usr/bin/python3
"""Cut the kit's own sg13g2_LevelUp out of the kit at run time (never committed), for
validating drc.py / lvs.py and the damage scripts.

    kit_levelup.py --out-dir DIR [--cell sg13g2_LevelUp]

Writes DIR/<cell>.gds (the cell and its subtree, copied with klayout.db) and two
netlists cut from libs.ref/sg13g2_io/cdl/sg13g2_io.cdl:

  DIR/<cell>.kit.cdl    the kit's subcircuit as it is. The whole kit CDL does not
                        read in the kit's LVS (R lines without values), and this
                        subcircuit does not match its own layout: its substrate tie
                        is written "XR0 vss sub! / ptap1 ..." which the kit's netlist
                        reader drops, while the layout extracts a ptap1 device.
  DIR/<cell>.cdl        the same with that line rewritten as a resistor element
                        "RR0 vss sub! ptap1 A=<a>p P=<p>u", A and P computed from the
                        layout's tie (Activ and pSD inside the Substrate marker 40/0,
                        outside NWell), which the kit compares exactly. With it the
                        kit's LVS reports a match.

Prints the paths as JSON.
"""
import argparse
import json
import os
import re
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
from flow.klayout.kitglue import kit_dir  # noqa: E402
from flow.errors import FlowError  # noqa: E402
from flow import log  # noqa: E402
LOG = log.get(__name__, __file__)

CODES = {
    "APS-KIT-001": "the kit's GDS has no cell of that name",
    "APS-KIT-002": "not exactly one substrate tie in the cut cell",
    "APS-KIT-003": "the kit's CDL has no .SUBCKT of that name",
}


def cut_gds(cell, out_gds):
    import klayout.db as db
    src = os.path.join(kit_dir(), "libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds")
    ly = db.Layout()
    ly.read(src)
    if not ly.has_cell(cell):
        raise FlowError("APS-KIT-001", "%s has no cell %s" % (src, cell))
    out = db.Layout()
    out.dbu = ly.dbu
    top = out.create_cell(cell)
    top.copy_tree(ly.cell(cell))
    out.write(out_gds)
    return out


def tie_area_perimeter(ly):
    import klayout.db as db
    top = ly.top_cell()

    def reg(l, d=0):
        return db.Region(top.begin_shapes_rec(ly.layer(l, d))).merged()
    tie = (reg(1) & reg(14) & reg(40)) - reg(31)
    polys = list(tie.each())
    if len(polys) != 1:
        raise FlowError("APS-KIT-002", "expected one substrate tie, found %d" % len(polys))
    p = polys[0]
    return p.area() * ly.dbu * ly.dbu, p.perimeter() * ly.dbu


def cut_cdl(cell):
    src = os.path.join(kit_dir(), "libs.ref", "sg13g2_io", "cdl", "sg13g2_io.cdl")
    out, on = [], False
    with open(src) as f:
        for ln in f:
            tok = ln.split()
            if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
                on = True
            if on:
                out.append(ln)
                if tok and tok[0].lower() == ".ends":
                    break
    if not out:
        raise FlowError("APS-KIT-003", "no .SUBCKT %s in %s" % (cell, src))
    return "".join(out)


def main():
    log.setup()
    ap = argparse.ArgumentParser()
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--cell", default="sg13g2_LevelUp")
    a = ap.parse_args()
    os.makedirs(a.out_dir, exist_ok=True)
    gds = os.path.join(a.out_dir, a.cell + ".gds")
    try:
        ly = cut_gds(a.cell, gds)
        kit_cdl = cut_cdl(a.cell)
    except FlowError as e:
        LOG.error("%s", e)
        return 2
    kpath = os.path.join(a.out_dir, a.cell + ".kit.cdl")
    with open(kpath, "w") as f:
        f.write(kit_cdl)
    area, perim = tie_area_perimeter(ly)
    fixed, n = re.subn(r"(?mi)^X(\S+)\s+(\S+)\s+(\S+)\s+/\s+ptap1\b.*$",
                       lambda m: "R%s %s %s ptap1 A=%.6gp P=%.6gu" % (m.group(1), m.group(2), m.group(3),
                                                                       area, perim), kit_cdl)
    fpath = os.path.join(a.out_dir, a.cell + ".cdl")
    with open(fpath, "w") as f:
        f.write(fixed)
    print(json.dumps({"gds": gds, "cdl": fpath, "kit_cdl": kpath, "ptap1_rewritten": n,
                      "tie_area_um2": round(area, 6), "tie_perimeter_um": round(perim, 6)}))


if __name__ == "__main__":
    sys.exit(main())
