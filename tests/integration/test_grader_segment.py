#!/usr/bin/python3
"""Lab 6 graded by `apstep grade lab6_pad_segment FILE.gds` (grader/segment.py), and the
through-the-pad bench's own checks. One group of cases per run:

    test_grader_segment.py inputs | reference | drc_added | output_open | bench | errata

  inputs       the pads swapped (APS-SEG-102), a kit pad with one shape deleted (APS-SEG-104),
               a pad inside a wrapper cell (APS-SEG-101): each stops at input with exit 1;
               a file whose top cell is not the lab's: exit 2, the message names the file;
               a folder of two of them: grades.csv with a row each (0 points, stage input)
  reference    the reference segment graded as a submission: every stage passes, full
               marks, delays at tt and ss beside the reference's (ratio 1)
  drc_added    the reference plus a 0.10 um Metal1 sliver beside a slice (M1.a): DRC
               fails with APS-SEG-201 at that place; LVS is not run
  output_open  the signal slice's output left off its pad: DRC passes, LVS fails
               (APS-SEG-301), the simulation is not run
  bench        the bench's verdict can fail: the reference slice with 2 nF on the pad node
               is not functional (too slow); a pad node below VSS - 0.3 V fails the erratum's
               condition (evaluate() on a result line)
  errata       the kit model erratum: a kit text other than the one it was written for is
               refused (APS-ERRATA-001); where the kit's own card runs (the analog pad less
               its secondary protection), the erratum moves no delay by more than 0.5 %

Damaged layouts are made here (flow/klayout/pad_segment.py with a changed assignment, or
klayout.db on the reference) under build/grader_segment_test/; nothing is committed.
Prints PASS/FAIL lines; exit 1 on any failure.
"""
import json
import os
import re
import shutil
import subprocess
import sys

sys.dont_write_bytecode = True
REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, REPO)
sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
PY = "/usr/bin/python3"
APSTEP = os.path.join(REPO, "apstep")
LAB = "lab6_pad_segment"
SPEC = os.path.join(REPO, "labs", LAB, "segment.json")
BUILDER = os.path.join(REPO, "build", "cmake", "apstep-build")
WORK = os.path.join(REPO, "build", "grader_segment_test")
RESULTS = []


def rec(name, ok, why=""):
    RESULTS.append(bool(ok))
    print("%s %s%s" % ("PASS" if ok else "FAIL", name, "" if ok else ": " + str(why)[:2000]), flush=True)


def build_segment(name, sets=()):
    from flow.klayout import pad_segment as ps
    spec = ps.load_spec(SPEC, sets)
    r = ps.build(spec, BUILDER, os.path.join(WORK, "build", name))
    dst = os.path.join(WORK, "cases", name + ".gds")
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    shutil.copy(r["gds"], dst)
    return dst


def grade(gds, name):
    out = os.path.join(WORK, "out", name)
    p = subprocess.run([PY, APSTEP, "grade", LAB, gds, "--out", out], capture_output=True, text=True, timeout=3000)
    g = None
    if os.path.isfile(os.path.join(out, "grade.json")):
        with open(os.path.join(out, "grade.json")) as f:
            g = json.load(f)
    return p, g


def stage(g, name):
    return next(s for s in g["stages"] if s["name"] == name)


def messages(g):
    return "\n".join(m for s in g["stages"] for m in s["messages"])


