#!/usr/bin/python3
"""LVS with Magic extraction and netgen, the kit's second LVS route.

    lvs_netgen.py --gds F --cell C --netlist N.cdl --run-dir D

Used when the kit's KLayout LVS cannot give a verdict (KLayout 0.30 stops with
an internal error in LayoutVsSchematic::compare on some mismatching
topologies, e.g. a cross-coupled pair with its gates swapped). The
hand-written CDL is read as it is; its M lines become X lines at run time
(build/ copy) because the kit's netgen set-up knows the SG13G2 devices as
subcircuits, which is how Magic writes them. Verdict: netgen's
'Final result: Circuits match uniquely.' (its exit code is 0 either way).
"""
import argparse
import os
import re
import subprocess
import sys

from flow.magic.extract import ExtractError, extract  # noqa: E402
from flow import kit, log  # noqa: E402
LOG = log.get(__name__, __file__)


class NetgenError(Exception):
    pass


def kit_setup():
    return kit.kit_dir("libs.tech", "netgen", "ihp-sg13g2_setup.tcl")


def cdl_as_subckt_devices(cdl, out):
    with open(cdl) as f:
        lines = f.read().splitlines()
    with open(out, "w") as f:
        for line in lines:
            f.write(re.sub(r"^([Mm])", r"X\1", line) + "\n")


def run_netgen_lvs(gds, cell, netlist, run_dir, timeout=600):
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    try:
        layout = extract(gds, cell, os.path.join(run_dir, "magic"))
    except ExtractError as e:
        raise NetgenError(str(e))
    schematic = os.path.join(run_dir, "schematic.spice")  # netgen rejects the .cdl suffix
    cdl_as_subckt_devices(netlist, schematic)
    report = os.path.join(run_dir, "netgen.out")
    log = os.path.join(run_dir, "netgen.log")
    cmd = ["netgen", "-batch", "lvs", "%s %s" % (layout, cell), "%s %s" % (schematic, cell), kit_setup(), report]
    try:
        with open(log, "w") as lf:
            subprocess.run(cmd, stdout=lf, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout,
                           cwd=run_dir)
    except subprocess.TimeoutExpired:
        raise NetgenError("netgen did not finish in %d s" % timeout)
    text = open(report, errors="replace").read() if os.path.isfile(report) else ""
    finals = re.findall(r"Final result:\s*(.*)", text)
    if not finals:
        raise NetgenError("netgen wrote no verdict (%s); see %s" % (report, log))
    verdict = finals[-1].strip()
    match = verdict.startswith("Circuits match uniquely")
    problems = [] if match else ["netgen: " + verdict] + [
        ln.strip() for ln in text.splitlines() if re.search(r"(Net|Device|Pin) mismatch|no matching", ln)][:8]
    return {"engine": "magic+netgen", "match": match, "verdict": verdict, "report": report,
            "layout_netlist": layout, "problems": problems}


def main():
    log.setup()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--run-dir", required=True)
    a = ap.parse_args()
    try:
        r = run_netgen_lvs(a.gds, a.cell, a.netlist, a.run_dir)
    except NetgenError as e:
        LOG.error("%s", e)
        return 2
    print("%s: %s" % (a.cell, "match" if r["match"] else "MISMATCH: " + r["verdict"]))
    return 0 if r["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
