#!/usr/bin/env python3
"""The kit's facts live in one module, flow/kit.py: no other file of the repository reads
$PDK_ROOT, spells the kit's place (/opt/pdk, a path built from "ihp-sg13g2"), the row
height or site width of the kit's CoreSite (3.78, 0.48 um) or a layer number of the kit.

Reads Python (tokens: comments and docstrings are prose and are not read), Tcl, make and
CMake files (lines without their comment). Fails on every finding, naming file and line.
Corner lists (tt/ss/ff spelt out) are printed at the end: the corner registry is being
built apart (issue 19), so they are listed, not yet failed.

    test_kit_literals.py [--root DIR]
    test_kit_literals.py --self-test   the checker on tests/cases/kit_literals/ (a small tree
                                       with faults of each kind and prose that is none) must
                                       find exactly the faults its expected.txt lists
"""
import argparse
import io
import os
import re
import subprocess
import sys
import tokenize

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
KIT_MODULE = "flow/kit.py"
# Files that may spell what the others may not, and why.
ALLOWED = {KIT_MODULE: "the kit module itself",
           "tests/integration/test_kit_description.py": "the kit module's own test: it sets $PDK_ROOT and puts "
                                                        "it back, to check that flow/kit.py honours it"}
SKIP = ("tests/cases/kit_literals/", "tests/cases/layers/")
# The kit's layer names (the kit's own, sg13g2.lyp): a table or call giving one of them a number.
LAYER_NAMES = (r"Activ|GatPoly|Cont|nSD|pSD|Metal[1-5]|TopMetal[12]|Via[1-4]|TopVia[12]|NWell|Substrate|"
               r"ThickGateOx|prBoundary|EdgeSeal|SalBlock|PWell|Passiv|HeatTrans|Recog|TEXT")
KINDS = {
    "pdk_root": [re.compile(r"""environ\s*\.\s*get\s*\(\s*['"]PDK_ROOT"""),
                 re.compile(r"""^(?!.*\bdel\b).*environ\s*\[\s*['"]PDK_ROOT['"]\s*\](?!\s*=(?!=))"""),
                 re.compile(r"""setdefault\s*\(\s*['"]PDK_ROOT['"]"""),
                 re.compile(r"""\[\s*['"]PDK['"]\s*\]\s*=(?!=)""")],
    "kit_place": [re.compile(r"""['"]/opt/pdk\b"""),
                  re.compile(r"""['"]ihp-sg13g2['"]\s*,\s*['"]libs\."""),
                  re.compile(r"""(?<!\$PDK_ROOT/)ihp-sg13g2/libs\."""),   # "$PDK_ROOT/..." is words for a person
                  re.compile(r"""join\s*\([^)]*(pdk|PDK)[^)]*['"]ihp-sg13g2['"]"""),
                  re.compile(r"""['"]--pdk['"]\s*,\s*['"]ihp-sg13g2['"]""")],
    "row_site": [re.compile(r"(?<![\w.])(3\.78|0\.48)(?![\w.])")],
    "layer_number": [re.compile(r"""(layer|find_layer|LayerInfo)\s*\(\s*\d+\s*,\s*\d+"""),
                     re.compile(r"""['"](%s)(\.\w+)?['"]\s*:\s*\(\s*\d+\s*,\s*\d+\s*\)""" % LAYER_NAMES),
                     re.compile(r"""^\s*(VIA\d|METAL\d|M\d|ACTIV|GATPOLY|NWELL|CONT)\s*=\s*\(\s*\d+\s*,\s*\d+\s*\)""",
                                re.I)],
}
# Outside Python (Tcl, make, CMake): the kit's place read from the environment.
SHELL_PDK_ROOT = re.compile(r"""\$(::env\(|\(|\{)?PDK_ROOT""")
CORNERS = re.compile(r"""(['"]?)(tt|ss|ff)\1\s*[, ]\s*(['"]?)(tt|ss|ff|sf|fs)\3""")


