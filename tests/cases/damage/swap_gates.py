#!/usr/bin/python3
"""Swap the gate connections of two transistors (e.g. a cross-coupled pair).

    swap_gates.py IN.gds OUT.gds --cell C [--a X,Y --b X,Y] [--allow-partial] [--list]

Rule ("mirror swap"): take two contacted gate-poly polygons A and B (merged GatPoly
under C carrying a Cont: see remove_contact.py), chosen as the ones nearest the
points --a and --b (um), or automatically. Mirror both, together with the Cont shapes
on them, about the axis midway between their channels (GatPoly inside Activ): a
vertical axis when the channels sit side by side, a horizontal one when stacked.
Metal is not touched. Because the channels are mirror images, each device keeps its
channel (same W and L, same source/drain), but its gate poly now carries the other
head's contact pattern, mirrored, which lands on the Metal1 lying there. In a
cross-coupled pair whose two heads are contacted at different places (as in the kit's
LevelUp), each gate thereby lands on the wire that fed the other gate: the gates are
swapped.

Checks, each a clear error: the channels must be exact mirror images; the mirror must
stay on the 5 nm grid; the moved poly must neither touch other poly nor make a channel
on other Activ; every moved contact must lie wholly on Metal1; and the gate nets
(probed through Metal1..TopMetal2 and vias) must be exchanged exactly, A's old net on
the contacts now over B and B's old net on those now over A (--allow-partial accepts any
change of connectivity). Without --a/--b the first pair in position order that passes
all checks is taken. DRC is not guaranteed clean: run it.
"""
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import damagelib as dl  # noqa: E402


def nearest(heads, pt):
    import klayout.db as db

    def dist(p):
        return 0.0 if p.inside(pt) else min(e.distance_abs(pt) for e in p.each_edge())
    return min(range(len(heads)), key=lambda i: (dist(heads[i][0]), i))


def try_pair(ly, top, heads, i, j, activ, poly_all, metal1, nets, grid_d):
    """Returns (plan, None) or (None, reason)."""
    import klayout.db as db
    pa, ca = heads[i]
    pb, cb = heads[j]
    ra, rb = db.Region(pa), db.Region(pb)
    cha, chb = (ra & activ), (rb & activ)
    if cha.is_empty() or chb.is_empty():
        return None, "a poly has no channel on Activ"
    ba, bb = cha.bbox(), chb.bbox()
    side = min(ba.top, bb.top) > max(ba.bottom, bb.bottom)      # y ranges overlap
    stacked = min(ba.right, bb.right) > max(ba.left, bb.left)   # x ranges overlap
    if side and not stacked:
        s2 = ba.left + ba.right + bb.left + bb.right
        if s2 % 2:
            return None, "mirror axis off the database grid"
        s = s2 // 2
        t = db.Trans(db.Trans.M90, db.Vector(s, 0))
        axis = ("x", s)
    elif stacked and not side:
        s2 = ba.bottom + ba.top + bb.bottom + bb.top
        if s2 % 2:
            return None, "mirror axis off the database grid"
        s = s2 // 2
        t = db.Trans(db.Trans.M0, db.Vector(0, s))
        axis = ("y", s)
    else:
        return None, "channels neither side by side nor stacked"
    if s % grid_d:
        return None, "mirrored shapes would be off the %d-dbu grid (axis sum %d)" % (grid_d, s)
    if not (cha.transformed(t) ^ chb).is_empty() or not (chb.transformed(t) ^ cha).is_empty():
        return None, "channels are not mirror images (W/L/position differ)"
    na, nb = ra.transformed(t), rb.transformed(t)
    others = poly_all - ra - rb
    if (na + nb).interacting(others).count():
        return None, "mirrored poly would touch other poly"
    if not ((na & activ) ^ chb).is_empty() or not ((nb & activ) ^ cha).is_empty():
        return None, "mirrored poly would cross other Activ"
    ca2, cb2 = ca.transformed(t), cb.transformed(t)
    for c in list(ca2.each()) + list(cb2.each()):
        if not (db.Region(c) - metal1).is_empty():
            return None, "a moved contact would not lie wholly on Metal1"

    def netset(reg):
        return sorted(set(nets.net_at(p.bbox().center().x * ly.dbu, p.bbox().center().y * ly.dbu)
                          for p in reg.each()))
    old_a, old_b = netset(ca), netset(cb)
    new_at_b, new_at_a = netset(ca2), netset(cb2)   # A's contacts now sit over B and vice versa
    if None in old_a + old_b + new_at_a + new_at_b:
        return None, "a contact is not on a Metal1 net"
    if len(old_a) != 1 or len(old_b) != 1 or old_a == old_b:
        return None, "the two gates are not on two distinct single nets"
    changed = (new_at_a != old_a) or (new_at_b != old_b)
    pure = (new_at_a == old_b) and (new_at_b == old_a)
    if not changed:
        return None, "mirroring would not change connectivity (symmetric heads)"
    return {"t": t, "axis": axis, "ra": ra, "rb": rb, "na": na, "nb": nb, "ca": ca, "cb": cb,
            "ca2": ca2, "cb2": cb2, "pure": pure}, None


