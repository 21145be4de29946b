#!/usr/bin/python3
"""The secondary supplies' stripes (flow/openroad/apstep_supplies.txt) reach every apstep
cell's supply bar in every row the flow can put the cell on (issue 20; no ORFS run, < 1 s).

From the cells' LEF (views/lef) and the data file, with pdngen's reading of an offset (the
stripe's centre above the bottom of each VSS-bottom row pair, every 7.56 um):
  * every secondary supply pin of an apstep cell (USE POWER, not VDD) has a line;
  * a two-row cell (R0 on an even row pair) and a one-row cell in an R0 (even) row and in an
    MX (odd) row each have a stripe of its net across its bar wide enough for one Via2 cut
    with its Metal2 and Metal3 pads (0.29 um of overlap), as apstep_iovdd.tcl drops it;
  * stripes of different supplies keep 0.50 um apart (pdngen silently dropped a VDDL stripe
    set 0.40 um from the IOVDD stripe).
And the check fails on damaged copies of the data: VDDL with no MX stripe, a VDDL stripe
too close to IOVDD, and a supply line missing.

    test_supplies.py --results DIR   (the built block's ORFS results; a few seconds)
also runs the flow's own PRE_GLOBAL_ROUTE_TCL (apstep_iovdd.tcl) on the block's database
before global routing (DIR/4_cts.odb) with one wide-range shifter in an odd row (MX: flipped
into the odd row next to its own when the placer put it in an even one): a Via2 drops onto its
VDDL bar from pdngen's MX stripe and check_power_grid passes on every supply; with the MX
stripes taken out of the database the hook stops (FLW-9104) naming the cell.
Exit 1 on any failure.
"""
import argparse
import os
import re
import sys
import tempfile

sys.dont_write_bytecode = True
REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)
from flow import kit  # noqa: E402
from flow.openroad import block_check as bc  # noqa: E402
from flow.views.check_lef import parse_lef  # noqa: E402

ROW_H = kit.site()[1]   # the kit's CoreSite height: one row
PAIR = 2 * ROW_H
CUT_SPAN = 0.29        # Via2 0.19 + its pads' 0.05 end enclosure on each side (apstep_iovdd.tcl: 0.145)
MIN_GAP = 0.50         # between stripes of different supplies (pdngen, measured)
res = []


