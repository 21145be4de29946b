#!/usr/bin/python3
"""Remove one transistor from a layout: its channel's Activ and GatPoly polygons and
every contact on them (lab 5: the isolation clamp MNC).

    remove_device.py IN.gds OUT.gds --cell C --near X,Y

Rule: the channels are GatPoly AND Activ (merged, flattened under C); the one nearest
the point --near (um) is the device. Its Activ polygon (the merged diffusion that holds
the channel) and its GatPoly polygon (the merged poly stripe, with its contact head)
are deleted, and so is every Cont on either of them; metal, implants and ThickGateOx
stay as drawn, so the wires that reached the device now end on nothing. Error (exit 2)
if that Activ or that GatPoly also carries another channel (the device shares its
diffusion or its gate with a neighbour: removing it would take the neighbour too).
Expected: DRC clean, LVS mismatch (one device fewer than the schematic).
"""
import os
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "damage"))
import damagelib as dl  # noqa: E402


def main():
    import klayout.db as db
    ap = dl.parser(__doc__.split("\n")[1])
    ap.add_argument("--near", required=True)
    a = ap.parse_args()
    ly, top = dl.load(a.inp, a.cell)
    dbu = ly.dbu
    x, y = dl.parse_point(a.near)
    pt = db.Point(int(round(x / dbu)), int(round(y / dbu)))
    activ = dl.region(ly, top, dl.LAYERS["Activ"])
    poly = dl.region(ly, top, dl.LAYERS["GatPoly"])
    chans = list((activ & poly).merged().each())
    if not chans:
        raise dl.DamageError("no transistor channel (GatPoly AND Activ) in %s" % a.cell)

    def dist(p):       # to the channel's box (channels are rectangles)
        b = p.bbox()
        dx = max(b.left - pt.x, 0, pt.x - b.right)
        dy = max(b.bottom - pt.y, 0, pt.y - b.top)
        return (dx * dx + dy * dy) ** 0.5
    chan = min(chans, key=lambda p: (dist(p), p.bbox().left, p.bbox().bottom))
    cr = db.Region(chan)
    a_poly = next(p for p in activ.each() if not (db.Region(p) & cr).is_empty())
    g_poly = next(p for p in poly.each() if not (db.Region(p) & cr).is_empty())
    for what, p in (("Activ", a_poly), ("GatPoly", g_poly)):
        n = sum(1 for c in chans if not (db.Region(c) & db.Region(p)).is_empty())
        if n != 1:
            raise dl.DamageError("the %s polygon of the device at %s carries %d channels: not a device of its own"
                                 % (what, dl.dbox(ly, chan.bbox()), n))
    gone = db.Region(a_poly) + db.Region(g_poly)
    removed = {}
    for name, region_poly in (("Activ", a_poly), ("GatPoly", g_poly)):
        target = db.Region(region_poly)
        removed[name] = dl.delete_rec(ly, top, dl.LAYERS[name],
                                      lambda q, t=target: not (db.Region(q) & t).is_empty())
    removed["Cont"] = dl.delete_rec(ly, top, dl.LAYERS["Cont"], lambda q: not (db.Region(q) & gone).is_empty())
    left = (dl.region(ly, top, dl.LAYERS["Activ"]) & dl.region(ly, top, dl.LAYERS["GatPoly"])).merged()
    if left.count() != len(chans) - 1:
        raise dl.DamageError("expected %d channels left, found %d" % (len(chans) - 1, left.count()))
    dl.write(ly, a.out)
    dl.report({"damage": "remove_device", "cell": a.cell, "near_um": [x, y], "channel_um": dl.dbox(ly, chan.bbox()),
               "removed": {k: len(v) for k, v in removed.items()},
               "expected": "DRC clean; LVS mismatch (a device missing)", "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
