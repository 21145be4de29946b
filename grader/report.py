"""The report: grade.json (everything) and report.md (for the student), with a picture
of the layout (KLayout, flow/klayout/snapshot.py) and a waveform plot of the output
against the reference's (matplotlib from Debian's python3-matplotlib; without it the
report says so and carries no plot)."""
import json
import os
import re
import subprocess

from . import paths
from .fsutil import atomic_write_json, atomic_write_text
from .stages.abutment import clean_words

PICTURES = ("layout.png", "waveform.png", "vddl.png", "mc.png")
# what a student opens in KLayout beside the report: kept with their report as the pictures are
MARKER_FILES = ("drc.lyrdb", "drc_abutment.lyrdb", "abutment_row.gds")
KIT_LYP = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def keep_previous_set(out_dir):
    """Before a new grading into out_dir: the earlier grade.json, report.md and their
    pictures become grade.json.~N~, report.md.~N~, layout.~N~.png, waveform.~N~.png (one
    N for the set, the first free one), the kept report and grade pointing at the kept
    pictures. Returns N, or None when there was nothing to keep."""
    def kept(name, n):
        stem, ext = os.path.splitext(name)
        return "%s.~%d~%s" % (stem, n, ext) if ext == ".png" else "%s.~%d~" % (name, n)
    names = ("grade.json", "report.md") + PICTURES + MARKER_FILES
    if not os.path.isdir(out_dir) or not any(os.path.lexists(os.path.join(out_dir, f)) for f in names):
        return None
    n = 1
    while any(os.path.lexists(os.path.join(out_dir, kept(f, n))) for f in names):
        n += 1
    moved = {}
    for pic in PICTURES + MARKER_FILES:
        src = os.path.join(out_dir, pic)
        if os.path.lexists(src):
            os.rename(src, os.path.join(out_dir, kept(pic, n)))
            moved[pic] = kept(pic, n)
    rep = os.path.join(out_dir, "report.md")
    if os.path.lexists(rep):
        try:
            with open(rep, encoding="utf-8", errors="surrogateescape") as f:
                text = f.read()
            for pic, new in moved.items():
                text = text.replace("](%s)" % pic, "](%s)" % new)
                text = re.sub(r"(?<![\w.~])%s(?![\w~])" % re.escape(pic), new, text) if pic in MARKER_FILES else text
            atomic_write_text(os.path.join(out_dir, kept("report.md", n)), text, keep=False)
            os.remove(rep)
        except (OSError, UnicodeError):
            os.rename(rep, os.path.join(out_dir, kept("report.md", n)))
    gj = os.path.join(out_dir, "grade.json")
    if os.path.lexists(gj):
        try:
            with open(gj) as f:
                g = json.load(f)
            pics = g.get("pictures") or {}
            for key in ("layout", "waveform"):
                if pics.get(key) and os.path.basename(pics[key]) in moved:
                    pics[key] = os.path.join(os.path.dirname(pics[key]), moved[os.path.basename(pics[key])])
            atomic_write_json(os.path.join(out_dir, kept("grade.json", n)), g, keep=False)
            os.remove(gj)
        except (OSError, ValueError, AttributeError):
            os.rename(gj, os.path.join(out_dir, kept("grade.json", n)))
    return n


def snapshot(gds, cell, png, timeout=120):
    """PNG of the layout; returns None, or why there is no picture."""
    os.makedirs(os.path.dirname(png), exist_ok=True)
    tmp = png + ".tmp.png"
    cmd = ["klayout", "-zz", "-r", os.path.join(paths.REPO, "flow", "klayout", "snapshot.py"),
           "-rd", "gds=" + gds, "-rd", "png=" + tmp, "-rd", "cell=" + cell, "-rd", "width=1400",
           "-rd", "lyp=" + paths.kit_lyp()]
    env = dict(os.environ)
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        return "KLayout snapshot timed out after %d s" % timeout
    except OSError as e:
        return "cannot run klayout: %s" % e
    if p.returncode != 0 or not os.path.isfile(tmp):
        return "KLayout snapshot failed (exit %d): %s" % (p.returncode, (p.stderr or p.stdout).strip()[-300:])
    os.replace(tmp, png)
    return None


