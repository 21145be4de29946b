"""The handouts (labs/<lab>/README.md) as course staff hand them out: the same sections in
every lab, and the parts that the grader's policy decides written from grading.json, so the
handout and the grader cannot disagree.

    /usr/bin/python3 -m grader.handout --write     rewrite the generated blocks of every handout
    /usr/bin/python3 -m grader.handout --check     exit 1 and say what differs (integration.handouts)

Every handout has these second-level sections, in this order (more may follow them):
SECTIONS. Two of them hold a block between markers that this module writes: "The pins"
(from pins, pin_roles and ties) and "Graded corners and points" (from the corners, stage
points and metrics; it ends with how to submit, where the grade lands and how to get the
reference: the generated block spans those sections too). Nothing else is touched."""
import json
import os
import re
import sys


from . import lab as labmod, paths  # noqa: E402

SECTIONS = ("The task", "What to draw", "The pins", "Pass criteria", "Graded corners and points", "How to submit",
            "Where the grade and pictures land", "A reference to try the grader on")
BLOCKS = {
    "pins": ("<!-- BEGIN pins: written from grading.json by `make handouts` (grader/handout.py); do not edit -->",
             "<!-- END pins -->"),
    "policy": ("<!-- BEGIN grading policy: written from grading.json by `make handouts` (grader/handout.py); do not "
               "edit -->", "<!-- END grading policy -->"),
}
# what a handout shipped with the repository never holds: a path into the project's shared
# folder or of one machine (a course hands out the repository alone)
FORBIDDEN = (re.compile(r"\.\./shared\b"), re.compile(r"/work/"), re.compile(r"/home/"), re.compile(r"/root/"),
             re.compile(r"(?<![\w$])/opt/pdk"), re.compile(r"/tmp/"))
SUPPLY_ROLES = ("VDD", "IOVDD", "VSS")


def _corner_words(c):
    from flow.spice import ls_bench
    k = ls_bench.CORNERS[c]
    return "%g C" % k["temp"], "%.2f V" % k["vdd"], "%.2f V" % k["iovdd"]


def _metric_words(key):
    from .scoring import DISPLAY
    for k, words, _, _ in DISPLAY:
        if k == key:
            return words
    return key


def _rule_words(m):
    if m["better"] == "lower":
        floor = (" (below %s counted as %s)" % (_si(m["floor"], "A"), _si(m["floor"], "A"))) if m.get("floor") else ""
        return "yours / reference <= %.2f%s" % (m["full_at_ratio"], floor), ">= %.2f" % m["zero_at_ratio"]
    rel = " beyond the reference's own distance" if m.get("relative_to_reference") else ""
    return ("within %.2f of %g%s" % (m["full_within"], m["target"], rel),
            "%.2f or more off%s" % (m["zero_at"], rel))


