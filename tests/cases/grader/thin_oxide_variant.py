#!/usr/bin/python3
"""A level shifter drawn with thin-oxide devices on the 3.3 V side, in the layout AND in
a matching schematic: LVS passes, so only the grader's own thick-oxide check can fail it.

    thin_oxide_variant.py REF.gds LAB_FOLDER OUT_FOLDER --cell C

Writes into OUT_FOLDER:
  C.gds          REF with ThickGateOx (44/0) removed over the whole cell (by
                 tests/cases/damage/remove_layer_over_device.py --box <cell bbox>): every
                 sg13_hv_* device becomes sg13_lv_*. DRC stays clean (no thick-oxide edge
                 is left for TGO.* to flag; measured with the kit's deck).
  C.cdl          the lab's CDL with every sg13_hv_ model renamed sg13_lv_ (matches C.gds)
  grading.json   the lab's grading.json with schematic_cdl pointing at C.cdl, the
                 reference source made absolute: a variant lab `apstep grade` accepts as
                 LAB (a folder path).
Expected from the grader: DRC pass, LVS pass, extraction pass, simulation FAIL on the
named check thick_oxide_on_3v3_side (thin devices see 3.3 V).
"""
import argparse
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[1])
    ap.add_argument("ref")
    ap.add_argument("lab")
    ap.add_argument("out")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args()
    import klayout.db as db
    ly = db.Layout()
    ly.read(a.ref)
    if not ly.has_cell(a.cell):
        print("thin_oxide_variant.py: error: no cell %s in %s" % (a.cell, a.ref), file=sys.stderr)
        return 2
    bb = ly.cell(a.cell).dbbox()
    os.makedirs(a.out, exist_ok=True)
    gds = os.path.join(a.out, a.cell + ".gds")
    p = subprocess.run([sys.executable, os.path.join(HERE, "..", "damage", "remove_layer_over_device.py"), a.ref, gds,
                        "--cell", a.cell, "--layer", "ThickGateOx",
                        "--box", "%g,%g,%g,%g" % (bb.left, bb.bottom, bb.right, bb.top)],
                       capture_output=True, text=True)
    if p.returncode != 0:
        print(p.stderr, file=sys.stderr)
        return 2
    with open(os.path.join(a.lab, "grading.json")) as f:
        g = json.load(f)
    cdl_src = os.path.join(a.lab, g["schematic_cdl"])
    with open(cdl_src) as f:
        text = f.read()
    text, n = re.subn(r"\bsg13_hv_", "sg13_lv_", text)
    cdl = os.path.join(a.out, a.cell + ".cdl")
    with open(cdl, "w") as f:
        f.write("* VARIANT for the grader's tests: every hv device of %s made lv (%d lines)\n" % (cdl_src, n) + text)
    g["lab"] = os.path.basename(os.path.abspath(a.out))
    g["schematic_cdl"] = os.path.abspath(cdl)
    g["reference"]["source"] = os.path.abspath(os.path.join(a.lab, g["reference"]["source"]))
    # the variant is compared with the real lab's reference, checked against the real schematic
    g["reference"]["schematic_cdl"] = os.path.abspath(cdl_src)
    with open(os.path.join(a.out, "grading.json"), "w") as f:
        json.dump(g, f, indent=1)
    print(json.dumps({"damage": "thin_oxide_variant", "gds": gds, "cdl": cdl, "lab": os.path.abspath(a.out),
                      "hv_lines_renamed": n}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