def fault_picture(g, lab, gds, cell, out_dir, stages):
    """layout.png: the cell zoomed to its devices with its DRC markers numbered as the DRC
    stage lists its rules and the nets the LVS stage names (grader/picture.py); drc.lyrdb
    (and for an abutment fault the row's database and GDS) beside it, for KLayout's marker
    browser. Records what it drew, or why there is no picture, in g["pictures"]."""
    import shutil
    from . import picture
    from .stages.lvs import named_devices, named_nets
    by = {s["name"]: s for s in stages}
    drc = (by.get("drc") or {}).get("details") or {}
    lvs = (by.get("lvs") or {}).get("details") or {}
    dbs = [os.path.join(paths.REPO, p) if not os.path.isabs(p) else p for p in drc.get("report_db") or []]
    markers = picture.drc_markers(dbs, [r["rule"] for r in drc.get("rules") or []]) if drc.get("total") else []
    wells = ((drc.get("abutment") or {}).get("wells") or {})
    near = [w for w in wells.get("wells", []) if w["net"] != "VDD" and w.get("to_vdd_band_um") is not None]
    if near:       # a row cell's well too near a neighbour's VDD well: the well and where that well may be
        n = max([m["number"] for m in markers] + [len(drc.get("rules") or [])]) + 1
        rule = "APS-ABT-014 NWell %s %.2f um from a neighbour's VDD well" % (near[0]["net"], near[0]["to_vdd_band_um"])
        markers = markers + [{"number": n, "rule": rule, "box_um": w["box_um"]} for w in near] + \
            [{"number": n, "rule": rule, "box_um": bx} for bx in wells.get("band_um", [])]
    nets, named = {}, {}
    if (by.get("lvs") or {}).get("status") == "fail":     # the devices the LVS messages place, framed
        n = max([m["number"] for m in markers] + [len(drc.get("rules") or [])])
        for i, (d, lay, x, y) in enumerate(named_devices(by["lvs"].get("messages") or [])[:6]):
            markers = markers + [{"number": n + i + 1, "rule": "LVS device %s (layout %s)" % (d, lay),
                                  "box_um": [x - 0.3, y - 0.3, x + 0.3, y + 0.3]}]
    if (by.get("lvs") or {}).get("status") == "fail" and lvs.get("lvsdb"):
        named = named_nets(lvs.get("layout_facts") or {}, by["lvs"].get("messages") or [])
        try:
            nets = picture.net_shapes(os.path.join(paths.REPO, lvs["lvsdb"]), cell, list(named))
        except Exception as e:  # noqa: BLE001  the picture never costs the grade
            g["pictures"]["nets_error"] = "%s: %s" % (type(e).__name__, e)
    signal = [p for r, p in lab.pins.items() if r not in ("VDD", "IOVDD", "VSS")] if lab.kind != "pad_segment" else []
    png = os.path.join(out_dir, "layout.png")
    title = "%s: %s%s%s" % (g["submission"].get("student", cell), cell,
                            ", %d marker(s) numbered as the report's list" % len(markers) if markers else "",
                            ", LVS nets named in the report" if nets else "")
    try:
        err, facts = picture.layout_picture(gds, cell, png, lab.timeouts["snapshot"], markers=markers, nets=nets,
                                            title=title, keep_in_view=signal, net_words=named if nets else None)
    except Exception as e:  # noqa: BLE001
        err, facts = "the layout picture failed: %s: %s" % (type(e).__name__, e), {}
    g["pictures"]["layout" if not err else "layout_error"] = png if not err else err
    if facts:
        g["pictures"]["layout_shows"] = facts
    copied = {}
    if drc.get("report_db"):
        shutil.copyfile(dbs[0], os.path.join(out_dir, "drc.lyrdb"))
        copied["drc"] = "drc.lyrdb"
    ab = drc.get("abutment") or {}
    if ab.get("faults") and ab.get("report_db") and ab.get("array_gds"):
        shutil.copyfile(os.path.join(paths.REPO, ab["report_db"][0]), os.path.join(out_dir, "drc_abutment.lyrdb"))
        shutil.copyfile(os.path.join(paths.REPO, ab["array_gds"]), os.path.join(out_dir, "abutment_row.gds"))
        copied["abutment"] = "drc_abutment.lyrdb"
        copied["abutment_gds"] = "abutment_row.gds"
    if copied:
        g["pictures"]["marker_db"] = copied