def _si(v, unit):
    for scale, p in ((1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")):
        if abs(v) < scale * 1000:
            return "%g %s%s" % (v / scale, p, unit)
    return "%g %s" % (v, unit)


def total_points(lab):
    pol = lab.data["policy"]
    return sum(pol["stage_points"].values()) + sum(m["weight"] for m in pol.get("metrics", []))


def pins_block(lab):
    d = lab.data
    roles = d.get("pin_roles", {})
    pins = d.get("pins", {})
    L = ["| pin | what it is |", "|---|---|"]
    names = list(dict.fromkeys(list(pins.values()) + list(d.get("ties", {}))))
    if lab.kind == labmod.KIND_SEG:
        names = list(roles)
    for n in names:
        role = next((r for r, p in pins.items() if p == n), n)
        L.append("| `%s` | %s |" % (n, roles.get(role, roles.get(n, ""))))
    ties = d.get("ties", {})
    if ties:
        L += ["", "On the transient bench: %s." % "; ".join("%s held at %s" % (p, t) for p, t in ties.items())]
    L += ["", "A pin is a text label with exactly the pin's name on the text layer of the metal it sits on "
          "(`<metal>/25`, e.g. Metal2 10/25), over a wire of that net; LVS compares the labels with the "
          "schematic's pins (`%s`)." % os.path.relpath(lab.cdl, lab.folder)]
    return L


def _stage_table(lab, pts):
    L = ["| stage | points | a failure here |", "|---|---:|---|"]
    for s in lab.stages:
        if s == "input":
            L.append("| input | 0 | the file is not graded (exit 2); fix it and submit again |")
            continue
        L.append("| %s | %g | %s |" % (s, pts.get(s, 0), "stops the grading: later stages earn nothing"))
    return L


def policy_block(lab):
    d = lab.data
    pol = d["policy"]
    pts = pol["stage_points"]
    total = total_points(lab)
    L = []
    if lab.kind == labmod.KIND_LS:
        corners = d["bench"]["corners"]
        metrics = pol["metrics"]
        perf = sum(m["weight"] for m in metrics)
        L.append("**%g points in all**: %g for the stages passed, %g for performance against the reference cell "
                 "(measured on the same bench, in the same conditions)." % (total, total - perf, perf))
        L += ["", "| corner | temperature | VDD | IOVDD | your cell must work here | performance points here |",
              "|---|---|---|---|---|---:|"]
        for c in corners:
            t, v, io = _corner_words(c)
            L.append("| %s | %s | %s | %s | yes | %g |" % (c, t, v, io, sum(m["weight"] for m in metrics
                                                                          if m["corner"] == c)))
        L += ["", "Load %s on X, input edges %s (10-90 %%), period %s. A cell that fails at **any** of these "
              "corners (X does not switch on every edge, misses a rail by more than %g %% of IOVDD, or a delay "
              "exceeds a quarter period) fails the simulation stage: that costs the stage's %g points and all "
              "%g performance points, at whichever corner it failed."
              % ("%g fF" % (d["bench"]["load_F"] * 1e15), _si(d["bench"]["input_edge_10_90_s"], "s"),
                 _si(d["bench"]["period_s"], "s"), 100 * d["bench"]["rail_tol"], pts.get("simulation", 0), perf)]
        ox = d["thin_oxide_check"]
        L += ["", "The simulation stage also runs the check `thick_oxide_on_3v3_side` (a thin-oxide device, "
              "%s, that sees more than %.2f V = %.1f V x %.2f between any two terminals fails the stage)%s."
              % (" or ".join(ox["thin_models"]), ox["rated_V"] * ox["margin"], ox["rated_V"], ox["margin"],
                 (" and the lab's own check%s %s" % ("s" if len(lab.extra_checks) > 1 else "",
                                                      ", ".join("`%s`" % c["name"] for c in lab.extra_checks)))
                 if lab.extra_checks else "")]
        L += [""] + _stage_table(lab, pts)
        L += ["", "| performance metric | corner | points | full points | no points |", "|---|---|---:|---|---|"]
        for m in metrics:
            full, zero = _rule_words(m)
            L.append("| %s | %s | %g | %s | %s |" % (_metric_words(m["metric"]), m["corner"], m["weight"], full, zero))
        L += ["", "Points are linear between full and none; performance points only when the simulation stage "
              "passed. The kit's `%s` is measured on the same bench and shown beside yours, not graded against."
              % (lab.kit_cell or {}).get("cell", "cell")]
    elif lab.kind == labmod.KIND_CM:
        b = d["bench"]
        L.append("**%g points in all**, for the stages passed (no performance points: the bench stages check the "
                 "handout's stated targets)." % total)
        from flow.spice import ls_bench
        L += ["", "| corner | temperature | VDD | your cell must meet every target here |", "|---|---|---|---|"]
        for c in b["corners"]:
            k = ls_bench.CORNERS[c]
            L.append("| %s | %g C | %.2f V | yes |" % (c, k["temp"], k["vdd"]))
        L += ["", "Tail currents ISS: %s, each at every corner. A target missed at any corner or tail current "
              "fails its stage." % ", ".join(_si(i, "A") for i in b["iss_A"])]
        L += [""] + _stage_table(lab, pts)
    elif lab.kind == labmod.KIND_SEG:
        sim = d["simulation"]
        L.append("**%g points in all**, for the stages passed." % total)
        L += ["", "| corner | temperature | VDD | IOVDD | the segment must work here |", "|---|---|---|---|---|"]
        for c in sim["corners"]:
            t, v, io = _corner_words(c)
            L.append("| %s | %s | %s | %s | yes |" % (c, t, v, io))
        L += ["", "A failure at any of these corners fails the simulation stage."]
        L += [""] + _stage_table(lab, pts)
        what = pol.get("what", {})
        L += ["", "| stage | what is checked |", "|---|---|"]
        for s in lab.stages:
            if what.get(s):
                L.append("| %s | %s |" % (s, what[s].replace("|", "/")))
    rel = "labs/" + lab.name
    L += ["", "## How to submit", "",
          "Hand in one GDSII file (`.gds`, not OASIS, not gzipped) whose only top cell is `%s`. To grade it "
          "yourself, exactly as the course does, from the repository's top folder:" % lab.cell, "", "```",
          "./apstep grade %s %s.gds" % (lab.name, lab.cell), "```", "",
          "Exit status 0: every stage passed; 1: a stage failed (the report says which and why); 2: the file "
          "could not be graded (unreadable, truncated, empty, another top cell: the message says which, with a "
          "code such as `[APS-INP-004]`). A folder of files is graded as a batch: `./apstep grade %s "
          "submissions/ -j 4 --csv grades.csv`." % lab.name,
          "", "## Where the grade and pictures land", "",
          "In `build/grader/%s/<your file's name>/` (or `--out DIR`):" % lab.name, "",
          "| file | what |", "|---|---|",
          "| `report.md` | the grade, each stage with what to fix, the measurements beside the reference's, "
          "the points item by item |",
          "| `grade.json` | everything in the report, for scripts |",
          ]
    if lab.kind == labmod.KIND_SEG:
        L += ["| `layout.png` | the slices above the pads, with a scale bar, the kit's layer legend and the pin "
              "names; every DRC marker your segment added (not the pads' own) numbered as the report lists them |"]
    else:
        L += ["| `layout.png` | your cell zoomed to its devices, with a scale bar, the kit's layer legend and the pin "
              "names; every DRC marker in a red frame numbered as the report lists the rules; after an LVS failure "
              "the nets the report names, in colour, and the devices it places, framed |",
              "| `drc.lyrdb` | the kit DRC's markers: `klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/"
              "sg13g2.lyp submitted.gds -m drc.lyrdb` opens them in KLayout's marker browser |"]
    if lab.kind == labmod.KIND_LS:
        L.append("| `waveform.png` | X of your cell against the reference's and the kit's, %s corner |"
                 % d["bench"]["waveform_corner"])
    L += ["| `submitted.gds` | the bytes that were graded (your own file is never written to) |", "",
          "A second grade into the same folder keeps the first as `report.md.~1~`, `grade.json.~1~`%s."
          % (", `layout.~1~.png`" + (", `drc.lyrdb.~1~`" if lab.kind != labmod.KIND_SEG else "")),
          "", "## A reference to try the grader on", "",
          "The lab's reference layout, built from its own source in `%s` by the project's generator, passes "
          "every stage:" % rel, "", "```",
          "./apstep grade %s --reference-gds try.gds" % lab.name,
          "./apstep grade %s try.gds" % lab.name, "```", "",
          "Damage a copy to see the grader find the fault, e.g. a Metal1 gap below the rule "
          "(`/usr/bin/python3 tests/cases/damage/spacing_cut.py try.gds bad.gds --cell %s --layer Metal1`) or "
          "a pin label removed (`tests/cases/damage/label_remove.py ... --label %s`)."
          % (lab.cell, d.get("pins", {}).get("X") or next(iter(d.get("pin_roles", {"X": ""})))), ""]
    return L


def _replace_block(text, key, lines, where):
    begin, end = BLOCKS[key]
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ValueError("%s: needs exactly one block %r ... %r" % (where, begin, end))
    i = text.index(begin) + len(begin)
    j = text.index(end)
    return text[:i] + "\n" + "\n".join(lines) + "\n" + text[j:]


def expected(lab, text, where):
    text = _replace_block(text, "pins", pins_block(lab), where)
    return _replace_block(text, "policy", policy_block(lab), where)


def problems(lab):
    """What is wrong with the lab's handout: sections missing or out of order, a generated
    block that grading.json no longer gives, a forbidden path, a total other than 100."""
    path = os.path.join(lab.folder, "README.md")
    out = []
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        return ["%s: cannot read: %s" % (path, e)]
    heads = [m.group(1).strip() for m in re.finditer(r"^## (.+)$", text, re.M)]
    have = [h for h in heads if h in SECTIONS]
    if have != list(SECTIONS):
        out.append("%s: the sections %s must come in this order (found: %s)"
                   % (path, " / ".join(SECTIONS), " / ".join(have) or "none"))
    for rx in FORBIDDEN:
        for m in rx.finditer(text):
            line = text.count("\n", 0, m.start()) + 1
            out.append("%s:%d: a path into the shared folder or of one machine (%r): cite the paper, or say what "
                       "the student needs" % (path, line, m.group(0)))
    if total_points(lab) != 100:
        out.append("%s: the lab is scored out of %g points, not 100" % (lab.path, total_points(lab)))
    try:
        want = expected(lab, text, path)
    except ValueError as e:
        return out + [str(e)]
    if want != text:
        out.append("%s: a generated block differs from grading.json: run `make handouts`" % path)
    return out


def labs():
    return [labmod.load(n, kinds=labmod.KINDS) for n in labmod.all_labs(kinds=labmod.KINDS)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["--write"], ["--check"]):
        print(__doc__.strip().splitlines()[0] + "\nusage: python3 -m grader.handout --write | --check", file=sys.stderr)
        return 2
    bad = 0
    for lab in labs():
        path = os.path.join(lab.folder, "README.md")
        if argv == ["--write"]:
            with open(path, encoding="utf-8") as f:
                text = f.read()
            new = expected(lab, text, path)
            if new != text:
                with open(path, "w", encoding="utf-8") as f:
                    f.write(new)
                print("written: %s" % paths.rel(path))
        for p in problems(lab):
            print(p)
            bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