def files(root):
    """The repository's files (tracked or new, not ignored); under another root, every file."""
    p = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=root,
                       capture_output=True, text=True)
    if p.returncode == 0 and root == REPO:
        names = [n for n in p.stdout.split("\0") if n]
    else:
        names = [os.path.relpath(os.path.join(d, f), root) for d, _, fs in os.walk(root) for f in fs]
    keep = []
    for n in sorted(names):
        if n in ALLOWED or any(n.startswith(s) for s in SKIP) and root == REPO:
            continue
        base = os.path.basename(n)
        if n.endswith((".py", ".tcl", ".mk", ".cmake")) or base in ("Makefile", "CMakeLists.txt", "apstep"):
            keep.append(n)
    return keep


def python_code_lines(src):
    """{line number: the line's code text} without comments and docstrings."""
    lines = {}
    toks = list(tokenize.generate_tokens(io.StringIO(src).readline))
    prev = None
    for i, t in enumerate(toks):
        if t.type in (tokenize.COMMENT, tokenize.NL, tokenize.NEWLINE, tokenize.INDENT, tokenize.DEDENT,
                      tokenize.ENCODING, tokenize.ENDMARKER):
            if t.type not in (tokenize.COMMENT,):
                prev = t if t.type in (tokenize.NEWLINE, tokenize.INDENT, tokenize.DEDENT) else prev
            continue
        if t.type == tokenize.STRING and (prev is None or prev.type in (tokenize.NEWLINE, tokenize.INDENT,
                                                                           tokenize.DEDENT)):
            nxt = toks[i + 1] if i + 1 < len(toks) else None
            if nxt is not None and nxt.type in (tokenize.NEWLINE, tokenize.ENDMARKER):
                prev = t
                continue           # a docstring or a bare string statement: prose
        for ln in range(t.start[0], t.end[0] + 1):
            lines.setdefault(ln, [])
        lines[t.start[0]].append(t.string)
        prev = t
    return {ln: " ".join(parts) for ln, parts in lines.items() if parts}


def code_lines(path, src):
    if path.endswith(".py") or os.path.basename(path) == "apstep":
        try:
            return python_code_lines(src)
        except (tokenize.TokenError, IndentationError, SyntaxError):
            pass
    out = {}
    for i, line in enumerate(src.splitlines(), 1):
        code = line.split("#", 1)[0]
        if code.strip():
            out[i] = code
    return out


def check(root):
    found, corners = [], []
    for n in files(root):
        try:
            with open(os.path.join(root, n), encoding="utf-8") as f:
                src = f.read()
        except (OSError, UnicodeDecodeError):
            continue
        for ln, code in sorted(code_lines(n, src).items()):
            for kind, pats in KINDS.items():
                if kind == "pdk_root" and not n.endswith(".py") and SHELL_PDK_ROOT.search(code):
                    pats = pats + [SHELL_PDK_ROOT]
                if any(p.search(code) for p in pats):
                    found.append((kind, "%s:%d: %s: %s" % (n, ln, kind, code.strip()[:140])))
            if CORNERS.search(code):
                corners.append("%s:%d: %s" % (n, ln, code.strip()[:120]))
    return found, corners


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--root", default=REPO)
    ap.add_argument("--self-test", action="store_true")
    a = ap.parse_args(argv)
    if a.self_test:
        case = os.path.join(REPO, "tests", "cases", "kit_literals")
        found, _ = check(case)
        for _, text in found:
            print("  found: " + text)
        got = sorted(text.split(": ")[0] + ":" + kind for kind, text in found)
        with open(os.path.join(case, "expected.txt")) as f:
            want = sorted(ln.strip() for ln in f if ln.strip() and not ln.startswith("#"))
        kinds = sorted(set(w.rsplit(":", 1)[1] for w in want))
        if got != want or kinds != sorted(KINDS):
            print("FAIL: on %s expected exactly\n  %s\nfound\n  %s" % (case, "\n  ".join(want), "\n  ".join(got)))
            return 1
        print("ok: the checker finds the %d planted faults of every kind (%s) in %s and nothing else"
              % (len(want), ", ".join(kinds), case))
        return 0
    found, corners = check(a.root)
    for _, text in found:
        print(text)
    print("%d findings outside %s (%s)" % (len(found), KIT_MODULE, ", ".join(
        "%s %d" % (k, sum(1 for kk, _ in found if kk == k)) for k in KINDS)))
    if corners:
        print("\ncorner lists still spelt out (listed, not failed: the corner registry of issue 19):")
        for c in corners:
            print("  " + c)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