def marker_lines(g):
    """How to open the markers in KLayout, for the report."""
    db = (g.get("pictures") or {}).get("marker_db") or {}
    if not db:
        return []
    L = ["", "## Open the markers in KLayout", "",
         "The kit's DRC wrote every marker into a report database, copied here beside this report. Open your "
         "layout with the kit's layer colours and the markers, from this folder:", "", "```",
         "klayout -l %s submitted.gds -m %s" % (KIT_LYP, db["drc"]), "```", "",
         "KLayout opens its Marker Browser (Tools > Marker Browser): click a rule to list its markers, a marker "
         "to zoom to it. (`submitted.gds` is the copy of your file that was graded; your own file works the "
         "same.)"]
    if db.get("abutment"):
        L += ["", "The faults that only the row of abutted copies has are in the row's own database, on the row "
              "the grader built:", "", "```",
              "klayout -l %s %s -m %s" % (KIT_LYP, db["abutment_gds"], db["abutment"]), "```"]
    return L


def _read_csv(path):
    t, a, x = [], [], []
    with open(path) as f:
        next(f)
        for ln in f:
            p = ln.split(",")
            t.append(float(p[0]))
            a.append(float(p[1]))
            x.append(float(p[2]))
    return t, a, x


def plot_waves(png, curves, title):
    """curves: list of (label, csv path, style). Returns None or why there is no plot."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return "no plot: matplotlib is not installed (Debian package python3-matplotlib)"
    curves = [c for c in curves if c[1] and os.path.isfile(c[1])]
    if not curves:
        return "no plot: no waveform was simulated"
    fig, (ax0, ax1) = plt.subplots(2, 1, figsize=(9, 5.5), sharex=True,
                                   gridspec_kw={"height_ratios": [1, 3]})
    first = True
    for label, path, style in curves:
        t, a, x = _read_csv(path)
        tn = [v * 1e9 for v in t]
        if first:
            ax0.plot(tn, a, color="black", lw=1.0)
            first = False
        ax1.plot(tn, x, style, lw=1.3, label=label)
    ax0.set_ylabel("A (V)")
    ax1.set_ylabel("X (V)")
    ax1.set_xlabel("time (ns)")
    ax1.legend(loc="center right")
    ax0.set_title(title)
    for ax in (ax0, ax1):
        ax.grid(True, alpha=0.3)
    fig.tight_layout()
    tmp = png + ".tmp.png"
    fig.savefig(tmp, dpi=110)
    plt.close(fig)
    os.replace(tmp, png)
    return None


def _fmt(v, scale, unit):
    if v is None:
        return "n/a"
    if isinstance(v, bool):
        return "yes" if v else "NO"
    if scale is None:
        return str(v)
    return "%.4g %s" % (v * scale, unit)


NEGATIVE_NOTE = ("(1) A negative energy from VDD means that over that edge VDD got back more charge than it "
                 "gave: charge returned to VDD through the input inverter. A ratio of two negative values, or of "
                 "values on either side of zero, says nothing about which cell is better, so none is shown: "
                 "compare the values themselves and the totals.")
SIGN_NOTE = ("(2) No ratio where a value is zero or negative, or the two lie on either side of zero: such a ratio "
             "says nothing about which cell is better; compare the values themselves.")


def _scored(g, corner, metric):
    """The breakdown entry that scored this metric at this corner, or None."""
    for b in (g.get("grade") or {}).get("breakdown", []):
        if b.get("item") == "%s %s" % (corner, metric):
            return b
    return None


def _duty_cell(v):
    if v is None or isinstance(v, bool):
        return _fmt(v, 100.0, "%")
    d = (v - 0.5) * 100.0
    return "%.2f %% (%.2f %s 50 %%)" % (v * 100.0, abs(d), "above" if d > 0 else "below" if d < 0 else "at")


def _compared(g, r):
    """The 'yours vs reference' cell of one row, and the note it needs (or None)."""
    s, ref = r["student"], r["reference"]
    if s is None or ref is None or isinstance(s, bool) or isinstance(ref, bool) or r["scale"] is None:
        return "", None
    if r["metric"] == "duty_out":
        ds, dr = abs(s - 0.5) * 100.0, abs(ref - 0.5) * 100.0
        return "%.2f vs %.2f points from 50 %% (%+.2f)" % (ds, dr, ds - dr), None
    if r["metric"].startswith("I_static"):
        b = _scored(g, r["corner"], r["metric"])
        if b is not None and b.get("looked_at") is not None:
            m = re.search(r"values below (\S+) counted as", str(b.get("why", "")))
            fl = float(m.group(1)) if m else None
            fw = ("%g nA" % (fl * 1e9) if fl >= 1e-9 else "%g pA" % (fl * 1e12)) if fl else ""
            floor = " (below %s counted as %s)" % (fw, fw) if fw else ""
            return "%.3f as scored%s" % (b["looked_at"], floor), None
        if s > 0 and ref > 0:
            return "%.3f (not scored)" % (s / ref), None
        return "n/a (not scored)", None
    if s > 0 and ref > 0:
        return "%.3f" % (s / ref), None
    if s == 0 and ref == 0:
        return "equal (0)", None
    why = "both negative" if s < 0 and ref < 0 else "opposite signs" if s * ref < 0 else "one is zero"
    if (s < 0 or ref < 0) and r["metric"].startswith("E_") and r["metric"].endswith("_VDD_J"):
        return "no ratio: %s (1)" % why, NEGATIVE_NOTE
    return "no ratio: %s (2)" % why, SIGN_NOTE


def measurement_table(g, kname):
    """The Markdown lines of the measurement table: values, and a comparison only where it
    means something (two positive values; the duty cycle as distance from 50 %; the static
    currents as they are scored). No kit column for a lab without a kit cell
    (grade.json comparison_kit false: a current-mode lab)."""
    kit_col = g.get("comparison_kit", True)
    others = [o["cell"] for o in g.get("compare_cells") or []]      # the library's own cells (lab 8)
    L = ["| corner | metric | yours | reference | yours vs reference |%s%s" % (
        " %s |" % kname if kit_col else "", "".join(" %s | yours vs %s |" % (o, o) for o in others)),
         "|---|---|---:|---:|---:|%s%s" % ("---:|" if kit_col else "", "---:|---:|" * len(others))]
    notes = []
    for r in g.get("comparison") or []:
        if r["metric"] == "duty_out":
            cells = [_duty_cell(r[k]) for k in ("student", "reference", "kit")]
        else:
            cells = [_fmt(r[k], r["scale"], r["unit"]) for k in ("student", "reference", "kit")]
        comp, note = _compared(g, r)
        if note and note not in notes:
            notes.append(note)
        extra = ""
        for o in others:
            v = (r.get("others") or {}).get(o)
            s_, vs = r["student"], ""
            if isinstance(v, (int, float)) and not isinstance(v, bool) and isinstance(s_, (int, float)) \
                    and not isinstance(s_, bool) and v > 0 and s_ > 0 and r["metric"] != "duty_out":
                vs = "%.3f" % (s_ / v)
            extra += " %s | %s |" % (_duty_cell(v) if r["metric"] == "duty_out" else _fmt(v, r["scale"], r["unit"]), vs)
        L.append("| %s | %s | %s | %s | %s |%s%s" % (r["corner"], r["words"], cells[0], cells[1], comp,
                                                     " %s |" % cells[2] if kit_col else "", extra))
    for n in notes:
        L.append("")
        L.append(n)
    return L


def markdown(g):
    """g: the grade dict (as in grade.json)."""
    L = []
    sub = g["submission"]
    L.append("# %s: grade for %s" % (g["lab"], sub.get("student", "?")))
    L.append("")
    L.append("- file: `%s` (%s bytes, sha256 %s)" % (sub.get("path"), sub.get("bytes", "?"),
                                                     (sub.get("sha256") or "?")[:16]))
    L.append("- cell: `%s`" % sub.get("cell"))
    L.append("- graded: %s by apstep grader %s" % (g["graded_at"], g["grader_version"]))
    if g["status"] == "error":
        L.append("")
        L.append("## Not graded: %s" % g.get("error_kind", "error"))
        L.append("")
        L.append("```")
        L.append(g.get("error", ""))
        L.append("```")
        L.append("")
        L.append("Exit status 2: the file could not be graded as it is. Fix the fault above and submit again.")
        return "\n".join(L) + "\n"
    gr = g["grade"]
    L.append("- **grade: %.2f / %.0f (%.1f %%)**%s" % (gr["points"], gr["max_points"], gr["percent"],
                                                       " - full marks" if gr["full_marks"] else ""))
    if g["stopped_at"]:
        L.append("- stopped at stage **%s**: %s" % (g["stopped_at"], g["reason"]))
    L.append("")
    L.append("## Stages")
    L.append("")
    L.append("| stage | result | time | summary |")
    L.append("|---|---|---:|---|")
    for s in g["stages"]:
        L.append("| %s | %s | %.1f s%s | %s |" % (s["name"], s["status"].upper() if s["status"] == "fail"
                                                  else s["status"], s["seconds"],
                                                  " (cached)" if (s.get("details") or {}).get("cached") else "",
                                                  s["summary"].replace("|", "/")))
    for s in g["stages"]:
        if s["messages"]:
            L.append("")
            L.append("### %s: what to fix" % s["name"])
            L.append("")
            for m in s["messages"]:
                L.append("- " + m)
    drc = next((s for s in g["stages"] if s["name"] == "drc"), None)
    ab = (drc or {}).get("details", {}).get("abutment") if drc and drc["status"] in ("pass", "fail") else None
    if ab and ab.get("kind") == "row":
        L.append("")
        if ab["passed"]:
            L.append("Abutment (DRC stage): your row cell among the kit's %s, %d copies in rows of both "
                     "orientations (mirrored, beside itself): %s.%s" % (
                         " and ".join(ab["neighbours"]), ab["copies"], clean_words(ab.get("cell_total")),
                         " It matches the lab's LEF abstract (%s): outline, rails and pins." % ab["lef"]["lef"]
                         if ab.get("lef") else ""))
        else:
            L.append("Abutment (DRC stage): FAILED (your row cell among the kit's %s); the faults are listed under "
                     "drc above." % " and ".join(ab["neighbours"]))
    elif ab:
        L.append("")
        rails = ", ".join("%s (%s)" % (r["rail"], "both edges" if r["left"] and r["right"] else
                                        "not " + " and ".join(s for s in ("left", "right") if not r[s]))
                          for r in ab["rails"])
        if ab["passed"]:
            L.append("Abutment (DRC stage): %d copies side by side at %g um pitch (%s width) %s; "
                     "rails reach both edges: %s." % (ab["count"], ab["width_um"], ab.get("template_name") or "template",
                                                      "are DRC clean" if not ab.get("cell_total")
                                                      else clean_words(ab["cell_total"]), rails))
        else:
            L.append("Abutment (DRC stage): FAILED (%d copies at %g um pitch, %s width); the faults are listed "
                     "under drc above.%s" % (ab["count"], ab["width_um"], ab.get("template_name") or "template",
                                             (" Rails: %s." % rails) if rails else ""))
    ext = next((s for s in g["stages"] if s["name"] == "extraction"), None)
    if ext and ext["status"] == "pass":
        L.append("")
        d = ext["details"]
        L.append("Extraction: %s, %s; parasitic capacitors: %s (%.2f fF in all)."
                 % (d["tool"], ("kpex %s" % d["kpex_version"]) if d.get("extractor") == "kpex"
                    else "Magic %s" % d["magic_version"],
                    ext["details"]["parasitic_capacitors"], ext["details"]["parasitic_C_total_fF"]))
    ox = (g.get("checks") or {}).get("thick_oxide_on_3v3_side")
    if ox:
        L.append("")
        L.append("## Check thick_oxide_on_3v3_side: %s" % ("passed" if ox["passed"] else "FAILED"))
        L.append("")
        L.append("Every transistor of the extracted netlist, with the largest voltage it sees on each "
                 "terminal pair during the %s transient; thin-oxide (sg13_lv_*) devices may see at most %.2f V "
                 "(%.1f V x %.2f) on any pair." % (ox["corner"], ox["limit_V"], ox["rated_V"], ox["margin"]))
        L.append("")
        pairs = ("Vgs", "Vgd", "Vgb", "Vds", "Vdb", "Vsb")
        L.append("| device | model | W | L | %s | verdict |" % " | ".join("max " + p for p in pairs))
        L.append("|---|---|---|---|%s---|" % ("---:|" * len(pairs)))
        for r in ox["devices"]:
            bad = r["thin_oxide"] and r["worst_V"] > ox["limit_V"]
            L.append("| %s | %s | %s | %s | %s | %s |"
                     % (r["device"], r["model"], r["W"], r["L"],
                        " | ".join("%.2f V" % r["max_abs_V"][p] for p in pairs),
                        "THIN OXIDE OVER-STRESSED" if bad else "ok"))
    for name, c in (g.get("checks") or {}).items():
        if name == "thick_oxide_on_3v3_side" or not isinstance(c, dict):
            continue
        L.append("")
        L.append("## Check %s: %s" % (name, "passed" if c.get("passed") else "FAILED"))
        L.append("")
        if c.get("what"):
            L.append("The lab's own check: %s." % c["what"])
            L.append("")
        if c.get("kind") == "bulk_net":
            for d in c.get("devices", []):
                reach = "; ".join("%s: %s" % (r["to"], ", ".join(r["devices"]) or "none") for r in d["reaches"])
                L.append("- %s (%s, gate %s): bulk on net %s%s" % (d["device"], d["model"], d["gate"], d["bulk"],
                                                                  "; reaches " + reach if reach else ""))
        elif c.get("kind") == "iso_dc":
            L.append("| corner | case | ISO | max X | min X | max I(IOVDD) | verdict |")
            L.append("|---|---|---|---:|---:|---:|---|")
            for r in c.get("cases", []):
                f = lambda v, u: "n/a" if v is None else "%.3g %s" % (v, u)  # noqa: E731
                L.append("| %s | %s | %s | %s | %s | %s | %s |" % (r["corner"], r["case"], "1" if r["iso"] else "0",
                                                                 f(r["x_max_V"], "V"), f(r["x_min_V"], "V"),
                                                                 f(r["iovdd_max_A"], "A"),
                                                                 "ok" if r["passed"] else "FAIL"))
        for v in c.get("violations", []):
            L.append("- FAIL: " + v)
    rows = g.get("comparison") or []
    if rows:
        kit = g.get("kit_cell") or {}
        kname = kit.get("cell", "kit cell")
        L.append("")
        L.append("## Measurements")
        L.append("")
        conds = g.get("conditions") or (g.get("reference") or {}).get("conditions") or {}
        for c, cd in conds.items():
            if cd.get("words"):          # the bench says its own conditions (a current-mode lab)
                L.append("- " + cd["words"])
                continue
            L.append("- %s: %g C, VDD %.2f V, IOVDD %.2f V, load %.3g fF, input edge %.3g ps (10-90 %%), "
                     "period %.3g ns" % (c, cd["temp_C"], cd["VDD"], cd["IOVDD"], cd["load_F"] * 1e15,
                                         cd["input_edge_10_90_s"] * 1e12, cd["period_s"] * 1e9))
        L.append("")
        if not g.get("metrics"):
            L.append("Your cell was not simulated (the run stopped at stage %s); the reference's%s numbers "
                     "are shown for orientation." % (g.get("stopped_at"), " and the kit cell's"
                                                     if g.get("comparison_kit", True) else ""))
            L.append("")
        L.extend(measurement_table(g, kname))
        if kit.get("error"):
            L.append("")
            L.append("(kit cell: %s)" % kit["error"])
        for o in g.get("compare_cells") or []:
            L.append("")
            L.append("%s: %s, built from %s and measured on the same bench now%s; shown beside yours, not graded "
                     "against." % (o["cell"], o.get("words") or "", o.get("source"),
                                   " (%s)" % o["error"] if o.get("error") else
                                   " (it stopped at stage %s: %s)" % (o["stopped_at"], o.get("status"))
                                   if o.get("stopped_at") else ""))
    L.append("")
    L.append("## Points")
    L.append("")
    L.append("| item | points | of | why |")
    L.append("|---|---:|---:|---|")
    for b in g["grade"]["breakdown"]:
        L.append("| %s | %.2f | %g | %s |" % (b["item"], b["points"], b["max"], str(b["why"]).replace("|", "/")))
    L.append("")
    L.append("## Pictures")
    L.append("")
    pics = g.get("pictures") or {}
    if pics.get("layout"):
        shows = pics.get("layout_shows") or {}
        what = ["your cell zoomed to its devices, with a scale bar, the kit's layer legend and the pin names"]
        marked = shows.get("marked") or []
        if any(not m.split(") ", 1)[-1].startswith(("LVS", "APS-")) for m in marked):
            what.append("every DRC marker in a red frame, numbered as the rules are listed under drc above")
        if any(m.split(") ", 1)[-1].startswith("APS-") for m in marked):
            what.append("the well the abutment fault names and where a neighbour's VDD well may be, framed")
        if any(m.split(") ", 1)[-1].startswith("LVS") for m in marked):
            what.append("framed and numbered, the layout devices the LVS messages place")
        if shows.get("nets"):
            what.append("in colour, the layout nets the LVS messages name: " + "; ".join(shows["nets"]))
        L.append("Your layout (%s):" % "; ".join(what))
        L.append("")
        L.append("![layout](%s)" % os.path.basename(pics["layout"]))
    else:
        L.append("(no layout picture: %s)" % pics.get("layout_error"))
    L.append("")
    if pics.get("waveform"):
        L.append("Output X against the reference's (and the kit's), %s corner:" % pics.get("waveform_corner", ""))
        L.append("")
        L.append("![waveform](%s)" % os.path.basename(pics["waveform"]))
    else:
        L.append("(no waveform plot: %s)" % pics.get("waveform_error"))
    L.extend(marker_lines(g))
    from .studies import markdown as studies_markdown
    L.extend(studies_markdown(g))
    L.append("")
    L.append("## Time per stage")
    L.append("")
    cached = {s["name"] for s in g.get("stages", []) if (s.get("details") or {}).get("cached")}
    for k, v in (g.get("timing_s") or {}).items():
        L.append("- %s: %.1f s%s" % (k, v, " (kit result reused from the cache, not run again)" if k in cached
                                     else ""))
    return "\n".join(L) + "\n"

