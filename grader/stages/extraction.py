"""Stage 3, extraction with parasitics: Magic (`extract all`, `ext2spice lvs`,
`ext2spice cthresh 0`: every coupling and ground capacitance is kept), on a flattened
copy of the cell so the netlist is one subcircuit of devices and capacitors.

Magic names unlabelled nodes like a_6713_550# (a position in 5 nm units); those are
renamed to n_a_6713_550 for ngspice, whose vector expressions do not take '#'. The
renamed netlist is what the simulation stage reads; the raw one is kept beside it.

A second extractor, klayout-pex's 2.5D engine (flow/kpex/extract.py, from the venv that
`make kpex` makes), is chosen with `apstep grade --extractor kpex` (the environment
variable APSTEP_EXTRACTOR, which the CLI sets so that worker processes see it too; the
default is magic). Its netlist is written to the same <cell>.sim.spice: one line per
element, `X$N` devices renamed XkN, `\\$N` nets n_N, the kit cell's `sub!` port sub (a
substrate name the bench ties to VSS). Asked for explicitly and missing: a ToolError that
says how to get it; `fallback()` is for callers that did not ask (make reports): it says
once on the console that kpex is missing and gives magic."""
import os
import re
import subprocess
import sys

from .. import paths
from ..errors import ToolError
from ..fsutil import fresh_dir
from . import StageResult

TOOL = "Magic (extract all; ext2spice lvs; ext2spice cthresh 0) on the flattened cell"
NODE_RE = re.compile(r"^a_(-?\d+)_(-?\d+)#$")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
EXTRACTORS = ("magic", "kpex")
ENV = "APSTEP_EXTRACTOR"


def selected():
    """The extractor in force: $APSTEP_EXTRACTOR (set by --extractor), default magic."""
    name = (os.environ.get(ENV) or "magic").strip().lower()
    if name not in EXTRACTORS:
        raise ToolError("unknown extractor %r (%s=%s); known: %s" % (name, ENV, os.environ.get(ENV),
                                                                     ", ".join(EXTRACTORS)))
    return name


def select(name):
    """Use this extractor from now on, in this process and the ones it starts."""
    if name not in EXTRACTORS:
        raise ToolError("unknown extractor %r; known: %s" % (name, ", ".join(EXTRACTORS)))
    os.environ[ENV] = name


def cache_tag():
    """Part of the reference's and kit cell's cache key: '' for Magic (its keys stay what
    they were), the extractor and its pinned version otherwise."""
    name = selected()
    if name == "magic":
        return ""
    import hashlib
    h = hashlib.sha256()
    for rel in ("flow/kpex/requirements.txt", "flow/kpex/extract.py"):
        with open(os.path.join(paths.REPO, rel), "rb") as f:
            h.update(f.read())
    return "kpex:" + h.hexdigest()


def _kx():
    """flow/kpex/extract.py."""
    from flow.kpex import extract
    return extract


def kpex_missing():
    """None when kpex can run, else why not (one line)."""
    kx = _kx()
    try:
        kx.find_kpex()
        return None
    except kx.KpexMissing as e:
        return str(e)


_said = set()


def fallback(wanted="kpex", say=True):
    """For a caller that did not ask for kpex explicitly: kpex when it can run, else magic,
    said once per process on the console."""
    if wanted != "kpex":
        return wanted
    why = kpex_missing()
    if why is None:
        return "kpex"
    if say and why not in _said:
        _said.add(why)
        print("apstep: %s; using Magic only" % why, file=sys.stderr, flush=True)
    return "magic"


def node_location_um(node):
    """Magic's a_X_Y# names carry a position in 5 nm units (checked on lab 1: a_7340_2950#
    is the PMOS drain at (36.70, 14.75) um). None for other names."""
    m = NODE_RE.match(node) or re.match(r"^n_a_(-?\d+)_(-?\d+)$", node)
    if not m:
        return None
    return round(int(m.group(1)) * 0.005, 3), round(int(m.group(2)) * 0.005, 3)