def rec(name, ok, why=""):
    res.append(bool(ok))
    print("%s %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else ": " + str(why)[:2000]), flush=True)


def bars():
    """[(cell, pin, orientation, y0, y1)]: each secondary supply bar in row-pair coordinates,
    for every row the flow puts the cell on."""
    out = []
    for c in bc.APSTEP_CELLS:
        m = parse_lef(os.path.join(REPO, "views", "lef", c + ".lef"))[c]
        rows = int(round(m["size"][1] / ROW_H))
        for p, pin in m["pins"].items():
            if pin["use"] != "POWER" or p == "VDD":
                continue
            for layer, x0, y0, x1, y1 in pin["rects"]:
                if layer != "Metal2":
                    continue
                out.append((c, p, "R0", y0, y1))
                if rows == 1:     # MX in the odd row above: y -> ROW_H + (ROW_H - y) in the pair
                    out.append((c, p, "MX", 2 * ROW_H - y1, 2 * ROW_H - y0))
    return out


def stripes(table):
    """{net: [(y0, y1)]} in row-pair coordinates."""
    return {s["net"]: [(o - s["width"] / 2, o + s["width"] / 2) for o in s["offsets"]] for s in table}


def problems(table):
    bad = []
    pin_net = {s["pin"]: s["net"] for s in table}
    st = stripes(table)
    for c, p, orient, y0, y1 in bars():
        if p not in pin_net:
            bad.append("%s: supply pin %s has no line in apstep_supplies.txt" % (c, p))
            continue
        best = max([min(y1, s1) - max(y0, s0) for s0, s1 in st[pin_net[p]]] or [0])
        if best < CUT_SPAN - 1e-9:
            bad.append("%s %s: no %s stripe across its %s bar %.3f..%.3f (best overlap %.3f um)"
                       % (c, orient, pin_net[p], p, y0, y1, best))
    nets = sorted(st)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            for a0, a1 in st[a]:
                for b0, b1 in st[b]:
                    for k in (-1, 0, 1):       # neighbouring row pairs too
                        gap = max(b0 + k * PAIR - a1, a0 - (b1 + k * PAIR))
                        if gap < MIN_GAP - 1e-9:
                            bad.append("%s stripe %.3f..%.3f and %s stripe %.3f..%.3f: %.3f um apart"
                                       % (a, a0, a1, b, b0 + k * PAIR, b1 + k * PAIR, gap))
    return bad


def damaged(edit):
    with open(bc.SUPPLIES_TXT) as f:
        lines = f.read().splitlines()
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as f:
        f.write("\n".join(edit(ln) for ln in lines) + "\n")
    try:
        return problems(bc.supply_table(f.name))
    finally:
        os.remove(f.name)


MX_TCL = r"""
# a wide-range shifter flipped into an odd row next to its even one (MX), then the flow's hook
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set inst [$block findInst $::env(MX_INST)]
set rh [[[lindex [$block getRows] 0] getSite] getHeight]
set ys {}
foreach r [$block getRows] { lappend ys [lindex [$r getOrigin] 1] }
set y0 [lindex [lsort -integer $ys] 0]
set nrows [llength [lsort -unique $ys]]
lassign [$inst getLocation] x y
set k [expr {($y - $y0) / $rh}]
# on an even row: into the odd row above (below when it is the top row), MX; on an odd row the
# placer has put it MX already: it stays (either way the hook meets it in an MX row)
if { $k % 2 == 0 } { set nk [expr {$k + 1 < $nrows ? $k + 1 : $k - 1}] } else { set nk $k }
$inst setPlacementStatus PLACED
$inst setOrient MX
$inst setLocation $x [expr {$y0 + $nk * $rh}]
puts "moved [$inst getName] from row $k to row $nk [$inst getOrient]"
# every wide-range shifter now in an MX row (the placer may have put others there too)
foreach i [$block getInsts] {
  if { [string match apstep_lswr_* [[$i getMaster] getName]] && [$i getOrient] == "MX" } { puts "mx_inst [$i getName]" }
}
if { $::env(MX_DROP_STRIPES) } {
  # the VDDL stripes of the MX rows (centred 6.56 um above each row pair) out of the database
  set n 0
  foreach sw [[$block findNet VDDL] getSWires] {
    foreach sb [$sw getWires] {
      if { [$sb isVia] || [[$sb getTechLayer] getName] != "Metal3" } { continue }
      if { ((([$sb yMin] + [$sb yMax]) / 2 - $y0) % (2 * $rh)) > $rh } { odb::dbSBox_destroy $sb; incr n }
    }
  }
  puts "removed $n MX stripes"
}
source $::env(APSTEP_HOOK)
set it [$inst findITerm VDDL]
set b [$it getBBox]
set cuts 0
foreach sw [[$block findNet VDDL] getSWires] {
  foreach sb [$sw getWires] {
    if { ![$sb isVia] } { continue }
    set cx [expr {([$sb xMin] + [$sb xMax]) / 2}]
    set cy [expr {([$sb yMin] + [$sb yMax]) / 2}]
    if { $cx >= [$b xMin] && $cx <= [$b xMax] && $cy >= [$b yMin] && $cy <= [$b yMax] } { incr cuts }
  }
}
puts "mx_cuts $cuts"
"""


def run_mx(results, out, drop):
    tcl = os.path.join(out, "mx.tcl")
    with open(tcl, "w") as f:
        f.write(MX_TCL)
    inst = "u_wr2_0"
    rc, text, _ = bc.openroad(tcl, {"BLOCK_ODB": os.path.join(results, "4_cts.odb"), "MX_INST": inst,
                                    "MX_DROP_STRIPES": "1" if drop else "0",
                                    "APSTEP_HOOK": os.path.join(bc.HERE, "apstep_iovdd.tcl")},
                              os.path.join(out, "mx_%s.log" % ("nostripe" if drop else "ok")))
    return inst, rc, text


ap = argparse.ArgumentParser()
ap.add_argument("--results")
ap.add_argument("--out")
a = ap.parse_args()
if a.results:
    out = a.out or tempfile.mkdtemp(prefix="apstep_supplies_")
    os.makedirs(out, exist_ok=True)
    inst, rc, text = run_mx(a.results, out, False)
    m = re.search(r"^mx_cuts (\d+)", text, re.M)
    rec("the flow's hook on %s flipped into an odd row (MX): a Via2 on its VDDL bar, every supply connected"
        % inst, rc == 0 and m and int(m.group(1)) >= 1 and "moved %s" % inst in text and " MX" in text
        and all("All shapes on net %s are connected" % n in text for n in ("VDD", "VSS", "IOVDD", "VDDL")),
        (rc, text[-3000:]))
    inst, rc, text = run_mx(a.results, out, True)
    mx = set(re.findall(r"^mx_inst (\S+)", text, re.M))
    named = re.search(r"FLW-9104.*VDDL bar of (\S+)", text)
    rec("... and with the MX stripes taken out the hook stops (FLW-9104) naming a wide-range shifter in an "
        "MX row (%s among %s)" % (inst, sorted(mx)),
        rc != 0 and inst in mx and named is not None and named.group(1) in mx
        and re.search(r"removed [1-9]\d* MX stripes", text) is not None, (rc, text[-3000:]))
    print("%d passed, %d failed" % (sum(res), len(res) - sum(res)))
    sys.exit(0 if res and all(res) else 1)

found = bars()
rec("the cells' LEF give IOVDD and VDDL bars (R0 and, for the one-row wide-range cells, MX)",
    {(p, o) for _, p, o, _, _ in found} == {("IOVDD", "R0"), ("VDDL", "R0"), ("VDDL", "MX")}, found)
bad = problems(bc.supply_table())
rec("apstep_supplies.txt: a stripe across every bar in every row, supplies 0.50 um apart", not bad, bad)
for name, edit, want in (
        ("VDDL without its MX stripe", lambda ln: "VDDL VDDL 0.38 0.80" if ln.startswith("VDDL") else ln,
         "apstep_lswr_1 MX: no VDDL stripe"),
        ("a VDDL stripe 0.30 um from IOVDD", lambda ln: "VDDL VDDL 0.38 1.00 6.56" if ln.startswith("VDDL") else ln,
         "um apart"),
        ("no VDDL line", lambda ln: "" if ln.startswith("VDDL") else ln,
         "supply pin VDDL has no line")):
    got = damaged(edit)
    rec("damaged data caught: %s" % name, any(want in b for b in got), got)
print("%d passed, %d failed" % (sum(res), len(res) - sum(res)))
sys.exit(0 if res and all(res) else 1)
