#!/usr/bin/python3
"""Damaged copies of the routed apstep_edge block must fail the kit's LVS (issue 9) or the
supply check (issue 20).

    test_block_damage.py --check-dir D --fault iovdd|vddl|swap|vddl_drop --out O [--inst NAME]

D is block_check.py's --out folder of a block that passed (its stats.txt, LVS netlist,
and the GDS it checked, named in D/../check.json or given with --gds).
  iovdd  the layout: the Via2 cuts joining one up shifter's IOVDD bar to the IOVDD stripe
         are removed and a Via1 joins the bar to the cell's VDD rail instead (the cell's
         3.3 V side now on VDD). LVS must not match: shows the apstep cells' supply pins
         are really compared.
  vddl   the layout: the same for one wide-range shifter (apstep_lswr_*): the Via2 cut on its
         VDDL bar removed, a Metal2 strap from the bar to the cell's VDD rail and a Via1 on
         the rail (its low-voltage input side now on VDD). LVS must not match, naming the
         instance, VDDL and VDD.
  swap   the netlist: one apstep cell's input A and output X nets are exchanged. LVS must
         not match.
  vddl_drop  the routed database: the Via2 cut on one wide-range shifter's VDDL bar taken
         out of the VDDL special net (OpenROAD, on a copy of 6_final.odb); block_check.py's
         supply step (block_final.tcl: check_power_grid, the cuts on each bar) and verdict
         must fail on VDDL and name the instance. No ORFS run.
Exit 0 when the kit's LVS (deep) reports a mismatch (vddl_drop: the verdict fails as it
should), 1 when the fault was not caught, 2 on error.
"""
import argparse
import json
import os
import re
import sys

sys.dont_write_bytecode = True
ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, ROOT)
from flow import kit  # noqa: E402
from flow.klayout import lvs as klvs  # noqa: E402
from flow.openroad import block_check as bc  # noqa: E402
from flow.openroad.block_check import parse_stats  # noqa: E402

VIA1 = kit.layer("Via1")
METAL2 = kit.layer("Metal2")
VIA2 = kit.layer("Via2")
ROW_H = kit.site()[1]   # the kit's CoreSite height: one row


def vdd_rail_y(ls):
    """The y (um) of the VDD rail of an apstep cell: the middle of a two-row cell; the top of
    a one-row cell in an R0 row, its bottom in an MX row."""
    if ls["rows"] == 2:
        return ls["y"] + ROW_H
    return ls["y"] + (ROW_H if ls["orient"] in ("R0", "MY") else 0.0)


def strap_box(ls):
    """The Metal2 strap (um) from a cell's supply bar to its VDD rail, along the bar, with
    0.145 um past the rail's middle for the Via1 pad (inside the bar for IOVDD, which crosses
    the rail)."""
    x0, y0, x1, y1 = ls["bar"]
    yr = vdd_rail_y(ls)
    return x0, min(y0, yr - 0.145), x1, max(y1, yr + 0.145)