def case_inputs():
    import klayout.db as db
    ref = build_segment("ref_for_inputs")
    swapped = build_segment("swapped", ['pads.0.pad="sg13g2_IOPadIOVdd"', 'pads.1.pad="sg13g2_IOPadIOVss"'])
    # one shape of the kit's Vss pad deleted
    ly = db.Layout()
    ly.read(ref)
    c = ly.cell("sg13g2_IOPadVss")
    li = next(i for i in ly.layer_indexes() if not c.shapes(i).is_empty())
    sh = next(iter(c.shapes(li).each()))
    c.shapes(li).erase(sh)
    edited = os.path.join(WORK, "cases", "pad_edited.gds")
    ly.write(edited)
    # the Vdd pad wrapped in a cell of the student's
    ly = db.Layout()
    ly.read(ref)
    top = ly.cell("apstep_pad_segment")
    wrap = ly.create_cell("my_vdd_pad")
    for inst in list(top.each_inst()):
        if ly.cell(inst.cell_index).name == "sg13g2_IOPadVdd":
            wrap.insert(db.CellInstArray(inst.cell_index, db.Trans()))
            top.insert(db.CellInstArray(wrap.cell_index(), inst.trans))
            inst.delete()
    wrapped = os.path.join(WORK, "cases", "pad_wrapped.gds")
    ly.write(wrapped)
    # the top cell renamed
    ly = db.Layout()
    ly.read(ref)
    ly.cell("apstep_pad_segment").name = "my_segment"
    renamed = os.path.join(WORK, "cases", "renamed_top.gds")
    ly.write(renamed)
    for name, gds, code in (("swapped", swapped, "APS-SEG-102"), ("pad_edited", edited, "APS-SEG-104"),
                            ("pad_wrapped", wrapped, "APS-SEG-101")):
        p, g = grade(gds, name)
        ok = p.returncode == 1 and g and g["stopped_at"] == "input" and code in messages(g) \
            and stage(g, "drc")["status"] == "skipped"
        rec("input: %s stops at input with %s (exit 1)" % (name, code), ok,
            "rc %d %s %s" % (p.returncode, g and g["stopped_at"], g and messages(g)) + p.stderr[-800:])
    m = messages(grade(edited, "pad_edited")[1])
    rec("input: the edited pad's message says where the XOR differs", re.search(r"near \(\d", m), m)
    p, g = grade(renamed, "renamed_top")
    rec("input: a file without the lab's top cell is exit 2, naming the file and the cell",
        p.returncode == 2 and g and g["status"] == "error" and renamed in g["error"] and "apstep_pad_segment"
        in g["error"], "rc %d %s" % (p.returncode, g and g.get("error")))
    # a folder: every file graded, one row each in grades.csv, failed rows with 0 points and the stage
    import csv
    folder = os.path.join(WORK, "batch_in")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    for src, name in ((swapped, "Müller.gds"), (edited, "a b.gds")):
        shutil.copy(src, os.path.join(folder, name))
    out = os.path.join(WORK, "out", "batch")
    p = subprocess.run([PY, APSTEP, "grade", LAB, folder, "--out", out, "--quiet"], capture_output=True, text=True,
                       timeout=900)
    rows = list(csv.DictReader(open(os.path.join(out, "grades.csv"), encoding="utf-8")))
    rec("batch: a folder gives one row per file, exit 1, failed rows 0 points and the stage",
        p.returncode == 1 and [r["student"] for r in rows] == ["Müller.gds", "a b.gds"] and
        all(r["points"] in ("0", "0.0") and r["stopped_at"] == "input" for r in rows), (p.returncode, rows,
                                                                                        p.stderr[-500:]))
    rec("batch: each student's report in a folder of their own",
        len(set(os.path.dirname(r["report"]) for r in rows)) == 2 and all(os.path.isfile(r["report"]) for r in rows),
        rows)
    rec("input: the student's file is never changed", os.path.getsize(renamed) > 0 and
        open(renamed, "rb").read() == open(os.path.join(WORK, "out", "renamed_top", "submitted.gds"), "rb").read())


def case_reference():
    ref = build_segment("reference")
    p, g = grade(ref, "reference")
    ok = p.returncode == 0 and g and g["status"] == "pass" and g["grade"]["full_marks"]
    rec("reference: every stage passes with full marks", ok,
        "rc %d %s\n%s" % (p.returncode, g and [(s["name"], s["status"], s["summary"]) for s in g["stages"]],
                          p.stderr[-2000:]))
    if not g or g["status"] != "pass":
        return
    d = stage(g, "drc")["details"]
    rec("reference: DRC markers are the pads' own (same count, none added, none missing)",
        d["added_count"] == 0 and d["baseline_markers_missing_in_segment"] == 0 and
        d["segment_total"] == d["baseline_total"] > 0, d)
    sim = stage(g, "simulation")["details"]
    rec("reference: the bench ran at tt and ss with the erratum's condition holding",
        sorted(sim["corners"]) == ["ss", "tt"] and all(v["errata_hold"] and v["functional"]
                                                       for v in sim["corners"].values()), sim)
    rec("reference: ss is slower than tt through the pad",
        sim["corners"]["ss"]["tpd_rise_s"] > sim["corners"]["tt"]["tpd_rise_s"], sim)
    rows = g["comparison"]
    rec("reference: delays beside the reference's, ratio 1 (the same layout)",
        len(rows) == 4 and all(r["ratio_to_reference"] is not None and abs(r["ratio_to_reference"] - 1) < 1e-6
                               for r in rows), rows)
    rep = open(os.path.join(WORK, "out", "reference", "report.md")).read()
    rec("reference: the report names the kit model erratum", "darea_tt" in rep, rep[-600:])


