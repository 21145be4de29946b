#!/usr/bin/python3
"""Cut an inner node: open a gap across one wire so the node falls into two pieces.

    cut_wire.py IN.gds OUT.gds --cell C --layer Metal2 --at X,Y [--gap UM]

The wire is the merged polygon of --layer (flattened under C) that contains the point
--at (um). The cut is a band --gap wide (default 0.3 um, on the 5 nm grid) across the
wire's short side at that point: horizontal for a wire taller than wide, vertical
otherwise. The layer is rewritten flat into C with the band removed. Checks, each a
clear error (exit 2): the point must lie on the layer; after the cut, the metal on the
two sides of the band must be two different nets (probed through Metal1..TopMetal2 and
the vias), i.e. the cut really splits the node and there is no second path around it.
Expected: DRC clean (both stubs stay wider and longer than the minimum), LVS mismatch.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "damage"))
import damagelib as dl  # noqa: E402


def main():
    import klayout.db as db
    ap = dl.parser(__doc__.split("\n")[1])
    ap.add_argument("--layer", default="Metal2")
    ap.add_argument("--at", required=True)
    ap.add_argument("--gap", type=float, default=0.3)
    a = ap.parse_args()
    ld = dl.parse_layer(a.layer)
    ly, top = dl.load(a.inp, a.cell)
    dbu = ly.dbu
    x, y = dl.parse_point(a.at)
    pt = db.Point(int(round(x / dbu)), int(round(y / dbu)))
    layer = dl.region(ly, top, ld)
    wire = next((p for p in layer.each() if p.inside(pt)), None)
    if wire is None:
        raise dl.DamageError("no %s at (%.3f, %.3f) um in %s" % (dl.layer_name(ld), x, y, a.cell))
    grid = int(round(0.005 / dbu))
    half = int(round(a.gap / 2 / dbu / grid)) * grid
    b = wire.bbox()
    if b.height() >= b.width():      # vertical wire: cut across it horizontally
        band = db.Box(b.left - grid, pt.y - half, b.right + grid, pt.y + half)
        probes = [(x, (pt.y - half - 2 * grid) * dbu), (x, (pt.y + half + 2 * grid) * dbu)]
    else:
        band = db.Box(pt.x - half, b.bottom - grid, pt.x + half, b.top + grid)
        probes = [((pt.x - half - 2 * grid) * dbu, y), ((pt.x + half + 2 * grid) * dbu, y)]
    before = dl.MetalNets(ly, top)
    li = dl.layer_index(ly, ld)
    stack_idx = dl.METAL_STACK.index(dl.layer_name(ld)) if dl.layer_name(ld) in dl.METAL_STACK else None
    if stack_idx is None:
        raise dl.DamageError("--layer must be a metal of %s" % ", ".join(dl.METAL_STACK[::2]))
    dl.replace_layer(ly, top, ld, (layer - db.Region(band)).merged())
    after = dl.MetalNets(ly, top)

    def net(nets, p):
        import klayout.db as kdb
        n = nets.l2n.probe_net(nets.regs[stack_idx], kdb.DPoint(*p))
        return None if n is None else n.cluster_id
    n0, n1 = [net(after, p) for p in probes]
    if n0 is None or n1 is None:
        raise dl.DamageError("the wire is too short around (%.3f, %.3f) um: no metal left on one side of the cut"
                             % (x, y))
    if n0 == n1:
        raise dl.DamageError("cutting %s at (%.3f, %.3f) um does not split the node (another path joins the "
                             "two sides)" % (dl.layer_name(ld), x, y))
    _ = before, li
    dl.write(ly, a.out)
    dl.report({"damage": "cut_wire", "cell": a.cell, "layer": dl.layer_name(ld), "at_um": [x, y],
               "cut_um": dl.dbox(ly, band), "wire_um": dl.dbox(ly, b),
               "expected": "DRC clean; LVS mismatch (a node split in two)", "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
