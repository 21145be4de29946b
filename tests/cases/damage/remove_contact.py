#!/usr/bin/python3
"""Disconnect one gate: remove every contact on one contacted poly polygon.

    remove_contact.py IN.gds OUT.gds --cell C [--near X,Y | --index N] [--list]

Rule: merge GatPoly (flattened under C); the candidates are the merged poly polygons
that carry at least one Cont ("gate heads": in these cells a gate is contacted on its
poly head outside Activ). Pick the one nearest the point --near (um; distance to the
polygon, 0 inside), or the --index-th in the order bottom-to-top, left-to-right
(default 0). Every Cont shape overlapping that polygon is deleted (from whichever cell
holds it), so the gate node loses all its contacts: the gate(s) on that poly become a
floating net, which LVS reports; DRC has no rule against an uncontacted head, so DRC
stays clean. --list prints the candidates and writes nothing.
"""
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import damagelib as dl  # noqa: E402


def point_poly_distance(poly, pt):
    if poly.inside(pt):
        return 0.0
    return min(e.distance_abs(pt) for e in poly.each_edge())


def main():
    import klayout.db as db
    ap = dl.parser(__doc__.split("\n")[1])
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--near")
    g.add_argument("--index", type=int)
    ap.add_argument("--list", action="store_true")
    a = ap.parse_args()
    ly, top = dl.load(a.inp, a.cell)
    heads = dl.gate_heads(ly, top)
    if not heads:
        raise dl.DamageError("no GatPoly polygon with a Cont on it in %s" % a.cell)
    listing = [{"index": k, "poly_bbox_um": dl.dbox(ly, p.bbox()), "contacts": c.count()}
               for k, (p, c) in enumerate(heads)]
    if a.list:
        dl.report({"candidates": listing})
        return
    if a.near:
        x, y = dl.parse_point(a.near)
        pt = db.Point(int(round(x / ly.dbu)), int(round(y / ly.dbu)))
        k = min(range(len(heads)), key=lambda i: (point_poly_distance(heads[i][0], pt), i))
    else:
        k = a.index or 0
        if not 0 <= k < len(heads):
            raise dl.DamageError("--index %d out of range: %d contacted poly polygons" % (k, len(heads)))
    target = heads[k][0]
    treg = db.Region(target)
    removed = dl.delete_rec(ly, top, dl.LAYERS["Cont"],
                            lambda p: not (db.Region(p) & treg).is_empty())
    if not removed:
        raise dl.DamageError("found no Cont shape to delete on the chosen poly (internal error)")
    dl.write(ly, a.out)
    dl.report({"damage": "remove_contact", "cell": a.cell, "poly_index": k,
               "poly_bbox_um": dl.dbox(ly, target.bbox()),
               "removed_cont": [{"cell": c, "box_um": [round(b.left, 4), round(b.bottom, 4),
                                                        round(b.right, 4), round(b.top, 4)]}
                                for c, b in removed],
               "expected": "LVS mismatch (floating gate net); DRC clean", "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
