#!/usr/bin/python3
"""Damaged copies of the routed apstep_edge block must fail the kit's LVS (issue 9).

    test_block_damage.py --check-dir D --fault iovdd|swap --out O [--inst NAME]

D is block_check.py's --out folder of a block that passed (its stats.txt, LVS netlist,
and the GDS it checked, named in D/../check.json or given with --gds).
  iovdd  the layout: the Via2 cuts joining one up shifter's IOVDD bar to the IOVDD stripe
         are removed and a Via1 joins the bar to the cell's VDD rail instead (the cell's
         3.3 V side now on VDD). LVS must not match: shows the apstep cells' supply pins
         are really compared.
  swap   the netlist: one apstep cell's input A and output X nets are exchanged. LVS must
         not match.
Exit 0 when the kit's LVS (deep) reports a mismatch, 1 when it matches (the fault was not
caught), 2 on error.
"""
import argparse
import json
import os
import re
import sys

sys.dont_write_bytecode = True
ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
from flow import kit  # noqa: E402
from flow.klayout import lvs as klvs  # noqa: E402
from flow.openroad.block_check import parse_stats  # noqa: E402



def damage_iovdd(gds, design, ls, out_gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(design)
    dbu = ly.dbu
    x0, y0, x1, y1 = ls["bar"]
    bar = db.Box(int(round(x0 / dbu)), int(round(y0 / dbu)), int(round(x1 / dbu)), int(round(y1 / dbu)))
    v2 = ly.find_layer(*kit.layer("Via2"))
    v1 = ly.layer(*kit.layer("Via1"))
    removed = 0
    # cuts drawn in the top cell
    shapes = top.shapes(v2)
    for s in list(shapes.each_overlapping(bar)):
        shapes.erase(s)
        removed += 1
    # cuts in via cells instanced in the top cell
    for inst in list(top.each_overlapping_inst(bar)):
        child = ly.cell(inst.cell_index)
        if child.name.startswith(("apstep_", "sg13g2_")):
            continue
        if v2 is not None and not child.shapes(v2).is_empty():
            inst.delete()
            removed += 1
    if removed == 0:
        raise SystemExit("test_block_damage: no Via2 cut found on the IOVDD bar of %s" % ls["inst"])
    # a Via1 on the bar where it crosses the cell's VDD rail (middle of the two rows)
    yc = ls["y"] + kit.site()[1]
    xc = (x0 + x1) / 2
    h = 0.095
    top.shapes(v1).insert(db.Box(int(round((xc - h) / dbu)), int(round((yc - h) / dbu)),
                                 int(round((xc + h) / dbu)), int(round((yc + h) / dbu))))
    ly.write(out_gds)
    return removed


def damage_swap(netlist, inst, master, out_net):
    with open(netlist) as f:
        text = f.read()
    m = re.search(r"^\.SUBCKT\s+%s\s+(.*)$" % re.escape(master), text, re.M | re.I)
    if not m:
        raise SystemExit("test_block_damage: no .SUBCKT %s in %s" % (master, netlist))
    ports = m.group(1).split()
    lines = text.split("\n")
    hit = 0
    for i, ln in enumerate(lines):
        t = ln.split()
        if t and t[0].upper() == ("X" + inst).upper() and t[-1] == master:
            nets = t[1:-1]
            if len(nets) != len(ports):
                raise SystemExit("test_block_damage: %s has %d nets for %d ports" % (inst, len(nets), len(ports)))
            a, x = ports.index("A"), ports.index("X")
            nets[a], nets[x] = nets[x], nets[a]
            lines[i] = " ".join([t[0]] + nets + [master])
            hit += 1
    if hit != 1:
        raise SystemExit("test_block_damage: instance %s (%s) found %d times in %s" % (inst, master, hit, netlist))
    with open(out_net, "w") as f:
        f.write("\n".join(lines))


def top_mismatch(lvsdb, design):
    """(nets, subcircuits) the kit's cross reference does not match in the top circuit."""
    import klayout.db as db
    l = db.LayoutVsSchematic()
    l.read(lvsdb)
    x = l.xref()
    nets, subs = set(), set()
    for cp in x.each_circuit_pair():
        c = cp.first() or cp.second()
        if c is None or c.name.lower() != design.lower():
            continue
        for n in x.each_net_pair(cp):
            if n.status() != db.NetlistCrossReference.Match:
                nets.update(o.name.upper() for o in (n.first(), n.second()) if o is not None and o.name)
        for sp in x.each_subcircuit_pair(cp):
            if sp.status() != db.NetlistCrossReference.Match and sp.second() is not None:
                subs.add(sp.second().name.upper())
    return nets, subs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--check-dir", required=True)
    ap.add_argument("--fault", required=True, choices=("iovdd", "swap"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--design", default="apstep_edge")
    ap.add_argument("--gds")
    ap.add_argument("--inst")
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    check_json = os.path.join(os.path.dirname(os.path.abspath(a.check_dir)), "check.json")
    gds = a.gds
    if not gds:
        with open(check_json) as f:
            gds = json.load(f)["gds"]
    stats = parse_stats(os.path.join(a.check_dir, "stats.txt"))
    netlist = os.path.join(a.check_dir, a.design + ".lvs.cdl")
    by_name = {d["inst"]: d for d in stats["ls"]}
    if a.fault == "iovdd":
        name = a.inst or "u_up1_0"
        ls = by_name[name]
        lay = os.path.join(a.out, a.design + "_iovdd_on_vdd.gds")
        n = damage_iovdd(gds, a.design, ls, lay)
        print("damage: %s (%s): %d Via2 cut(s) to IOVDD removed, Via1 to VDD added at (%.3f, %.3f)"
              % (name, ls["master"], n, (ls["bar"][0] + ls["bar"][2]) / 2, ls["y"] + kit.site()[1]))
        net = netlist
    else:
        name = a.inst or "u_dn_en"
        ls = by_name[name]
        net = os.path.join(a.out, a.design + "_swap.cdl")
        damage_swap(netlist, name, ls["master"], net)
        print("damage: %s (%s): nets of A and X exchanged in the netlist" % (name, ls["master"]))
        lay = gds
    r = klvs.run_lvs(lay, a.design, net, os.path.join(a.out, "lvs"), run_mode="deep")
    print(klvs.format_report(r))
    if r["match"]:
        print("FAIL: the kit's LVS matched the damaged block (%s)" % a.fault)
        return 1
    if r.get("engine") == "klayout":
        nets, subs = top_mismatch(r["lvsdb"], a.design)
        print("mismatched in %s: nets %s; instances %s" % (a.design, sorted(nets)[:12], sorted(subs)))
        want = name.upper()
        if want not in subs and ("X" + want) not in subs:
            print("FAIL: the mismatch does not name the damaged instance %s" % name)
            return 1
        if a.fault == "iovdd" and not {"IOVDD", "VDD"} <= nets:
            print("FAIL: IOVDD and VDD are not among the mismatched nets")
            return 1
    print("PASS: the kit's LVS (%s) caught the damage (%s)" % (r.get("engine"), a.fault))
    return 0


if __name__ == "__main__":
    sys.exit(main())
