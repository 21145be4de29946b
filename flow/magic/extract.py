#!/usr/bin/python3
"""Extract a SPICE netlist from a GDS cell with Magic and the kit's tech file.

    extract.py --gds F --cell C --out-dir D [--parasitics]

Without --parasitics: `ext2spice lvs` (devices only, for netgen LVS).
With --parasitics: `ext2spice cthresh 0` as well (every parasitic capacitor
kept), for simulation. Writes D/C.spice and D/magic.log. Magic's port order is
its own: read the .subckt line, never assume it. Exit 0 and print the netlist
path; exit 2 with the log's tail when Magic fails or writes nothing.
"""
import argparse
import os
import subprocess
import sys
from flow import kit, log  # noqa: E402
LOG = log.get(__name__, __file__)


def kit_magicrc():
    return kit.kit_dir("libs.tech", "magic", "ihp-sg13g2.magicrc")


class ExtractError(Exception):
    pass


def extract(gds, cell, out_dir, parasitics=False, timeout=600):
    """Returns the path of the extracted netlist; raises ExtractError."""
    gds = os.path.abspath(gds)
    out_dir = os.path.abspath(out_dir)
    if not os.path.isfile(gds):
        raise ExtractError("%s: no such file" % gds)
    os.makedirs(out_dir, exist_ok=True)
    netlist = os.path.join(out_dir, cell + ".spice")
    if os.path.exists(netlist):
        os.remove(netlist)
    # Tcl braces keep paths with spaces intact; the extraction files go to out_dir.
    script = "\n".join([
        "gds read {%s}" % gds,
        "load {%s}" % cell,
        "select top cell",
        "extract path {%s}" % out_dir,
        "extract all",
        "ext2spice lvs",
        "ext2spice cthresh 0" if parasitics else "",
        "ext2spice -p {%s} -o {%s}" % (out_dir, netlist),
        "quit -noprompt",
        "",
    ])
    tcl = os.path.join(out_dir, "extract.tcl")
    with open(tcl, "w") as f:
        f.write(script)
    log = os.path.join(out_dir, "magic.log")
    try:
        with open(log, "w") as lf:
            p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", kit_magicrc(), tcl], stdout=lf,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout, cwd=out_dir)
    except subprocess.TimeoutExpired:
        raise ExtractError("Magic did not finish extracting %s in %d s (log %s)" % (cell, timeout, log))
    except FileNotFoundError:
        raise ExtractError("magic is not on PATH")
    with open(log, errors="replace") as f:
        text = f.read()
    if p.returncode != 0 or not os.path.isfile(netlist) or ".subckt" not in open(netlist).read().lower():
        raise ExtractError("Magic extracted no netlist for %s from %s (exit %d); log tail:\n%s"
                           % (cell, gds, p.returncode, "\n".join(text.splitlines()[-15:])))
    return netlist


def main():
    log.setup()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--parasitics", action="store_true")
    a = ap.parse_args()
    try:
        print(extract(a.gds, a.cell, a.out_dir, a.parasitics))
    except ExtractError as e:
        LOG.error("%s", e)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
