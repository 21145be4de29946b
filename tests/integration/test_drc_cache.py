#!/usr/bin/python3
"""The kit DRC's result cache (flow/klayout/drc.py): the same layout bytes and cell checked a
second time get the first run's report (the same rules, counts and places, the report
database copied into the new run folder, `cached` set); a layout that differs by one shape
is checked again (its own markers); APSTEP_DRC_CACHE=off always runs the kit. (Crashes and
hangs, never cached: test_kit_runner.py.) The kit LVS's cache the same way: a hit gives the
first run's verdict and lvsdb, a netlist one device class apart misses, off runs the kit. Uses a lab
slice with a Metal1 sliver added (two M1 markers) so the cached report is not an empty one.
Prints PASS/FAIL lines; exit 1 on any failure."""
import os
import re
import shutil
import subprocess
import sys
import tempfile

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)
from flow import kit  # noqa: E402
from flow.klayout import drc  # noqa: E402
from flow.klayout import lvs  # noqa: E402

res = []


def rec(name, ok, why=""):
    res.append(bool(ok))
    print("%s %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else ": " + str(why)[:1500]), flush=True)


def main():
    import klayout.db as db
    work = tempfile.mkdtemp(prefix="apstep_drc_cache_")
    os.environ["APSTEP_DRC_CACHE"] = os.path.join(work, "cache")
    src = os.path.join(REPO, "labs", "lab1_cross_coupled", "apstep_ls_cc6t.symlay")
    gds = os.path.join(work, "a.gds")
    subprocess.run([os.path.join(REPO, "build", "cmake", "apstep-build"), src, "--templates",
                    os.path.join(REPO, "templates"), "--gds", gds], check=True, capture_output=True)
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell("apstep_ls_cc6t")
    m1 = ly.layer(*kit.layer("Metal1"))
    top.shapes(m1).insert(db.DBox(60.0, 5.0, 60.1, 6.0))          # 0.10 um wide: M1.a
    ly.write(gds)
    first = drc.run_drc(gds, "apstep_ls_cc6t", os.path.join(work, "run1"))
    rec("the first run is the kit's own", not first.get("cached") and first["total"] > 0, first.get("rules"))
    copy = os.path.join(work, "b.gds")
    shutil.copy(gds, copy)
    second = drc.run_drc(copy, "apstep_ls_cc6t", os.path.join(work, "run2"))
    rec("the same bytes again: the cached report", bool(second.get("cached")), second.get("cached"))
    rec("the same rules, counts and places", second["rules"] == first["rules"] and second["total"] == first["total"],
        (first["rules"], second["rules"]))
    rec("its report database is in the new run folder", all(p.startswith(os.path.join(work, "run2")) and
                                                            os.path.isfile(p) for p in second["lyrdb"]), second["lyrdb"])
    # one shape more: another layout, checked again
    top.shapes(m1).insert(db.DBox(62.0, 5.0, 62.1, 6.0))
    other = os.path.join(work, "c.gds")
    ly.write(other)
    third = drc.run_drc(other, "apstep_ls_cc6t", os.path.join(work, "run3"))
    rec("a layout one shape apart is checked by the kit again", not third.get("cached") and
        third["total"] > first["total"], (third.get("cached"), first["total"], third["total"]))
    os.environ["APSTEP_DRC_CACHE"] = "off"
    fourth = drc.run_drc(copy, "apstep_ls_cc6t", os.path.join(work, "run4"))
    rec("APSTEP_DRC_CACHE=off runs the kit", not fourth.get("cached") and fourth["rules"] == first["rules"],
        fourth.get("cached"))
    # (a KLayout crash or hang is run again, and never cached: tests/integration/test_kit_runner.py)

    # the LVS cache (flow/klayout/lvs.py): the clean cell against its CDL, twice under other
    # file names (a hit: the same verdict and device counts, the lvsdb in the new folder and
    # readable); a CDL one device class apart misses and mismatches; off runs the kit
    os.environ["APSTEP_LVS_CACHE"] = os.path.join(work, "lvs_cache")
    clean = os.path.join(work, "clean.gds")
    subprocess.run([os.path.join(REPO, "build", "cmake", "apstep-build"), src, "--templates",
                    os.path.join(REPO, "templates"), "--gds", clean], check=True, capture_output=True)
    cdl = os.path.join(REPO, "labs", "lab1_cross_coupled", "apstep_ls_cc6t.cdl")
    l1 = lvs.run_lvs(clean, "apstep_ls_cc6t", cdl, os.path.join(work, "lvs1"))
    rec("LVS: the first run is the kit's own, a match", not l1.get("cached") and l1["match"], l1.get("problems"))
    clean2 = os.path.join(work, "clean_copy.gds")
    shutil.copy(clean, clean2)
    l2 = lvs.run_lvs(clean2, "apstep_ls_cc6t", cdl, os.path.join(work, "lvs2"))
    rec("LVS: the same bytes again: the cached verdict, the same device counts",
        bool(l2.get("cached")) and l2["match"] and l2["device_counts"] == l1["device_counts"], l2.get("cached"))
    ok = os.path.isfile(l2["lvsdb"]) and l2["lvsdb"].startswith(os.path.join(work, "lvs2", "clean_copy"))
    if ok:
        ok = lvs.analyse(l2["lvsdb"], "apstep_ls_cc6t")["xref_match"]
    rec("LVS: its lvsdb is in the new run folder under the new name and reads", ok, l2.get("lvsdb"))
    with open(cdl) as f:
        text = f.read()
    wide = re.sub(r"\bsg13_lv_nmos\b", "sg13_hv_nmos", text, count=1)      # one device's class
    bad_cdl = os.path.join(work, "other_class.cdl")
    with open(bad_cdl, "w") as f:
        f.write(wide)
    l3 = lvs.run_lvs(clean, "apstep_ls_cc6t", bad_cdl, os.path.join(work, "lvs3"))
    rec("LVS: a netlist one device class apart is checked again and mismatches",
        wide != text and not l3.get("cached") and not l3["match"], (l3.get("cached"), l3["match"]))
    os.environ["APSTEP_LVS_CACHE"] = "off"
    l4 = lvs.run_lvs(clean2, "apstep_ls_cc6t", cdl, os.path.join(work, "lvs4"))
    rec("APSTEP_LVS_CACHE=off runs the kit", not l4.get("cached") and l4["match"], l4.get("cached"))
    shutil.rmtree(work, ignore_errors=True)
    print("%d passed, %d failed" % (sum(res), len(res) - sum(res)))
    return 0 if all(res) else 1


if __name__ == "__main__":
    sys.exit(main())
