#!/usr/bin/python3
"""Damage a row cell (a standard-cell row cell: prBoundary outline, Metal1 rails on the row
edges) the ways lab 8 must catch.

    row_damage.py IN.gds OUT.gds --cell C --mode rail_short [--rail-y 3.78] [--gap 0.1]
    row_damage.py IN.gds OUT.gds --cell C --mode well_near_edge [--to-edge 0.5]
    row_damage.py IN.gds OUT.gds --cell C --mode pin_moved [--pin X] [--dy 1.08]

rail_short      the Metal1 rail centred on y = --rail-y (drawing and pin datatype) stops
                --gap um before the right edge of the outline. The cell alone keeps every
                rule (a line end); beside a kit cell its rail faces the neighbour's across
                --gap, below M1.b: an abutment fault, and the rail no longer matches the
                LEF's full-width rail.
well_near_edge  the NWell that reaches furthest right (in lab 8 the IOVDD well) is widened
                to --to-edge um from the right edge of the outline. The cell alone keeps
                every rule; a kit neighbour's VDD NWell reaches 0.30 um past its own edge,
                so the two wells of different nets come closer than NW.b1 (1.80 um): an
                abutment fault.
pin_moved       the pin shape and label of --pin move by --dy um (a student who put the pin
                elsewhere than the lab's LEF says): LVS is unchanged when the wire is under
                the new place, the LEF check is not.
Each mode checks that it changed what it says (exit 2 with the reason otherwise).
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "damage"))
import damagelib as dl  # noqa: E402

# (layer, datatype) by the kit's own names, from the kit's description (flow/kit.py, which
# damagelib puts on the path)
PR_BOUNDARY = dl.kit.layer("prBoundary.boundary")
METAL1, METAL1_PIN = dl.kit.layer("Metal1"), dl.kit.layer("Metal1.pin")
NWELL = dl.kit.layer("NWell")


def outline(ly, top):
    li = ly.find_layer(*PR_BOUNDARY)
    b = top.dbbox_per_layer(li) if li is not None else None
    if b is None or b.empty():
        raise dl.DamageError("%s has no prBoundary %d/%d: not a row cell" % (top.name, *PR_BOUNDARY))
    return b


def cut(ly, top, ld, box):
    """Remove box (um) from layer ld under top (flattened into top). Returns the area removed (um2)."""
    import klayout.db as db
    li = dl.layer_index(ly, ld)
    if li is None:
        return 0.0
    before = dl.region(ly, top, ld)
    hole = db.Region(db.DBox(*box).to_itype(ly.dbu))
    after = before - hole
    dl.replace_layer(ly, top, ld, after)
    return (before.area() - after.area()) * ly.dbu * ly.dbu


def main():
    import klayout.db as db
    ap = dl.parser(__doc__.split("\n")[1])
    ap.add_argument("--mode", required=True, choices=("rail_short", "well_near_edge", "pin_moved"))
    ap.add_argument("--rail-y", type=float, default=dl.kit.site()[1])   # the VDD rail of a one-row cell
    ap.add_argument("--gap", type=float, default=0.1)
    ap.add_argument("--to-edge", type=float, default=0.5)
    ap.add_argument("--pin", default="X")
    ap.add_argument("--dy", type=float, default=1.08)
    a = ap.parse_args()
    ly, top = dl.load(a.inp, a.cell)
    b = outline(ly, top)
    rep = {"damage": "row_" + a.mode, "cell": a.cell, "out": a.out, "outline_um": [b.left, b.bottom, b.right, b.top]}
    if a.mode == "rail_short":
        box = (b.right - a.gap, a.rail_y - 0.3, b.right + 1.0, a.rail_y + 0.3)
        removed = cut(ly, top, METAL1, box)
        cut(ly, top, METAL1_PIN, box)
        if removed <= 0:
            raise dl.DamageError("no Metal1 rail at y = %g reaches the right edge x = %g" % (a.rail_y, b.right))
        rep.update(rail_y=a.rail_y, gap_um=a.gap, removed_um2=round(removed, 4))
    elif a.mode == "well_near_edge":
        wells = list(dl.region(ly, top, NWELL).each())
        if not wells:
            raise dl.DamageError("%s has no NWell" % a.cell)
        w = max(wells, key=lambda p: p.bbox().right)
        wb = w.bbox().to_dtype(ly.dbu)
        target = b.right - a.to_edge
        if wb.right >= target:
            raise dl.DamageError("the rightmost NWell already reaches x = %g, past %g" % (wb.right, target))
        grown = dl.region(ly, top, NWELL) + db.Region(db.DBox(wb.right - 0.01, wb.bottom, target, wb.top)
                                                      .to_itype(ly.dbu))
        dl.replace_layer(ly, top, NWELL, grown.merged())
        rep.update(well_was_um=[wb.left, wb.bottom, wb.right, wb.top], well_right_now=target,
                   to_edge_um=a.to_edge)
    else:
        moved = 0
        dv = db.DTrans(db.DVector(0, a.dy))
        for metal in (8, 10, 30):                  # Metal1, Metal2, Metal3: label on /25, pin shape on /2
            lt, lp = dl.layer_index(ly, (metal, 25)), dl.layer_index(ly, (metal, 2))
            if lt is None:
                continue
            labels = [s for s in top.shapes(lt).each() if s.is_text() and s.text_string == a.pin]
            at = [s.dtext.trans.disp.to_p() for s in labels]
            shapes = [s for s in top.shapes(lp).each() if not s.is_text() and any(s.dbbox().contains(p) for p in at)] \
                if lp is not None else []
            for s in labels + shapes:
                s.transform(dv)
                moved += 1
        rep.update(pin=a.pin, dy_um=a.dy, moved=moved)
    dl.write(ly, a.out)
    dl.report(rep)


if __name__ == "__main__":
    dl.main_wrapper(main)
