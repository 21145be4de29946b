#!/usr/bin/python3
"""Break the abutment of a slice: one supply rail stops short of a side edge.

    break_abutment.py IN.gds OUT.gds --cell C [--rail VDD] [--edge right] [--gap 0.1]
                      [--template templates/slice80.tmpl]

The rail (name, layer and rows from the slice template, `rail NAME LAYER rows R1 R2`)
is the merged polygon of its layer (flattened under C) that crosses the rail's centre
line next to --edge of the cell's bounding box. A band --gap wide (um, on the 5 nm grid)
is cut off its end at that edge, on the drawing layer and on the layer's pin datatype
(LAYER/2) alike, so the rail ends --gap before the edge. The cell's bounding box is
unchanged (the other rails still reach both edges).

Why this is an abutment fault and nothing else: the cell by itself keeps every rule (a
rail end is just a line end, and the side keep-out holds no other metal), so the single-cell
DRC stays clean and LVS, extraction and simulation see the same circuit. Only when slices
sit side by side at the pad pitch does the rail end face its neighbour's rail across a
gap of --gap (below the metal's minimum spacing, M1.b 0.18 um / M3.b 0.21 um): the kit DRC
of the array reports the spacing violation at the shared edge, and the supply of the
row is open there. Checks, each a clear error (exit 2): the rail exists and reaches the
edge before the cut; exactly gap x rail height of metal is removed.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "damage"))
import damagelib as dl  # noqa: E402

REPO = os.path.normpath(os.path.join(HERE, "..", "..", ".."))


def read_template(path):
    """(grid, {rail name: (layer, row1, row2)}) from a slice template."""
    grid, rails = None, {}
    with open(path) as f:
        for ln in f:
            t = ln.split("#", 1)[0].split()
            if len(t) >= 2 and t[0] == "grid":
                grid = float(t[1])
            elif len(t) >= 6 and t[0] == "rail" and t[3] == "rows":
                rails[t[1]] = (t[2], int(t[4]), int(t[5]))
    if grid is None or not rails:
        raise dl.DamageError("template %s has no grid or no rails" % path)
    return grid, rails


def main():
    import klayout.db as db
    ap = dl.parser(__doc__.split("\n")[1])
    ap.add_argument("--rail", default="VDD")
    ap.add_argument("--edge", choices=("left", "right"), default="right")
    ap.add_argument("--gap", type=float, default=0.1)
    ap.add_argument("--template", default=os.path.join(REPO, "templates", "slice80.tmpl"))
    a = ap.parse_args()
    grid_um, rails = read_template(a.template)
    if a.rail not in rails:
        raise dl.DamageError("no rail %r in %s (rails: %s)" % (a.rail, a.template, ", ".join(sorted(rails))))
    lname, r1, r2 = rails[a.rail]
    if lname not in dl.LAYERS:
        raise dl.DamageError("rail layer %s is not a known drawing layer" % lname)
    ld = dl.LAYERS[lname]
    pin = (ld[0], 2)
    ly, top = dl.load(a.inp, a.cell)
    dbu = ly.dbu
    g5 = int(round(0.005 / dbu))
    gap = int(round(a.gap / dbu / g5)) * g5
    if gap <= 0:
        raise dl.DamageError("--gap must be at least 0.005 um")
    bb = top.bbox()
    ymid = int(round((r1 + r2) / 2 * grid_um / dbu))
    xe = bb.right if a.edge == "right" else bb.left
    layer = dl.region(ly, top, ld)
    probe = db.Box(xe - g5, ymid - g5, xe, ymid + g5) if a.edge == "right" else \
        db.Box(xe, ymid - g5, xe + g5, ymid + g5)
    rail = None
    for p in layer.each():
        if (db.Region(probe) - db.Region(p)).is_empty():
            rail = p
            break
    if rail is None:
        raise dl.DamageError("rail %s (%s rows %d-%d) does not reach the %s edge of %s"
                             % (a.rail, lname, r1, r2, a.edge, a.cell))
    rb = rail.bbox()
    # the rail's end: its extent in y where it touches the edge
    edge_part = (db.Region(rail) & db.Region(db.Box(xe - g5, rb.bottom, xe + g5, rb.top))).bbox()
    if a.edge == "right":
        band = db.Box(xe - gap, edge_part.bottom, xe, edge_part.top)
    else:
        band = db.Box(xe, edge_part.bottom, xe + gap, edge_part.top)
    new = (layer - db.Region(band)).merged()
    removed = layer.area() - new.area()
    if removed != band.area():
        raise dl.DamageError("the cut band %s is not all rail metal (removed %d of %d dbu^2)"
                             % (dl.dbox(ly, band), removed, band.area()))
    dl.replace_layer(ly, top, ld, new)
    pin_li = dl.layer_index(ly, pin)
    if pin_li is not None:
        pr = dl.region(ly, top, pin)
        dl.replace_layer(ly, top, pin, (pr - db.Region(band)).merged())
    if top.bbox() != bb:
        raise dl.DamageError("the cut changed the cell's bounding box (%s -> %s)"
                             % (dl.dbox(ly, bb), dl.dbox(ly, top.bbox())))
    dl.write(ly, a.out)
    dl.report({"damage": "break_abutment", "cell": a.cell, "rail": a.rail, "layer": lname, "edge": a.edge,
               "gap_um": gap * dbu, "cut_um": dl.dbox(ly, band), "rail_um": dl.dbox(ly, rb),
               "expected": "single-cell DRC clean; the abutted array has a spacing violation at the shared "
                           "edge (the rail does not continue across it)", "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
