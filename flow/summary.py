#!/usr/bin/python3
"""Print the table of what `make` measured: DRC of each cell and of its
abutment array, LVS of each cell against its hand-written netlist.

Exit 0 when every check passed, 1 otherwise. A missing or unreadable report
is a failure (the tool that should have written it crashed), never a pass. A run that did
not finish leaves no report but its failure file (X.error.json beside X.json, written by
drc.py / lvs.py): its cause and log are shown, and the next `make` runs it again.
"""
import argparse
import json
import os
import sys


def load(path):
    try:
        with open(path) as f:
            return json.load(f), None
    except FileNotFoundError:
        failed = path[:-len(".json")] + ".error.json"     # flow/klayout/kitglue.failure_path
        if os.path.isfile(failed):
            return load(failed)
        return None, "no report (tool failed: see %s)" % path.replace(".json", ".txt")
    except (OSError, ValueError) as e:
        return None, "unreadable report %s: %s" % (path, e)


def drc_cell(rep, err):
    if err:
        return False, err
    if rep.get("error"):          # the kit's DRC did not run to the end (drc.py wrote why)
        return False, "DRC did not run: %s" % rep["error"].splitlines()[0]
    if rep.get("clean"):
        return True, "0"
    rules = ", ".join("%s x%d" % (k, v["count"]) for k, v in list(rep["rules"].items())[:4])
    return False, "%d (%s)" % (rep["total"], rules)


def lvs_cell(rep, err):
    if err:
        return False, err
    if rep.get("error"):
        return False, "LVS did not run: %s" % rep["error"].splitlines()[0]
    if rep.get("match"):
        return True, "match"
    return False, "MISMATCH: " + "; ".join(str(p) for p in rep.get("problems", [])[:2])


def segment(path):
    """The main job's line for lab 6's reference segment (pad_segment_check.py's report)."""
    rep, err = load(path)
    head = ("segment", "DRC beyond the pads' own markers", "LVS", "result")
    if err or rep.get("error"):
        why = err or "did not run: %s" % rep["error"].splitlines()[0]
        row, ok = ("apstep_pad_segment", why, "", "FAIL"), False
    else:
        d, lv = rep["stages"].get("drc"), rep["stages"].get("lvs")
        dtxt = "not run" if d is None else "0" if d["passed"] else "%d added, %d of the pads' own missing" % (
            d["added_count"], d["baseline_markers_missing_in_segment"])
        ltxt = "not run" if lv is None else "match" if lv["passed"] else "MISMATCH"
        ok = d is not None and lv is not None and d["passed"] and lv["passed"]
        row = (rep.get("cell", "?"), dtxt, ltxt, "pass" if ok else "FAIL")
    widths = [max(len(a), len(b)) for a, b in zip(head, row)]
    line = "  ".join("%-*s" % (w, h) for w, h in zip(widths, head))
    print(line)
    print("-" * len(line))
    print("  ".join("%-*s" % (w, v) for w, v in zip(widths, row)))
    return 0 if ok else 1


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--segment", help="print lab 6's reference segment line from this report.json instead")
    ap.add_argument("--reports")
    ap.add_argument("--cell", action="append", default=[])
    ap.add_argument("--array", type=int, default=4)
    ap.add_argument("--row", help="the cell holding every lab slice side by side")
    ap.add_argument("--abut-suffix", help="report suffix of the abutment layout (default _xARRAY)")
    ap.add_argument("--abut-title", help="its column title (default 'DRC xARRAY array')")
    a = ap.parse_args()
    if a.segment:
        return segment(a.segment)
    if not a.reports:
        ap.error("--reports is required")
    rows, ok_all = [], True
    for cell in a.cell:
        d_ok, d = drc_cell(*load(os.path.join(a.reports, cell + ".drc.json")))
        suffix = a.abut_suffix if a.abut_suffix else "_x%d" % a.array
        ad_ok, ad = drc_cell(*load(os.path.join(a.reports, "%s%s.drc.json" % (cell, suffix))))
        l_ok, l = lvs_cell(*load(os.path.join(a.reports, cell + ".lvs.json")))
        ok = d_ok and ad_ok and l_ok
        ok_all &= ok
        rows.append((cell, d, ad, l, "pass" if ok else "FAIL"))
    head = ("cell", "DRC", a.abut_title or "DRC x%d array" % a.array, "LVS", "result")
    widths = [max(len(str(r[i])) for r in rows + [head]) for i in range(5)]
    line = "  ".join("%-*s" % (w, h) for w, h in zip(widths, head))
    print(line)
    print("-" * len(line))
    for r in rows:
        print("  ".join("%-*s" % (w, v) for w, v in zip(widths, r)))
    if a.row:
        r_ok, r = drc_cell(*load(os.path.join(a.reports, a.row + ".drc.json")))
        ok_all &= r_ok
        print("\nDRC of %s (every lab slice abutted side by side): %s" % (a.row, r))
        rows.append((a.row, r, "", "", "pass" if r_ok else "FAIL"))
    passed = sum(1 for r in rows if r[4] == "pass")
    print("%d cell(s) passed, %d failed" % (passed, len(rows) - passed))
    return 0 if ok_all and rows else 1


if __name__ == "__main__":
    sys.exit(main())
