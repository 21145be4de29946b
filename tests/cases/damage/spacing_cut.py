#!/usr/bin/python3
"""Narrow the gap between two shapes on a layer below the layer's spacing rule.

    spacing_cut.py IN.gds OUT.gds --cell C [--layer Metal1] [--rule-key M1_b]
                   [--gap UM] [--max-search UM] [--rules-json FILE]

Rule: merge the layer (flattened under C) into polygons; among all pairs of disjoint
polygons take the facing edge pairs (projection metrics) whose gap is legal (>= the
rule value) and below --max-search; take the smallest gap (ties broken by position,
lower-left first). Grow the first polygon of that pair toward the second with a
rectangle spanning the facing part of the edges, so that the gap becomes --gap
(default: 80 % of the rule, on the 5 nm grid). A candidate is skipped when the facing
part is shorter than the layer's minimum width (<prefix>_a) or when the patch would
come closer than the rule to any third polygon, so exactly one new spacing violation
is made, between the two chosen polygons. The patch is written into C (flat).

The rule value is read from the rule JSON that the kit's run_drc.py uses
(libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json, falling back to
libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json, like the kit), never
retyped. --rule-key defaults to M<n>_b for Metal<n> (M1_b for Metal1).
"""
import math
import os
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import damagelib as dl  # noqa: E402


def default_key(name):
    if name.startswith("Metal") and name[5:].isdigit():
        return "M%s_b" % name[5:]
    if name.startswith("TopMetal"):
        return "TM%s_b" % name[8:]
    return None


def main():
    import klayout.db as db
    ap = dl.parser(__doc__.split("\n")[1])
    ap.add_argument("--layer", default="Metal1")
    ap.add_argument("--rule-key")
    ap.add_argument("--gap", type=float, help="new gap in um (default 80%% of the rule)")
    ap.add_argument("--max-search", type=float, default=1.0, help="only gaps below this (um)")
    ap.add_argument("--rules-json")
    a = ap.parse_args()
    ld = dl.parse_layer(a.layer)
    lname = dl.layer_name(ld)
    key = a.rule_key or default_key(lname)
    if not key:
        raise dl.DamageError("no default rule key for layer %s: give --rule-key" % lname)
    if a.rules_json:
        import json
        rpath = a.rules_json
        with open(rpath) as f:
            rules = json.load(f)
    else:
        rpath, rules = dl.rule_values()
    rule = dl.find_rule(rules, key)
    if rule is None:
        raise dl.DamageError("rule %s not found in %s" % (key, rpath))
    grid = dl.find_rule(rules, "grid") or 0.005
    width_key = key[:-2] + "_a" if key.endswith("_b") else None
    minw = dl.find_rule(rules, width_key) if width_key else None

    ly, top = dl.load(a.inp, a.cell)
    dbu = ly.dbu
    g = int(round(grid / dbu))
    rule_d = int(round(rule / dbu))
    if a.gap is not None:
        target = int(round(a.gap / dbu))
    else:
        target = int(math.floor(0.8 * rule / grid)) * g
    if target % g or target <= 0 or target >= rule_d:
        raise dl.DamageError("gap %.4f um must be on the %.3f um grid, > 0 and < the rule %.3f um"
                             % (target * dbu, grid, rule))
    merged = dl.region(ly, top, ld)
    polys = sorted(merged.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
    if len(polys) < 2:
        raise dl.DamageError("layer %s in %s has %d polygon(s): need two disjoint ones" % (lname, a.cell, len(polys)))
    maxd = int(round(a.max_search / dbu))
    cands = []
    for i, pi in enumerate(polys):
        for j, pj in enumerate(polys):
            if i == j:
                continue
            bi, bj = pi.bbox(), pj.bbox()
            if not bi.enlarged(maxd, maxd).touches(bj):
                continue
            eps = db.Region(pi).separation_check(db.Region(pj), maxd, False, db.Region.Projection)
            for ep in eps.each():
                e1, e2 = ep.first, ep.second
                d = ep.distance()
                if d < rule_d:
                    continue
                hor = e1.dy() == 0 and e2.dy() == 0
                ver = e1.dx() == 0 and e2.dx() == 0
                if not (hor or ver):
                    continue
                if hor:
                    lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
                    hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
                else:
                    lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
                    hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
                if hi - lo <= 0:
                    continue
                cands.append((d, -(hi - lo), lo, i, j, hor, e1, e2, lo, hi))
    cands.sort(key=lambda c: (c[0], c[1], c[2], c[3], c[4]))
    minw_d = int(round(minw / dbu)) if minw else 0
    chosen = None
    skipped = 0
    for d, _, _, i, j, hor, e1, e2, lo, hi in cands:
        if hi - lo < minw_d:
            skipped += 1
            continue
        if hor:     # horizontal edges: grow in y
            y1, y2 = e1.p1.y, e2.p1.y
            s = 1 if y2 > y1 else -1
            patch = db.Box(lo, y1, hi, y2 - s * target)
        else:
            x1, x2 = e1.p1.x, e2.p1.x
            s = 1 if x2 > x1 else -1
            patch = db.Box(x1, lo, x2 - s * target, hi)
        others = db.Region()
        for k, pk in enumerate(polys):
            if k not in (i, j):
                others.insert(pk)
        pr = db.Region(patch)
        if not pr.separation_check(others, rule_d).is_empty() or pr.interacting(others).count():
            skipped += 1
            continue
        grown = (db.Region(polys[i]) + pr).merged()
        viol = grown.separation_check(db.Region(polys[j]), rule_d)
        if viol.is_empty():
            skipped += 1
            continue
        chosen = (d, i, j, patch, viol)
        break
    if chosen is None:
        raise dl.DamageError("no pair of disjoint %s polygons in %s with a legal gap (>= %.3f um, < %.3f um) "
                             "facing over at least %.3f um could be narrowed without touching a third "
                             "polygon (%d candidates looked at)"
                             % (lname, a.cell, rule, a.max_search, (minw or 0), len(cands)))
    d, i, j, patch, viol = chosen
    li = dl.layer_index(ly, ld, create=True)
    top.shapes(li).insert(patch)
    dl.write(ly, a.out)
    dl.report({"damage": "spacing_cut", "cell": a.cell, "layer": lname, "rule_key": key,
               "rule_um": rule, "rules_json": rpath, "old_gap_um": round(d * dbu, 4),
               "new_gap_um": round(target * dbu, 4),
               "grown_polygon_bbox_um": dl.dbox(ly, polys[i].bbox()),
               "other_polygon_bbox_um": dl.dbox(ly, polys[j].bbox()),
               "patch_um": dl.dbox(ly, patch), "expected_drc_rule": key.replace("_", "."),
               "candidates_skipped": skipped, "out": a.out})


if __name__ == "__main__":
    dl.main_wrapper(main)
