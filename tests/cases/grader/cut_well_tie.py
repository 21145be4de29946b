#!/usr/bin/python3
"""Cut a separate NWell's tie off its wire (lab 4: the body-bias well NB of the input
PMOS MPI no longer reaches the divider).

    cut_well_tie.py IN.gds OUT.gds --cell C [--well-near X,Y]

Rule: the well is the merged NWell polygon that holds a thin-oxide PMOS channel
(GatPoly AND Activ inside NWell, not under ThickGateOx); there must be exactly one, or
--well-near (um) picks the NWell polygon nearest the point. Its ntap is the Activ
inside that well that carries no channel. The tie's Metal1 is the merged Metal1
polygon(s) on that ntap's contacts; every Via1 on them is deleted, so the well keeps
its ntap, contacts and Metal1 pad, but the pad no longer reaches the route to the
divider. Checked (exit 2 otherwise): the ntap's Metal1 had at least one Via1, and after
the cut the ntap's net (probed through the metal stack) is that Metal1 alone.
Expected: DRC clean; LVS mismatch (MPI's bulk is a net of its own, not the divider's
node NB); the lab's body_bias_nwell check fails on the extracted netlist.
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
    ap.add_argument("--well-near")
    a = ap.parse_args()
    ly, top = dl.load(a.inp, a.cell)
    dbu = ly.dbu
    R = lambda name, merged=True: dl.region(ly, top, dl.LAYERS[name], merged)  # noqa: E731
    nwell, activ, poly, tgo = R("NWell"), R("Activ"), R("GatPoly"), R("ThickGateOx")
    chans = (activ & poly).merged()
    thin_p = (chans & nwell) - tgo
    wells = [w for w in nwell.each()]
    if a.well_near:
        x, y = dl.parse_point(a.well_near)
        pt = db.Point(int(round(x / dbu)), int(round(y / dbu)))

        def dist(p):
            b = p.bbox()
            dx, dy = max(b.left - pt.x, 0, pt.x - b.right), max(b.bottom - pt.y, 0, pt.y - b.top)
            return (dx * dx + dy * dy) ** 0.5
        well = min(wells, key=dist)
    else:
        cand = [w for w in wells if not (db.Region(w) & thin_p).is_empty()]
        if len(cand) != 1:
            raise dl.DamageError("%d NWell polygons hold a thin-oxide PMOS in %s; pick one with --well-near"
                                 % (len(cand), a.cell))
        well = cand[0]
    wr = db.Region(well)
    taps = [p for p in (activ & wr).merged().each() if (db.Region(p) & chans).is_empty()]
    if not taps:
        raise dl.DamageError("the NWell at %s has no ntap (Activ without a gate)" % dl.dbox(ly, well.bbox()))
    tap = db.Region()
    for p in taps:
        tap.insert(p)
    cont = R("Cont", False).interacting(tap)
    m1 = R("Metal1").interacting(cont)
    if m1.is_empty():
        raise dl.DamageError("the ntap at %s has no contacted Metal1" % dl.dbox(ly, tap.bbox()))
    vias = dl.delete_rec(ly, top, dl.LAYERS["Via1"], lambda q: not (db.Region(q) & m1).is_empty())
    if not vias:
        raise dl.DamageError("the ntap's Metal1 %s has no Via1: it is not wired upward, cut it another way"
                             % dl.dbox(ly, m1.bbox()))
    nets = dl.MetalNets(ly, top)
    c = next(m1.each()).bbox().center()
    n = nets.l2n.probe_net(nets.regs[0], db.DPoint(c.x * dbu, c.y * dbu))
    for i, name in enumerate(dl.METAL_STACK):
        if i and n is not None and not nets.l2n.shapes_of_net(n, nets.regs[i], True).is_empty():
            raise dl.DamageError("after removing the Via1, the ntap's net still reaches %s" % name)
    m1_net = nets.l2n.shapes_of_net(n, nets.regs[0], True).merged()
    if not (m1_net - m1).is_empty():
        raise dl.DamageError("the ntap's Metal1 runs on beyond its pad (%s): a Metal1 route, cut it another way"
                             % dl.dbox(ly, m1_net.bbox()))
    dl.write(ly, a.out)
    dl.report({"damage": "cut_well_tie", "cell": a.cell, "well_um": dl.dbox(ly, well.bbox()),
               "ntap_um": dl.dbox(ly, tap.bbox()),
               "via1_removed_um": [[round(v, 3) for v in (b.left, b.bottom, b.right, b.top)] for _, b in vias],
               "expected": "DRC clean; LVS mismatch (the separate NWell is no longer the divider's node)",
               "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
