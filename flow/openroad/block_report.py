#!/usr/bin/python3
"""reports/block.md (and a small PNG) from block_check.py's JSON: `make block-report`."""
import argparse
import json
import os
import shutil
import sys

sys.dont_write_bytecode = True
from flow.openroad.block_check import APSTEP_CELLS as APSTEP_ORDER, supply_table  # noqa: E402


def fmt(v):
    return "-" if v is None else "%.3f" % v


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--check", required=True)
    ap.add_argument("--flow-time", required=True)
    ap.add_argument("--png")
    ap.add_argument("--md", required=True)
    ap.add_argument("--png-out")
    a = ap.parse_args()
    with open(a.check) as f:
        r = json.load(f)
    with open(a.flow_time) as f:
        ft = f.read().split()
    ftime = dict(zip(ft[0::2], ft[1::2]))
    st = r["stats"]
    m = st["masters"]
    fill = sum(n for k, n in m.items() if k.startswith(("sg13g2_fill", "sg13g2_decap")))
    kit = sum(n for k, n in m.items() if k.startswith("sg13g2_")) - fill
    aps = sum(n for k, n in m.items() if k.startswith("apstep_"))
    flops = sum(n for k, n in m.items() if k.startswith(("sg13g2_dfr", "sg13g2_dll", "sg13g2_sdf")))
    out = []
    w = out.append
    w("# apstep_edge: the apstep row cells in an OpenROAD block")
    w("")
    w("A small chip-edge block on the installed ihp-sg13g2 platform of OpenROAD-flow-scripts "
      "(`blocks/apstep_edge/`, issue 9): 1.2 V core logic of kit cells (a 24-bit LFSR, a 12-bit "
      "counter, a comparator, synchronisers) whose outputs leave at 3.3 V through apstep_lsup_* and "
      "apstep_lsupen_1, whose 3.3 V inputs come in through apstep_lsdn_* and whose inputs from a "
      "low-voltage domain (VDDL, 0.4 to 1.32 V, a supply pin of the block; issue 20) come in "
      "through apstep_lswr_1 and apstep_lswr_2. Regenerate with "
      "`make block-report` (runs `make block` and `make block-check` first when needed).")
    w("")
    w("## Cells and area")
    w("")
    w("| | count |")
    w("|---|---|")
    w("| kit cells (logic, flops, buffers, ties) | %d |" % kit)
    w("| of which flip-flops | %d |" % flops)
    w("| apstep row cells | %d |" % aps)
    w("| fill cells | %d |" % fill)
    w("")
    w("| apstep cell | instances | rows |")
    w("|---|---|---|")
    rows = {d["master"]: d["rows"] for d in st["ls"]}
    for c in APSTEP_ORDER:
        w("| `%s` | %d | %s |" % (c, m.get(c, 0), rows.get(c, "-")))
    w("")
    core = st["core_um"]
    die = st["die_um"]
    w("Die %.2f x %.2f um, core %.2f x %.2f um (%.0f um2). Cell area (without fill) %.0f um2, of "
      "which the apstep cells %.0f um2; utilization %.1f %%."
      % (die[0], die[1], core[0], core[1], st["core_area"], st["cell_area"], st["ls_area"],
         100.0 * st["cell_area"] / st["core_area"]))
    w("")
    w("## How IOVDD and VDDL are delivered")
    w("")
    cuts = sum(d.get("cuts", 0) for d in st["ls"])
    withbar = [d for d in st["ls"] if "bar" in d]
    table = {t["pin"]: t for t in supply_table()}
    io, lo = table["IOVDD"], table["VDDL"]
    w("The apstep cells' secondary supplies are one list of data, `flow/openroad/apstep_supplies.txt` "
      "(net, pin, Metal3 stripe width and offsets), read by every step below; each supply a cell of "
      "the design has a pin of becomes a secondary power of the voltage domain "
      "(`flow/openroad/apstep_pdn.tcl`): a ring of its own on TopMetal1/TopMetal2 beside VDD and "
      "VSS (with a block pin on it), and Metal3 stripes across the core every two rows (7.56 um), "
      "reaching the ring through Metal3-TopMetal1 via stacks. The rings share the space "
      "between core and die edge (here %s; 5 um wide when it holds them, narrower when not). "
      "Before global routing `flow/openroad/apstep_iovdd.tcl` drops Via2 cuts where a stripe "
      "crosses a cell's supply bar (one procedure for every supply), locks the cell, and runs "
      "check_power_grid on VDD, VSS and each secondary supply. No TopMetal stripes cross the core "
      "(their Metal1-TopMetal1 stacks would put Metal2 on the apstep cells' Metal2); VDD and VSS "
      "enter the followpins from the ring." % ", ".join("%s %.2f um" % kv for kv in st.get("ring_um", {}).items()))
    w("")
    w("- IOVDD: one %.2f um stripe per row pair (offset %s um). A two-row apstep cell sits on a "
      "VSS rail, so its IOVDD pin (a vertical Metal2 bar 1.205..6.355 um above its bottom edge) "
      "is crossed by a stripe wherever the placer puts it: two Via2 cuts per cell."
      % (io["width"], ", ".join("%.2f" % o for o in io["offsets"])))
    w("- VDDL: two %.2f um stripes per row pair (offsets %s um). An apstep_lswr_* is one row "
      "high; its VDDL pin is a Metal2 bar 0.665..1.495 um above its VSS edge, so in an R0 "
      "(even) row it lies 0.665..1.495 um above the pair's bottom and in an MX (odd) row "
      "6.065..6.895 um: one stripe crosses each, 0.50 um clear of the IOVDD stripe (pdngen "
      "silently dropped a set of VDDL stripes 0.40 um or less from it): one Via2 cut per cell "
      "(two do not fit beside the IOVDD stripe in an R0 row; the cell draws nanoamperes from VDDL)."
      % (lo["width"], ", ".join("%.2f" % o for o in lo["offsets"])))
    w("")
    w("What the detailed placer does not know about the apstep cells is done by "
      "`flow/openroad/apstep_rows.tcl` after detailed placement: two-row cells go onto "
      "VSS-bottom rows (dpl also puts them on odd rows, flipped, VSS onto the VDD followpins); "
      "no two apstep cells face each other across one rail within 1 um sideways (their rail taps "
      "and pSD stop short of their edges: Act.b, pSD.k); one site right of each down shifter "
      "stays empty under a placement blockage (its NWell steps in: NW.b) and the cells are never "
      "mirrored in x; no apstep cell one site from the core's side (a lone fill_1: pSD.k). The "
      "cells are moved to the nearest free spot, locked, and the detailed placer legalizes "
      "everything else again. The 3.3 V and VDDL nets are dont_touch from the floorplan on "
      "(`apstep_floorplan.tcl`), so no 1.2 V buffer lands on them.")
    w("")
    for pin in table:
        on = [d for d in withbar if d.get("supply_pin") == pin]
        w("Here: %d cells with the %s pin (%s), %d Via2 cuts on their bars, each cell with at least one: %s."
          % (len(on), pin, ", ".join("%s %s row %d" % (d["inst"], d["orient"], int(d["row"])) for d in on)
             if pin != "IOVDD" else "every two-row cell on a VSS-bottom row: %s" %
             ("yes" if all(int(d["row"]) % 2 == 0 for d in st["ls"] if d["rows"] == 2) else "NO"),
             sum(d["cuts"] for d in on), "yes" if on and all(d["cuts"] >= 1 for d in on) else "NO"))
    w("")
    hv = st.get("hv", [])
    w("Nets of another domain (up shifter X, ISO, down shifter A at 3.3 V; wide-range shifter A at "
      "VDDL): %d, reaching kit cells: %d." % (len(hv), sum(1 for h in hv if h["kit"])))
    w("OpenROAD check_power_grid: " + ", ".join("%s %s" % (n, v) for n, v in st["pg"].items()) + ".")
    w("")
    w("## Timing (OpenSTA: kit Liberty and apstep Liberty of each corner, SPEF of the routed block)")
    w("")
    s = r.get("sta", {})
    w("| corner | worst setup slack (ns) | worst hold slack (ns) |")
    w("|---|---|---|")
    for c in ("tt", "ss"):
        w("| %s | %s | %s |" % (c, fmt(s.get("worst_setup", {}).get(c)), fmt(s.get("worst_hold", {}).get(c))))
    w("")
    w("The apstep_lswr_* Liberty in each slot (`flow/openroad/apstep.mk`): tt and ss at VDDL "
      "0.6 V (the slower input: setup), ff at VDDL 0.9 V (hold).")
    w("")
    w("Clock 10 ns; 3.3 V and VDDL inputs and 3.3 V outputs 2 ns of it outside the block. The worst setup path "
      "through each level shifter (OpenSTA: every path group's worst path through the cell's X, "
      "which every path through its A or ISO crosses; the smallest slack kept), the pin it enters "
      "by and the cell's own delay on it (arrival at X minus arrival at that pin), ns:")
    w("")
    w("| instance | cell | tt slack | tt: enters by, cell delay | ss slack | ss: enters by, cell delay "
      "| worst path at ss (start -> end) |")
    w("|---|---|---|---|---|---|---|")
    master = {d["inst"]: d["master"] for d in st["ls"]}

    def via(t):
        return "-" if not t else "%s, %s" % (t.get("via") or "-", fmt(t.get("cell_delay")))
    for inst in sorted(s.get("through", {})):
        t = s["through"][inst]
        tt, ss = t.get("tt", {}), t.get("ss", {})
        w("| `%s` | `%s` | %s | %s | %s | %s | `%s` -> `%s` |"
          % (inst, master.get(inst, "?"), fmt(tt.get("slack")), via(tt), fmt(ss.get("slack")), via(ss),
             ss.get("start", "-"), ss.get("end", "-")))
    w("")
    w("Per cell, the worst of its instances (slack, ns):")
    w("")
    w("| cell | instances | tt | ss |")
    w("|---|---|---|---|")
    for c in APSTEP_ORDER + sorted(set(master.values()) - set(APSTEP_ORDER)):
        insts = [i for i in s.get("through", {}) if master.get(i) == c]
        worst = {k: min([s["through"][i][k]["slack"] for i in insts if k in s["through"][i]] or [None],
                        key=lambda v: float("inf") if v is None else v) for k in ("tt", "ss")}
        w("| `%s` | %d | %s | %s |" % (c, len(insts), fmt(worst["tt"]), fmt(worst["ss"])))
    w("")
    w("Warnings about the apstep libraries: %d (of %d warnings in all)." %
      (len(s.get("apstep_warnings", [])), s.get("warnings", 0)))
    w("")
    w("## DRC and LVS of the merged GDS")
    w("")
    d = r.get("drc", {})
    l = r.get("lvs", {})
    w("| check | result | time |")
    w("|---|---|---|")
    w("| kit `run_drc.py --no_density` (extra rules on) | %s violations | %s s |" % (d.get("total", "-"), d.get("seconds", "-")))
    w("| kit `run_lvs.py --run_mode=deep` against OpenROAD's `write_cdl` + kit and apstep CDL | %s | %s s |"
      % ("match" if l.get("match") else "MISMATCH", l.get("seconds", "-")))
    w("")
    w("Damaged copies (tests `integration.block.damage_*`): one up shifter's IOVDD bar joined to "
      "its VDD rail instead of the IOVDD stripe (layout), one wide-range shifter's VDDL bar "
      "joined to its VDD rail instead of the VDDL stripe (layout), and one level shifter's A and X "
      "exchanged (netlist); the kit's LVS must report a mismatch for each. A missing VDDL drop "
      "(the Via2 cut of one wide-range shifter taken out of the routed database) must fail "
      "check_power_grid -net VDDL and the cut count. The placer put the wide-range shifters "
      "in %s rows here; test `integration.block.supplies_mx` runs the flow's PRE_GLOBAL_ROUTE_TCL "
      "on this block's pre-route database with one of them flipped into an odd row (MX): its "
      "Via2 drops on the MX stripe and check_power_grid passes (and without the MX stripes the "
      "hook stops, naming the cell); `integration.block.supplies` checks from the LEF that the "
      "stripes of `apstep_supplies.txt` cross every supply bar in every row a cell can take."
      % " and ".join(sorted({d["orient"] for d in st["ls"] if d.get("supply_pin") == "VDDL"}) or ["no"]))
    w("")
    w("## Flow time")
    w("")
    w("ORFS from Verilog to the merged GDS: %s s wall, %s s CPU, NUM_CORES %s on a %s-core machine "
      "(shared with other jobs while measured). Checks (DRC, LVS, STA, supplies, picture): %s s. "
      "Scaled x3 for CI's 2 cores: about %.0f minutes in all." %
      (ftime.get("wall"), ftime.get("cpu"), ftime.get("cores"), ftime.get("nproc"), r.get("seconds"),
       3 * (float(ftime.get("wall", 0)) + float(r.get("seconds", 0))) / 60.0))
    w("")
    if a.png and a.png_out and os.path.isfile(a.png):
        shutil.copyfile(a.png, a.png_out)
        w("## The routed block")
        w("")
        w("![apstep_edge, merged GDS](%s)" % os.path.relpath(a.png_out, os.path.dirname(a.md)))
        w("")
    failed = r.get("failed", [])
    w("Result: %s" % ("every check passes." if not failed else "FAILED: " + "; ".join(failed)))
    with open(a.md, "w") as f:
        f.write("\n".join(out) + "\n")
    print("wrote %s" % a.md)
    return 0


if __name__ == "__main__":
    sys.exit(main())
