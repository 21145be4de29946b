#!/usr/bin/python3
"""reports/block.md (and a small PNG) from block_check.py's JSON: `make block-report`."""
import argparse
import json
import os
import shutil
import sys

APSTEP_ORDER = ["apstep_lsup_1", "apstep_lsup_2", "apstep_lsup_4", "apstep_lsupen_1",
                "apstep_lsdn_1", "apstep_lsdn_2"]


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
      "apstep_lsupen_1 and whose 3.3 V inputs come in through apstep_lsdn_*. Regenerate with "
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
    w("## How IOVDD is delivered")
    w("")
    cuts = sum(d.get("cuts", 0) for d in st["ls"])
    withbar = [d for d in st["ls"] if "bar" in d]
    w("IOVDD is the voltage domain's secondary supply (`flow/openroad/apstep_pdn.tcl`): a third "
      "ring on TopMetal1/TopMetal2 beside VDD and VSS, and one IOVDD Metal3 stripe (0.8 um) per "
      "pair of rows, centred 1.89 um above each VSS followpin, reaching the ring through "
      "Metal3-TopMetal1 via stacks. A two-row apstep cell sits on a VSS rail, so its IOVDD pin "
      "(a vertical Metal2 bar 1.205..6.355 um above its bottom edge) is crossed by a stripe "
      "wherever the placer puts it. Before global routing `flow/openroad/apstep_iovdd.tcl` "
      "drops two Via2 cuts at each crossing into the IOVDD special net and locks the cell. No "
      "TopMetal stripes cross the core (their Metal1-TopMetal1 stacks would put Metal2 on the "
      "apstep cells' Metal2); VDD and VSS enter the followpins from the ring.")
    w("")
    w("What the detailed placer does not know about the apstep cells is done by "
      "`flow/openroad/apstep_rows.tcl` after detailed placement: two-row cells go onto "
      "VSS-bottom rows (dpl also puts them on odd rows, flipped, VSS onto the VDD followpins); "
      "no two apstep cells face each other across one rail within 1 um sideways (their rail taps "
      "and pSD stop short of their edges: Act.b, pSD.k); one site right of each down shifter "
      "stays empty under a placement blockage (its NWell steps in: NW.b) and the cells are never "
      "mirrored in x; no apstep cell one site from the core's side (a lone fill_1: pSD.k). The "
      "cells are moved to the nearest free spot, locked, and the detailed placer legalizes "
      "everything else again. The 3.3 V nets are dont_touch from the floorplan on "
      "(`apstep_floorplan.tcl`), so no 1.2 V buffer lands on them.")
    w("")
    w("Here: %d cells with an IOVDD pin, %d Via2 cuts, every cell on a VSS-bottom row: %s." %
      (len(withbar), cuts, "yes" if all(int(d["row"]) % 2 == 0 for d in st["ls"] if d["rows"] == 2) else "NO"))
    hv = st.get("hv", [])
    w("3.3 V nets (up shifter X, ISO, down shifter A): %d, reaching kit cells: %d." %
      (len(hv), sum(1 for h in hv if h["kit"])))
    w("OpenROAD check_power_grid: " + ", ".join("%s %s" % (n, st["pg"].get(n)) for n in ("VDD", "VSS", "IOVDD")) + ".")
    w("")
    w("## Timing (OpenSTA: kit Liberty and apstep Liberty of each corner, SPEF of the routed block)")
    w("")
    s = r.get("sta", {})
    w("| corner | worst setup slack (ns) | worst hold slack (ns) |")
    w("|---|---|---|")
    for c in ("tt", "ss"):
        w("| %s | %s | %s |" % (c, fmt(s.get("worst_setup", {}).get(c)), fmt(s.get("worst_hold", {}).get(c))))
    w("")
    w("Clock 10 ns; 3.3 V inputs and outputs 2 ns of it outside the block. The worst setup path "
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
      "its VDD rail instead of the IOVDD stripe (layout), and one level shifter's A and X "
      "exchanged (netlist); the kit's LVS must report a mismatch for each.")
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