def case_drc_added():
    import klayout.db as db
    from flow.klayout import pad_segment as ps
    ref = build_segment("ref_for_drc")
    ly = db.Layout()
    ly.read(ref)
    top = ly.cell("apstep_pad_segment")
    x, y = 100.0, 206.0 + 2.0            # above slice 1, clear of everything
    top.shapes(ly.layer(*ps.L_("Metal1"))).insert(db.DBox(x, y, x + 0.10, y + 2.0))
    gds = os.path.join(WORK, "cases", "drc_added.gds")
    ly.write(gds)
    p, g = grade(gds, "drc_added")
    ok = p.returncode == 1 and g and g["stopped_at"] == "drc" and "APS-SEG-201" in messages(g) \
        and stage(g, "lvs")["status"] == "skipped"
    rec("drc_added: a 0.10 um Metal1 sliver stops the run at DRC with APS-SEG-201", ok,
        "rc %d %s %s %s" % (p.returncode, g and g["stopped_at"], g and messages(g), p.stderr[-1500:]))
    if g and g["stopped_at"] == "drc":
        added = stage(g, "drc")["details"]["added"]
        rec("drc_added: the added marker is where the sliver is",
            any(a["at_um"] and abs(a["at_um"][0] - 100.05) < 1.0 and abs(a["at_um"][1] - 209.0) < 1.5
                for a in added), added)


def case_output_open():
    gds = build_segment("output_open", ["pads.3.output_to=null"])
    p, g = grade(gds, "output_open")
    ok = p.returncode == 1 and g and g["stopped_at"] == "lvs" and "APS-SEG-301" in messages(g) \
        and stage(g, "drc")["status"] == "pass" and stage(g, "simulation")["status"] == "skipped"
    rec("output_open: DRC passes, LVS fails with APS-SEG-301, no simulation", ok,
        "rc %d %s %s %s" % (p.returncode, g and g["stopped_at"], g and messages(g), p.stderr[-1500:]))
    rec("output_open: 0 points for LVS and simulation, DRC's 40 kept",
        g and g["grade"]["points"] == 40, g and g["grade"])


def case_bench():
    from flow.klayout import pad_segment_sim as pss
    gds = os.path.join(WORK, "bench", "apstep_ls_cc6t.gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    r = subprocess.run([BUILDER, os.path.join(REPO, "labs", "lab1_cross_coupled", "apstep_ls_cc6t.symlay"),
                        "--templates", os.path.join(REPO, "templates"), "--gds", gds], capture_output=True, text=True)
    rec("bench: the slice builds", r.returncode == 0, r.stderr)
    res = pss.run(gds, "apstep_ls_cc6t", "sg13g2_IOPadAnalog", os.path.join(WORK, "bench", "heavy"), ["tt"], 2e-9)
    v = res["corners"]["tt"]
    rec("bench: 2 nF on the pad node is not functional (the bench's verdict can fail)",
        not v["functional"] and not res["functional"], v)
    line = ("RESULT tpdr=1e-9 tpdf=1e-9 phi=3.3 plo=0 pmin=-0.5 pmax=3.3 rmin=-0.45 rmax=3.3")
    e = pss.evaluate(line, 3.3)
    rec("bench: a pad node 0.5 V below VSS fails the erratum's condition", e["errata_hold"] is False and
        not e["functional"], e)
    e = pss.evaluate(line.replace("-0.5", "-0.05").replace("-0.45", "-0.05"), 3.3)
    rec("bench: the same line within the rails passes", e["errata_hold"] and e["functional"], e)


