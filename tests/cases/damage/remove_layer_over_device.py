#!/usr/bin/python3
"""Remove a layer (default ThickGateOx) over one device: a thick-oxide (sg13_hv_*)
transistor becomes a thin-oxide (sg13_lv_*) one.

    remove_layer_over_device.py IN.gds OUT.gds --cell C
        (--near X,Y | --box X1,Y1,X2,Y2) [--layer ThickGateOx] [--grow UM]

Rule: the devices are the channels, GatPoly AND Activ (merged, flattened under C).
With --near the channel nearest the point (um) is taken, and the hole is its bounding
box grown by --grow (default 0: exactly the channel; snapped to the 5 nm grid). With
--box the hole is the box. The layer is flattened into C and the hole cut out of it.
Error if the layer does not cover the chosen channel (nothing to remove), or if the
hole would also uncover part of another channel (use a smaller --grow). Expected: LVS
reports the device as sg13_lv_* where the schematic says sg13_hv_*; DRC's thick-oxide
rules (TGO.*, in the kit's default extra rules) flag the hole.
"""
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import damagelib as dl  # noqa: E402


def main():
    import klayout.db as db
    ap = dl.parser(__doc__.split("\n")[1])
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--near")
    g.add_argument("--box")
    ap.add_argument("--layer", default="ThickGateOx")
    ap.add_argument("--grow", type=float, default=0.0)
    a = ap.parse_args()
    ld = dl.parse_layer(a.layer)
    ly, top = dl.load(a.inp, a.cell)
    dbu = ly.dbu
    grid = int(round(0.005 / dbu))
    layer = dl.region(ly, top, ld)
    if layer.is_empty():
        raise dl.DamageError("layer %s is empty in %s" % (dl.layer_name(ld), a.cell))
    chans = (dl.region(ly, top, dl.LAYERS["GatPoly"]) & dl.region(ly, top, dl.LAYERS["Activ"])).merged()
    chan_list = sorted(chans.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    if a.near:
        x, y = dl.parse_point(a.near)
        pt = db.Point(int(round(x / dbu)), int(round(y / dbu)))
        if not chan_list:
            raise dl.DamageError("no transistor channel (GatPoly AND Activ) in %s" % a.cell)

        def dist(p):
            return 0.0 if p.inside(pt) else min(e.distance_abs(pt) for e in p.each_edge())
        k = min(range(len(chan_list)), key=lambda i: (dist(chan_list[i]), i))
        target = chan_list[k]
        gr = int(round(a.grow / dbu / grid)) * grid
        hole = target.bbox().enlarged(gr, gr)
        if (db.Region(target) & layer).is_empty():
            raise dl.DamageError("%s does not cover the channel at %s: nothing to remove"
                                 % (dl.layer_name(ld), dl.dbox(ly, target.bbox())))
        others = db.Region()
        for i, p in enumerate(chan_list):
            if i != k:
                others.insert(p)
        hit = (others & layer) & db.Region(hole)
        if not hit.is_empty():
            raise dl.DamageError("the hole %s would also uncover another channel at %s; use a smaller --grow"
                                 % (dl.dbox(ly, hole), dl.dbox(ly, hit.bbox())))
    else:
        x1, y1, x2, y2 = dl.parse_box(a.box)
        hole = db.Box(int(round(x1 / dbu)), int(round(y1 / dbu)), int(round(x2 / dbu)), int(round(y2 / dbu)))
        target = None
    removed = layer & db.Region(hole)
    if removed.is_empty():
        raise dl.DamageError("%s has nothing inside %s" % (dl.layer_name(ld), dl.dbox(ly, hole)))
    dl.replace_layer(ly, top, ld, (layer - db.Region(hole)).merged())
    dl.write(ly, a.out)
    uncovered = [dl.dbox(ly, p.bbox()) for p in (chans & removed).each()]
    dl.report({"damage": "remove_layer_over_device", "cell": a.cell, "layer": dl.layer_name(ld),
               "hole_um": dl.dbox(ly, hole), "channels_uncovered_um": uncovered,
               "expected": "LVS: device class lv instead of hv; DRC: thick-oxide rules", "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