def main():
    import klayout.db as db
    ap = dl.parser(__doc__.split("\n")[1])
    ap.add_argument("--a")
    ap.add_argument("--b")
    ap.add_argument("--allow-partial", action="store_true")
    ap.add_argument("--list", action="store_true")
    a = ap.parse_args()
    if bool(a.a) != bool(a.b):
        raise dl.DamageError("give both --a and --b, or neither")
    ly, top = dl.load(a.inp, a.cell)
    heads = dl.gate_heads(ly, top)
    if len(heads) < 2:
        raise dl.DamageError("need two contacted gate-poly polygons in %s, found %d" % (a.cell, len(heads)))
    if a.list:
        dl.report({"candidates": [{"index": k, "poly_bbox_um": dl.dbox(ly, p.bbox()), "contacts": c.count()}
                                  for k, (p, c) in enumerate(heads)]})
        return
    activ = dl.region(ly, top, dl.LAYERS["Activ"])
    poly_all = dl.region(ly, top, dl.LAYERS["GatPoly"])
    metal1 = dl.region(ly, top, dl.LAYERS["Metal1"])
    nets = dl.MetalNets(ly, top)
    grid_d = int(round(0.005 / ly.dbu))
    if a.a:
        pts = []
        for s in (a.a, a.b):
            x, y = dl.parse_point(s)
            pts.append(db.Point(int(round(x / ly.dbu)), int(round(y / ly.dbu))))
        i, j = nearest(heads, pts[0]), nearest(heads, pts[1])
        if i == j:
            raise dl.DamageError("--a and --b pick the same poly polygon %s" % dl.dbox(ly, heads[i][0].bbox()))
        plan, why = try_pair(ly, top, heads, i, j, activ, poly_all, metal1, nets, grid_d)
        if plan is None:
            raise dl.DamageError("cannot swap gates of polys %s and %s: %s"
                                 % (dl.dbox(ly, heads[i][0].bbox()), dl.dbox(ly, heads[j][0].bbox()), why))
        if not plan["pure"] and not a.allow_partial:
            raise dl.DamageError("mirroring changes connectivity but is not a clean exchange of the two "
                                 "gate nets (use --allow-partial to accept)")
    else:
        plan = None
        reasons = []
        for i in range(len(heads)):
            for j in range(i + 1, len(heads)):
                p, why = try_pair(ly, top, heads, i, j, activ, poly_all, metal1, nets, grid_d)
                if p is not None and (p["pure"] or a.allow_partial):
                    plan = p
                    break
                reasons.append("%s/%s: %s" % (i, j, why or "not a clean exchange"))
            if plan:
                break
        if plan is None:
            raise dl.DamageError("no pair of contacted gate polys in %s can be mirror-swapped:\n  %s"
                                 % (a.cell, "\n  ".join(reasons)))
    both = plan["ra"] + plan["rb"]
    gone_poly = dl.delete_rec(ly, top, dl.LAYERS["GatPoly"], lambda p: not (db.Region(p) & both).is_empty())
    conts = plan["ca"] + plan["cb"]
    gone_cont = dl.delete_rec(ly, top, dl.LAYERS["Cont"], lambda p: not (db.Region(p) & conts).is_empty())
    top.shapes(dl.layer_index(ly, dl.LAYERS["GatPoly"])).insert((plan["na"] + plan["nb"]).merged())
    top.shapes(dl.layer_index(ly, dl.LAYERS["Cont"])).insert(plan["ca2"] + plan["cb2"])
    dl.write(ly, a.out)
    dl.report({"damage": "swap_gates", "cell": a.cell,
               "poly_a_um": dl.dbox(ly, plan["ra"].bbox()), "poly_b_um": dl.dbox(ly, plan["rb"].bbox()),
               "mirror_axis": "%s=%.4f um" % (plan["axis"][0], plan["axis"][1] * ly.dbu),
               "poly_shapes_replaced": len(gone_poly), "cont_moved": len(gone_cont),
               "clean_exchange": plan["pure"],
               "expected": "LVS mismatch (gates exchanged); DRC should stay clean", "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