def strap_is_free(gds, design, ls):
    """No Metal2 of another net (routing, cell wiring) where the strap would go."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(design)
    dbu = ly.dbu
    box = db.Box(*[int(round(v / dbu)) for v in strap_box(ls)])
    bar = db.Box(*[int(round(v / dbu)) for v in ls["bar"]])
    m2 = ly.find_layer(*METAL2)
    near = db.Region(top.begin_shapes_rec_overlapping(m2, box.enlarged(210, 210))).merged()
    own = near.interacting(db.Region(bar))      # the bar and the metal touching it
    return (near - own).interacting(db.Region(box.enlarged(210, 210))).is_empty()


def damage_supply(gds, design, ls, out_gds):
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
        raise SystemExit("test_block_damage: no Via2 cut found on the %s bar of %s" % (ls.get("supply_pin"), ls["inst"]))
    # a Metal2 strap from the bar to the cell's VDD rail (IOVDD's bar crosses the rail: the
    # strap lies inside it) and a Via1 where it crosses the rail
    top.shapes(ly.layer(*METAL2)).insert(db.Box(*[int(round(v / dbu)) for v in strap_box(ls)]))
    yc = vdd_rail_y(ls)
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


DROP_TCL = r"""
# one wide-range shifter's VDDL Via2 cuts taken out of the VDDL special net
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set inst [$block findInst $::env(DROP_INST)]
set it [$inst findITerm $::env(DROP_PIN)]
set b [$it getBBox]
set n 0
foreach sw [[$it getNet] getSWires] {
  foreach sb [$sw getWires] {
    if { ![$sb isVia] } { continue }
    set cx [expr {([$sb xMin] + [$sb xMax]) / 2}]
    set cy [expr {([$sb yMin] + [$sb yMax]) / 2}]
    if { $cx >= [$b xMin] && $cx <= [$b xMax] && $cy >= [$b yMin] && $cy <= [$b yMax] } {
      odb::dbSBox_destroy $sb
      incr n
    }
  }
}
puts "dropped $n"
write_db $::env(DROP_ODB)
"""


def damage_drop(results, design, ls, out):
    """6_final.odb without the Via2 cuts on ls's supply bar; block_final.tcl and the verdict
    on it: the failures (list)."""
    tcl = os.path.join(out, "drop.tcl")
    with open(tcl, "w") as f:
        f.write(DROP_TCL)
    odb = os.path.join(out, design + "_no_drop.odb")
    rc, text, _ = bc.openroad(tcl, {"BLOCK_ODB": os.path.join(results, "6_final.odb"), "DROP_ODB": odb,
                                    "DROP_INST": ls["inst"], "DROP_PIN": ls["supply_pin"]},
                              os.path.join(out, "drop.log"))
    m = re.search(r"^dropped (\d+)", text, re.M)
    if rc != 0 or not m or int(m.group(1)) == 0 or not os.path.isfile(odb):
        raise SystemExit("test_block_damage: no Via2 cut dropped from %s (rc %d), see %s"
                         % (ls["inst"], rc, os.path.join(out, "drop.log")))
    print("damage: %s (%s): %s Via2 cut(s) on its %s bar taken out of the routed database"
          % (ls["inst"], ls["master"], m.group(1), ls["supply_pin"]))
    stats = os.path.join(out, "stats.txt")
    rc, text, _ = bc.openroad(os.path.join(bc.HERE, "block_final.tcl"), {
        "BLOCK_ODB": odb, "BLOCK_CDL_OUT": os.path.join(out, design + ".openroad.cdl"), "BLOCK_STATS_OUT": stats,
        "BLOCK_CDL_MASTERS": " ".join([bc.KIT_CDL] + bc.apstep_cdls())}, os.path.join(out, "final.log"))
    if rc != 0 or not os.path.isfile(stats):
        raise SystemExit("test_block_damage: block_final.tcl failed on the damaged database (rc %d), see %s"
                         % (rc, os.path.join(out, "final.log")))
    return bc.verdict({"stats": parse_stats(stats)}, design)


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
    ap.add_argument("--fault", required=True, choices=("iovdd", "vddl", "swap", "vddl_drop"))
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
    if a.fault in ("iovdd", "vddl"):
        pin = a.fault.upper()
        cands = [a.inst] if a.inst else [d["inst"] for d in stats["ls"] if d.get("supply_pin") == pin]
        free = [c for c in cands if strap_is_free(gds, a.design, by_name[c])]
        if not free:
            raise SystemExit("test_block_damage: no %s cell whose strap to VDD crosses no other Metal2 (%s)" % (pin, cands))
        name = free[0]
        ls = by_name[name]
        lay = os.path.join(a.out, a.design + "_%s_on_vdd.gds" % a.fault)
        n = damage_supply(gds, a.design, ls, lay)
        print("damage: %s (%s, %s): %d Via2 cut(s) to %s removed, Metal2 strap and Via1 to VDD at (%.3f, %.3f)"
              % (name, ls["master"], ls["orient"], n, pin, (ls["bar"][0] + ls["bar"][2]) / 2, vdd_rail_y(ls)))
        net = netlist
    elif a.fault == "vddl_drop":
        name = a.inst or [d["inst"] for d in stats["ls"] if d.get("supply_pin") == "VDDL"][0]
        bad = damage_drop(os.path.dirname(gds), a.design, by_name[name], a.out)
        for b in bad:
            print("verdict: FAIL " + b)
        want = ["check_power_grid VDDL: FAILED", "%s: VDDL bar with 0 cuts" % name]
        missing = [w for w in want if not any(b.startswith(w) for b in bad)]
        if missing:
            print("FAIL: block_check's verdict on the damaged database lacks %s" % missing)
            return 1
        print("PASS: check_power_grid -net VDDL and the cut count caught the missing drop on %s" % name)
        return 0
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
        if a.fault in ("iovdd", "vddl") and not {a.fault.upper(), "VDD"} <= nets:
            print("FAIL: %s and VDD are not among the mismatched nets" % a.fault.upper())
            return 1
    print("PASS: the kit's LVS (%s) caught the damage (%s)" % (r.get("engine"), a.fault))
    return 0


if __name__ == "__main__":
    sys.exit(main())
