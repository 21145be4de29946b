#!/usr/bin/python3
"""Extract a SPICE netlist with parasitic capacitance from a GDS cell with klayout-pex's
2.5D engine (`kpex extract --pdk ihp-sg13g2 --2.5D --mode CC`), from its venv.

    extract.py --gds F --cell C --out-dir D [--kpex PATH]

kpex runs its own KLayout LVS for the connectivity (with no schematic: a dummy one; its
"netlists don't match" is expected and harmless, only the extracted layout netlist is
used), then the 2.5D capacitance engine (overlap, sidewall and fringe, no resistance).
Its netlist has the layout's labels as net names, unlabelled nets as `\\$N`, devices as
`X$N`, continuation lines, and the kit cell's substrate as a port `sub!` with the ptap1
tie. Writes D/run/ (kpex's own folder) and D/kpex.log; prints the netlist's path.
Exit 0; 2 when kpex is missing, fails or writes no netlist (with the log's tail).

Where kpex is: $APSTEP_KPEX, else build/venv-kpex/bin/kpex (made by `make kpex`,
mk/kpex.mk); build/venv-kpex.stamp says why it is missing when it could not be made.
"""
import argparse
import glob
import os
import subprocess
import sys

from flow import kit

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
VENV = os.path.join(REPO, "build", "venv-kpex")
STAMP = os.path.join(REPO, "build", "venv-kpex.stamp")
ARGS = ("--2.5D", "--mode", "CC")
DESCRIPTION = "klayout-pex 2.5D (kpex extract --2.5D --mode CC: overlap, sidewall and fringe C, no R)"


class KpexMissing(Exception):
    """kpex is not installed (no venv): say how to get it."""


class KpexError(Exception):
    """kpex ran and failed, timed out or wrote no netlist."""


def find_kpex():
    """Path of the kpex executable; raises KpexMissing with the reason."""
    env = os.environ.get("APSTEP_KPEX")
    path = env or os.path.join(VENV, "bin", "kpex")
    if os.path.isfile(path) and os.access(path, os.X_OK):
        return path
    why = ""
    if not env and os.path.isfile(STAMP):
        with open(STAMP) as f:
            first = f.readline().strip()
        if first.startswith("missing "):
            why = "; `make kpex` said: " + first[len("missing "):]
    raise KpexMissing("klayout-pex (kpex) is not installed: %s is not there (%s)%s; `make kpex` makes the "
                      "venv" % (path, "$APSTEP_KPEX" if env else "build/venv-kpex, made by mk/kpex.mk", why))


def version(kpex):
    try:
        p = subprocess.run([kpex, "--version"], capture_output=True, text=True, timeout=60)
        return (p.stdout.strip().split() or ["unknown"])[-1]
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"


def extract(gds, cell, out_dir, timeout=600, kpex=None, schematic=None, threads=None):
    """Returns (netlist path, log path); raises KpexMissing or KpexError."""
    kpex = kpex or find_kpex()
    gds, out_dir = os.path.abspath(gds), os.path.abspath(out_dir)
    if not os.path.isfile(gds):
        raise KpexError("%s: no such file" % gds)
    os.makedirs(out_dir, exist_ok=True)
    run = os.path.join(out_dir, "run")
    cmd = [kpex, "extract", "--pdk", kit.pdk_name(), "--gds", gds, "--cell", cell, "--out-dir", run,
           "--threads", str(threads or min(4, len(os.sched_getaffinity(0)))), *ARGS]
    if schematic:
        cmd += ["--schematic", os.path.abspath(schematic)]
    env = kit.tool_env()
    env.setdefault("KPEX_KLAYOUT_EXE", "klayout")
    env["COLUMNS"] = "200"            # rich's console: fewer wrapped lines in the log
    log = os.path.join(out_dir, "kpex.log")
    try:
        with open(log, "w") as lf:
            lf.write("$ %s\n" % " ".join(cmd))
            lf.flush()
            p = subprocess.run(cmd, cwd=out_dir, env=env, stdout=lf, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise KpexError("kpex did not finish extracting %s in %d s (log %s)" % (cell, timeout, log))
    except OSError as e:
        raise KpexError("cannot start kpex (%s): %s" % (kpex, e))
    found = sorted(glob.glob(os.path.join(run, "*", "%s_k25d_pex_netlist.spice" % cell)))
    if p.returncode != 0 or not found:
        with open(log, errors="replace") as f:
            tail = "\n".join(f.read().splitlines()[-15:])
        raise KpexError("kpex wrote no netlist for %s from %s (exit %d); tail of %s:\n%s"
                        % (cell, gds, p.returncode, log, tail))
    return found[0], log


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--schematic")
    ap.add_argument("--kpex", help="the kpex executable (default $APSTEP_KPEX or build/venv-kpex/bin/kpex)")
    a = ap.parse_args()
    try:
        print(extract(a.gds, a.cell, a.out_dir, kpex=a.kpex, schematic=a.schematic)[0])
    except (KpexMissing, KpexError) as e:
        print("kpex/extract.py: %s" % e, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