def case_errata():
    from flow.spice import kit_errata
    from flow.errors import FlowError
    run = os.path.join(WORK, "errata")
    shutil.rmtree(run, ignore_errors=True)
    paths = kit_errata.write(run)
    txt = open(paths["diodes.lib"]).read()
    rec("errata: darea's tt is 0 in the copy, the rest of the card as the kit's",
        re.search(r"^\.MODEL darea D \(.*\btt=0\)", txt, re.M) and "tt=7.009E-007" in txt, txt[:300])
    # a kit whose darea card says something else: refused, not patched blindly
    fake = os.path.join(run, "fake_models")
    os.makedirs(fake, exist_ok=True)
    src = os.path.join(kit_errata.models_dir(), "diodes.lib")
    with open(src) as f:
        kit_txt = f.read()
    with open(os.path.join(fake, "diodes.lib"), "w") as f:
        f.write(kit_txt.replace("tt=7.009E-007)\n.MODEL dperim", "tt=5E-007)\n.MODEL dperim", 1))
    real = kit_errata.models_dir
    kit_errata.models_dir = lambda: fake
    try:
        kit_errata.write(os.path.join(run, "fake_out"))
        rec("errata: another kit text is refused (APS-ERRATA-001)", False, "written")
    except FlowError as e:
        rec("errata: another kit text is refused (APS-ERRATA-001)", e.code == "APS-ERRATA-001", e)
    finally:
        kit_errata.models_dir = real
    # where the kit's own card runs: the analog pad less its secondary protection
    from flow.klayout import pad_segment_sim as pss
    from flow import kit
    gds = os.path.join(run, "apstep_ls_cc6t.gds")
    subprocess.run([BUILDER, os.path.join(REPO, "labs", "lab1_cross_coupled", "apstep_ls_cc6t.symlay"),
                    "--templates", os.path.join(REPO, "templates"), "--gds", gds], check=True, capture_output=True)
    sys.path.insert(0, os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../..")))  # the repository: flow.* packages
    from flow.magic.extract import extract
    net = extract(gds, "apstep_ls_cc6t", os.path.join(run, "magic"), parasitics=True)
    # a pad subcircuit of the kit's own parts: the clamps and the big antenna diodes
    part = os.path.join(run, "analog_less_secondprot.spi")
    with open(part, "w") as f:
        f.write(".subckt apstep_test_pad vss vdd iovss iovdd pad padres\n"
                "Xnclamp iovss iovdd pad sg13g2_Clamp_N20N0D\nXpclamp iovss iovdd pad sg13g2_Clamp_P20N0D\n"
                "Xdcndiode iovss pad iovdd sg13g2_DCNDiode\nXdcpdiode pad iovdd iovss sg13g2_DCPDiode\n"
                "Rres pad padres 1\n.ends\n")
    tpd = {}
    for label, lib in (("kit", src), ("errata", paths["diodes.lib"])):
        d = os.path.join(run, label)
        os.makedirs(d, exist_ok=True)
        shutil.copy(os.path.join(kit.kit_root(), "libs.tech", "ngspice", ".spiceinit"), d)
        deck, _, iovdd = pss.deck(net, "apstep_ls_cc6t", "sg13g2_IOPadAnalog", "tt", 0.0, d, lib)
        with open(deck) as f:
            t = f.read().replace(" sg13g2_IOPadAnalog\n", " apstep_test_pad\n")
        t = t.replace(".include %s" % pss.pad_spice(), ".include %s\n.include %s" % (pss.pad_spice(), part))
        with open(deck, "w") as f:
            f.write(t)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(kit.kit_root()), OMP_NUM_THREADS="1")
        p = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True, env=env, timeout=900)
        tpd[label] = pss.evaluate(p.stdout + p.stderr, iovdd)
    a, b = tpd["kit"], tpd["errata"]
    ok = a.get("functional") and b.get("functional") and all(
        abs(a[k] / b[k] - 1) < 0.005 for k in ("tpd_rise_s", "tpd_fall_s"))
    rec("errata: with the kit's own card (no secondary protection) the delays move < 0.5 %", ok, tpd)


CASES = {"inputs": case_inputs, "reference": case_reference, "drc_added": case_drc_added,
         "output_open": case_output_open, "bench": case_bench, "errata": case_errata}

if __name__ == "__main__":
    which = sys.argv[1:] or list(CASES)
    for w in which:
        if w not in CASES:
            print("unknown case %s (one of %s)" % (w, ", ".join(CASES)))
            sys.exit(2)
        try:
            CASES[w]()
        except Exception as e:  # noqa: BLE001  a crash is a failed case, with its words
            import traceback
            rec("%s: ran to the end" % w, False, traceback.format_exc())
    print("%d passed, %d failed" % (sum(RESULTS), len(RESULTS) - sum(RESULTS)))
    sys.exit(0 if all(RESULTS) and RESULTS else 1)
