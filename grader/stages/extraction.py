"""Stage 3, extraction with parasitics: Magic (`extract all`, `ext2spice lvs`,
`ext2spice cthresh 0`: every coupling and ground capacitance is kept), on a flattened
copy of the cell so the netlist is one subcircuit of devices and capacitors.

Magic names unlabelled nodes like a_6713_550# (a position in 5 nm units); those are
renamed to n_a_6713_550 for ngspice, whose vector expressions do not take '#'. The
renamed netlist is what the simulation stage reads; the raw one is kept beside it.
klayout-pex is not used (optional in the spec; Magic is on every machine)."""
import os
import re
import subprocess

from .. import paths
from ..errors import ToolError
from ..fsutil import fresh_dir
from . import StageResult

TOOL = "Magic (extract all; ext2spice lvs; ext2spice cthresh 0) on the flattened cell"
NODE_RE = re.compile(r"^a_(-?\d+)_(-?\d+)#$")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def node_location_um(node):
    """Magic's a_X_Y# names carry a position in 5 nm units (checked on lab 1: a_7340_2950#
    is the PMOS drain at (36.70, 14.75) um). None for other names."""
    m = NODE_RE.match(node) or re.match(r"^n_a_(-?\d+)_(-?\d+)$", node)
    if not m:
        return None
    return round(int(m.group(1)) * 0.005, 3), round(int(m.group(2)) * 0.005, 3)


def si_value(text):
    from compare_netlists import si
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


def run(gds, cell, run_dir, timeout):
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
    res.details = {"tool": TOOL, "magic_version": version, "netlist_raw": paths.rel(raw),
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
