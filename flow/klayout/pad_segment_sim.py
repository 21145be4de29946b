#!/usr/bin/python3
"""Lab 6's through-the-pad simulation: the slice whose output reaches a signal pad, extracted
by Magic (parasitic C), with the kit's pad SPICE (libs.ref/sg13g2_io/spice/sg13g2_io.spi),
in ngspice at the corners of ls_bench.CORNERS. A square wave between 0 and VDD on the slice's
input; the delay runs from the input's 50 % point to the pad node's 50 % point (of IOVDD),
rising and falling.

    pad_segment_sim.py --slice-gds S.gds --slice-cell C --out-dir D
                       [--pad sg13g2_IOPadAnalog] [--corners tt,ss] [--load 1e-12]

The slice output drives the analog pad's core-side pin 'pad', which is the pad node itself
(the kit's Verilog: assign pad = padres); 'padres' (behind the secondary protection
resistor) is left to the pad; --load adds an off-chip load on the pad node (default none).

Kit model erratum (flow/spice/kit_errata.py, darea_tt): with the kit's diode card as it is,
ngspice 45 stalls on the secondary protection's small antenna diode as soon as the pad node
moves. The deck reads a run-time copy of the kit's diodes.lib with darea's transit time 0,
which only acts on a forward-biased junction; the bench checks on its own waveforms that no
pad diode is forward biased (pad and padres within VSS - 0.3 V .. IOVDD + 0.3 V), and a run
where that fails is not functional.

Prints JSON {corner: {tpd_rise_s, tpd_fall_s, pad_hi_V, pad_lo_V, pad_min_V, pad_max_V,
padres_min_V, padres_max_V, errata_hold, functional, log}}; exit 0 when every corner is
functional, 1 when one is not, 2 on a fault (FlowError, APS-PADSIM-*).
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
from flow import kit  # noqa: E402
from flow.errors import FlowError  # noqa: E402
from flow.spice import kit_errata  # noqa: E402
from flow.spice import ls_bench  # noqa: E402
from flow import log  # noqa: E402
LOG = log.get(__name__, __file__)

CODES = {
    "APS-PADSIM-001": "the netlist has no .subckt of that name",
    "APS-PADSIM-002": "a port of the extracted slice has no role (A, X, VDD, IOVDD, VSS)",
    "APS-PADSIM-003": "a port of the kit pad's subcircuit has no net in the bench",
    "APS-PADSIM-004": "unknown corner",
    "APS-PADSIM-005": "Magic extraction of the slice failed",
}
PERIOD = 40e-9
EDGE_10_90 = 50e-12
DIODE_MARGIN = 0.3     # V beyond a rail at which a pad diode would start to conduct
ERRATA = ("darea_tt",)
# the pad subcircuit's ports in the bench ('pad' is the node the slice drives)
PAD_NETS = {"vss": "0", "iovss": "0", "vdd": "vdd", "iovdd": "iovdd", "pad": "padnode", "padres": "padres"}
SLICE_ROLES = {"A": "a", "X": "padnode", "VDD": "vdd", "IOVDD": "iovdd", "VSS": "0"}
SUBSTRATE = ("VSUBS", "SUB", "SUB!", "VSUB")


def subckt_ports(path, name):
    with open(path, errors="replace") as f:
        txt = f.read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(name), txt, re.M | re.I)
    if not m:
        raise FlowError("APS-PADSIM-001", "no .subckt %s in %s" % (name, path))
    return m.group(1).split()


def pad_spice():
    return os.path.join(kit.kit_root(), "libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")


def deck(slice_net, cell, pad, corner, load, run, diodes_lib):
    if corner not in ls_bench.CORNERS:
        raise FlowError("APS-PADSIM-004", "corner %r is not one of %s" % (corner, sorted(ls_bench.CORNERS)))
    c = ls_bench.CORNERS[corner]
    temp, vdd, iovdd = c["temp"], c["vdd"], c["iovdd"]
    mdl = kit_errata.models_dir()
    nets = []
    for p in subckt_ports(slice_net, cell):
        u = p.upper()
        if u in SLICE_ROLES:
            nets.append(SLICE_ROLES[u])
        elif u in SUBSTRATE:
            nets.append("0")
        else:
            raise FlowError("APS-PADSIM-002", "%s: port %s of %s has no role (A, X, VDD, IOVDD, VSS)"
                            % (slice_net, p, cell))
    pnets = []
    for p in subckt_ports(pad_spice(), pad):
        if p not in PAD_NETS:
            raise FlowError("APS-PADSIM-003", "%s: port %s of %s has no net in the bench" % (pad_spice(), p, pad))
        pnets.append(PAD_NETS[p])
    t_edge = EDGE_10_90 / 0.8
    L = ["* lab 6 through-the-pad bench, %s (kit model errata: %s)" % (corner, ", ".join(ERRATA)),
         ".lib %s/cornerMOSlv.lib mos_%s" % (mdl, corner),
         ".lib %s/cornerMOShv.lib mos_%s" % (mdl, corner),
         ".lib %s/cornerRES.lib res_typ" % mdl,
         # the diode cards are the same in every dio_* corner of cornerDIO.lib: the patched
         # copy of diodes.lib stands for it (kit_errata)
         ".include %s" % diodes_lib,
         ".include %s" % slice_net,
         ".include %s" % pad_spice(),
         ".global sub!",          # the kit pad SPICE ties its resistors' substrate to sub!
         "Vsub sub! 0 0",
         ".temp %g" % temp,
         ".options reltol=1e-3 method=gear rshunt=1e12",
         "Vdd vdd 0 %g" % vdd,
         "Viovdd iovdd 0 %g" % iovdd,
         "Va a 0 PULSE(0 %g 5n %g %g %g %g)" % (vdd, t_edge, t_edge, PERIOD / 2 - t_edge, PERIOD),
         "Xs %s %s" % (" ".join(nets), cell),
         "Xp %s %s" % (" ".join(pnets), pad)]
    if load:
        L.append("Cload padnode 0 %g" % load)
    t0 = 5e-9 + PERIOD
    L += [".tran 10p %g" % (5e-9 + 2 * PERIOD),
          ".control", "run",
          "meas tran tpdr TRIG v(a) VAL=%g RISE=2 TARG v(padnode) VAL=%g RISE=2" % (vdd / 2, iovdd / 2),
          "meas tran tpdf TRIG v(a) VAL=%g FALL=2 TARG v(padnode) VAL=%g FALL=2" % (vdd / 2, iovdd / 2),
          "meas tran phi MAX v(padnode) FROM=%g TO=%g" % (t0 + PERIOD / 4, t0 + PERIOD / 2),
          "meas tran plo MIN v(padnode) FROM=%g TO=%g" % (t0 + 3 * PERIOD / 4, t0 + PERIOD),
          "meas tran pmin MIN v(padnode)", "meas tran pmax MAX v(padnode)",
          "meas tran rmin MIN v(padres)", "meas tran rmax MAX v(padres)",
          "echo RESULT tpdr=$&tpdr tpdf=$&tpdf phi=$&phi plo=$&plo pmin=$&pmin pmax=$&pmax "
          "rmin=$&rmin rmax=$&rmax",
          ".endc", ".end"]
    path = os.path.join(run, "bench_%s.sp" % corner)
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return path, vdd, iovdd


KEYS = ("tpd_rise_s", "tpd_fall_s", "pad_hi_V", "pad_lo_V", "pad_min_V", "pad_max_V", "padres_min_V",
        "padres_max_V")


def evaluate(txt, iovdd):
    """The measured values and the verdict from an ngspice log's RESULT line."""
    m = re.search(r"RESULT tpdr=(\S*) tpdf=(\S*) phi=(\S*) plo=(\S*) pmin=(\S*) pmax=(\S*) rmin=(\S*) rmax=(\S*)", txt)
    if not m:
        bad = re.search(r"[Tt]imestep too small.*", txt)
        return {"functional": False, "error": bad.group(0)[:200] if bad else "no result line"}
    vals = []
    for v in m.groups():
        try:
            vals.append(float(v))
        except ValueError:
            vals.append(None)
    r = dict(zip(KEYS, vals))
    lo, hi = -DIODE_MARGIN, iovdd + DIODE_MARGIN
    bounds = [r[k] for k in ("pad_min_V", "pad_max_V", "padres_min_V", "padres_max_V")]
    r["errata_hold"] = None not in bounds and all(lo <= v <= hi for v in bounds)
    r["functional"] = (None not in vals and r["errata_hold"]
                       and r["pad_hi_V"] >= 0.95 * iovdd and r["pad_lo_V"] <= 0.05 * iovdd
                       and 0 < r["tpd_rise_s"] < PERIOD / 4 and 0 < r["tpd_fall_s"] < PERIOD / 4)
    return r