def si_value(text):
    from flow.spice.compare_netlists import si
    return si(text)


def _flatten(src, cell, dst):
    import klayout.db as db
    ly = db.Layout()
    ly.read(src)
    top = ly.cell(cell)
    top.flatten(-1, True)
    ly.write(dst)


def sanitize(raw_path, out_path):
    """Rename nodes ngspice cannot address; returns {new: old}."""
    ren = {}

    def fix(tok):
        if "#" in tok or "!" in tok or "[" in tok:
            new = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", tok).strip("_")
            ren[new] = tok
            return new
        return tok
    lines = []
    with open(raw_path) as f:
        for ln in f:
            t = ln.split()
            if t and (t[0][0] in "XxCcRr" or t[0].lower() == ".subckt"):
                # element or subckt line: fix node tokens, keep key=value params
                t = [t[0]] + [fix(x) if "=" not in x else x for x in t[1:]]
                ln = " ".join(t) + "\n"
            lines.append(ln)
    with open(out_path, "w") as f:
        f.writelines(lines)
    return ren


def sanitize_kpex(raw_path, out_path):
    """kpex's netlist as one line per element with names ngspice and the checks take;
    returns {new: old}."""
    ren = {}

    def fix(tok, first=False):
        if re.match(r"^[A-Za-z0-9_]+$", tok):
            return tok
        if first:                                   # X$12 -> Xk12
            new = tok[0] + "k" + re.sub(r"[^A-Za-z0-9_]", "_", tok[1:]).strip("_")
        else:
            clean = re.sub(r"[^A-Za-z0-9_]", "_", tok).strip("_")
            new = clean if re.match(r"^(sub|vsubs?|substrate)$", clean, re.I) else "n_" + clean
        ren[new] = tok
        return new
    logical = []
    with open(raw_path) as f:
        for ln in f:
            if ln.startswith("+") and logical:
                logical[-1] += " " + ln[1:].strip()
            else:
                logical.append(ln.rstrip("\n"))
    out = []
    for ln in logical:
        t = ln.split()
        if t and (t[0][0] in "XxCcRr" or t[0].lower() in (".subckt", ".ends")):
            if t[0][0] == ".":
                t = [t[0].lower()] + [fix(x) for x in t[1:]]
            elif t[0][0] in "Xx":          # nodes ... model params: the model has a plain name
                t = [fix(t[0], first=True)] + [fix(x) if "=" not in x else x for x in t[1:]]
            else:                          # C/R: two nodes, then the value
                t = [fix(t[0], first=True)] + [fix(x) for x in t[1:3]] + t[3:]
            ln = " ".join(t)
        out.append(ln + "\n")
    with open(out_path, "w") as f:
        f.writelines(out)
    return ren