def simulate(slice_net, cell, out_dir, corners=("tt", "ss"), pad="sg13g2_IOPadAnalog", load=0.0, timeout=900):
    """Runs the bench on an extracted slice netlist, the corners at once."""
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    diodes = kit_errata.write(out_dir, ERRATA)["diodes.lib"]
    shutil.copy(os.path.join(kit.kit_root(), "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(out_dir, ".spiceinit"))
    env = dict(os.environ, OMP_WAIT_POLICY="passive", OMP_NUM_THREADS="1",
               PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(kit.kit_root()))
    decks = {c: deck(slice_net, cell, pad, c, load, out_dir, diodes) for c in corners}

    def one(c):
        path, vdd, iovdd = decks[c]
        log = path[:-3] + ".log"
        with open(log, "w") as f:
            try:
                subprocess.run(["ngspice", "-b", path], cwd=out_dir, stdout=f, stderr=subprocess.STDOUT,
                               env=env, timeout=timeout)
            except subprocess.TimeoutExpired:
                return c, {"functional": False, "error": "ngspice ran past %d s" % timeout, "log": log}
        with open(log, errors="replace") as f:
            r = evaluate(f.read(), iovdd)
        r.update(log=log, vdd_V=vdd, iovdd_V=iovdd, temp_C=ls_bench.CORNERS[c]["temp"])
        return c, r

    with ThreadPoolExecutor(max_workers=len(corners)) as ex:
        res = dict(ex.map(one, corners))
    return {"corners": res, "pad": pad, "errata": kit_errata.describe(ERRATA),
            "functional": all(v["functional"] for v in res.values())}


def run(slice_gds, cell, pad, out_dir, corners, load):
    from flow.magic.extract import extract, ExtractError
    out_dir = os.path.abspath(out_dir)
    try:
        net = extract(slice_gds, cell, os.path.join(out_dir, "magic"), parasitics=True)
    except ExtractError as e:
        raise FlowError("APS-PADSIM-005", "%s (cell %s): %s" % (slice_gds, cell, e))
    return simulate(net, cell, out_dir, corners, pad, load)


def main(argv=None):
    log.setup()
    ap = argparse.ArgumentParser()
    ap.add_argument("--slice-gds", required=True)
    ap.add_argument("--slice-cell", required=True)
    ap.add_argument("--pad", default="sg13g2_IOPadAnalog")
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--load", type=float, default=0.0)
    a = ap.parse_args(argv)
    try:
        r = run(a.slice_gds, a.slice_cell, a.pad, a.out_dir, a.corners.split(","), a.load)
    except FlowError as e:
        LOG.error("%s", e)
        return 2
    print(json.dumps(r, indent=1))
    return 0 if r["functional"] else 1


if __name__ == "__main__":
    sys.exit(main())