def run(gds, cell, run_dir, timeout, extractor=None):
    extractor = extractor or selected()
    if extractor == "kpex":
        return run_kpex(gds, cell, run_dir, timeout)
    res = StageResult("extraction")
    fresh_dir(run_dir)
    flat = os.path.join(run_dir, "flat.gds")
    try:
        _flatten(gds, cell, flat)
    except Exception as e:
        raise ToolError("cannot flatten %s (cell %s) for extraction: %s" % (gds, cell, e))
    raw = os.path.join(run_dir, cell + ".magic.spice")
    script = os.path.join(run_dir, "extract.tcl")
    with open(script, "w") as f:
        f.write("gds read {flat.gds}\n"
                "load {%s}\n"
                "select top cell\n"
                "extract all\n"
                "ext2spice lvs\n"
                "ext2spice cthresh 0\n"
                "ext2spice -o {%s}\n"
                "quit -noprompt\n" % (cell, os.path.basename(raw)))
    rc_file = paths.magicrc()
    if not os.path.isfile(rc_file):
        raise ToolError("Magic set-up of the kit not found: %s" % rc_file)
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", rc_file, "extract.tcl"]
    log = os.path.join(run_dir, "magic.log")
    try:
        with open(log, "w") as lf:
            p = subprocess.run(cmd, cwd=run_dir, stdout=lf, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ToolError("Magic timed out after %d s extracting %s (log %s)" % (timeout, gds, log))
    except OSError as e:
        raise ToolError("cannot start Magic: %s" % e)
    with open(log, errors="replace") as f:
        logtext = f.read()
    m = re.search(r"(?:Magic|Version) (\d+\.\d+) revision (\d+)", logtext)
    version = "%s.%s" % (m.group(1), m.group(2)) if m else "unknown"
    if not os.path.isfile(raw):
        tail = "\n".join(logtext.splitlines()[-15:])
        raise ToolError("Magic wrote no netlist for %s (cell %s, exit %d); tail of %s:\n%s"
                        % (gds, cell, p.returncode, log, tail))
    sim = os.path.join(run_dir, cell + ".sim.spice")
    renamed = sanitize(raw, sim)
    ports, devices, caps, total_c = _census(sim)
    res.details = {"tool": TOOL, "extractor": "magic", "magic_version": version, "netlist_raw": paths.rel(raw),
                   "netlist": paths.rel(sim), "ports": ports, "devices": len(devices),
                   "parasitic_capacitors": caps, "parasitic_C_total_fF": round(total_c * 1e15, 3),
                   "renamed_nodes": renamed}
    if not ports:
        raise ToolError("Magic's netlist %s has no .subckt line for %s" % (raw, cell))
    if not devices:
        return res.done("fail", "Magic extracted no transistor from the layout",
                        ["no sg13_* transistor was found by Magic: check that gates (GatPoly over "
                         "Activ) and the implants are drawn"])
    return res.done("pass", "Magic %s: %d transistors, %d parasitic capacitors (%.2f fF in all)"
                    % (version, len(devices), caps, total_c * 1e15))


def run_kpex(gds, cell, run_dir, timeout):
    kx = _kx()
    res = StageResult("extraction")
    fresh_dir(run_dir)
    try:
        kpex = kx.find_kpex()
    except kx.KpexMissing as e:
        raise ToolError("extractor kpex was asked for, but %s (or grade with --extractor magic)" % e)
    try:
        raw, log = kx.extract(gds, cell, run_dir, timeout, kpex=kpex)
    except kx.KpexError as e:
        raise ToolError(str(e))
    version = kx.version(kpex)
    sim = os.path.join(run_dir, cell + ".sim.spice")
    renamed = sanitize_kpex(raw, sim)
    ports, devices, caps, total_c = _census(sim)
    res.details = {"tool": kx.DESCRIPTION, "extractor": "kpex", "kpex_version": version,
                   "kpex": kpex, "netlist_raw": paths.rel(raw), "log": paths.rel(log), "netlist": paths.rel(sim),
                   "ports": ports, "devices": len(devices), "parasitic_capacitors": caps,
                   "parasitic_C_total_fF": round(total_c * 1e15, 3), "renamed_nodes": renamed}
    if not ports:
        raise ToolError("kpex's netlist %s has no .subckt line for %s" % (raw, cell))
    if not devices:
        return res.done("fail", "kpex extracted no transistor from the layout",
                        ["no sg13_* transistor was found by kpex: check that gates (GatPoly over "
                         "Activ) and the implants are drawn"])
    return res.done("pass", "kpex %s (2.5D): %d transistors, %d parasitic capacitors (%.2f fF in all)"
                    % (version, len(devices), caps, total_c * 1e15))


def _census(sim):
    """(ports, device names, capacitor count, total C in F) of a renamed netlist."""
    devices, caps, total_c, ports = [], 0, 0.0, []
    with open(sim) as f:
        for ln in f:
            t = ln.split()
            if not t:
                continue
            if t[0].lower() == ".subckt":
                ports = t[2:]
            elif t[0][0] in "Xx" and len(t) >= 6 and t[5] in MOS_MODELS:
                devices.append(t[0])
            elif t[0][0] in "Cc" and len(t) >= 4:
                caps += 1
                try:
                    total_c += si_value(t[3])
                except ValueError:
                    pass
    return ports, devices, caps, total_c
