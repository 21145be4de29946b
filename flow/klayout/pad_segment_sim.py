#!/usr/bin/python3
"""Lab 6's through-the-pad simulation: the slice whose output reaches a signal pad, extracted
by Magic (parasitic C), with the kit's pad SPICE (libs.ref/sg13g2_io/spice/sg13g2_io.spi),
in ngspice at tt and ss. A 1.2 V square wave on the slice's input; the delay is from the
input's 50 % point to the pad node's 50 % point (of IOVDD), rising and falling.

    pad_segment_sim.py --slice-gds S.gds --slice-cell C --pad sg13g2_IOPadAnalog --out-dir D
                       [--corners tt,ss] [--load 1e-12]

The slice output drives the analog pad's core-side pin 'pad', which is the pad node itself
(the kit's Verilog: assign pad = padres); 'padres' (behind the secondary protection
resistor) is left open; --load is an off-chip load on the pad node (default none).
Prints JSON {corner: {tpd_rise_s, tpd_fall_s, pad_hi_V, pad_lo_V, functional}}.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow", "magic"))
sys.path.insert(0, HERE)
from kitglue import kit_dir  # noqa: E402

COND = {"tt": (27, 1.2, 3.3), "ss": (125, 1.08, 3.0), "ff": (-40, 1.32, 3.6)}
PERIOD = 40e-9


def subckt_ports(path, name):
    txt = open(path).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(name), txt, re.M | re.I)
    if not m:
        raise SystemExit("pad_segment_sim.py: no .subckt %s in %s" % (name, path))
    return m.group(1).split()


def deck(slice_net, cell, pad, corner, load, run):
    temp, vdd, iovdd = COND[corner]
    k = kit_dir()
    mdl = os.path.join(k, "libs.tech", "ngspice", "models")
    spi = os.path.join(k, "libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")
    role = {"A": "a", "X": "padnode", "VDD": "vdd", "IOVDD": "iovdd", "VSS": "0"}
    nets = []
    for p in subckt_ports(slice_net, cell):
        u = p.upper()
        if u in role:
            nets.append(role[u])
        elif u in ("VSUBS", "SUB", "SUB!", "VSUB"):
            nets.append("0")
        else:
            raise SystemExit("pad_segment_sim.py: slice port %s has no role" % p)
    pports = subckt_ports(spi, pad)
    pmap = {"vss": "0", "iovss": "0", "vdd": "vdd", "iovdd": "iovdd", "pad": "padnode",
            "padres": "padres"}
    t_edge = 50e-12 / 0.8
    L = ["* lab 6 through-the-pad bench, %s" % corner,
         ".lib %s/cornerMOSlv.lib mos_%s" % (mdl, corner),
         ".lib %s/cornerMOShv.lib mos_%s" % (mdl, corner),
         ".lib %s/cornerRES.lib res_typ" % mdl,
         ".lib %s/cornerDIO.lib dio_%s" % (mdl, corner if corner in ("tt", "ss", "ff") else "tt"),
         ".include %s" % slice_net,
         ".include %s" % spi,
         ".global sub!",          # the kit pad SPICE ties its resistors' substrate to sub!
         "Vsub sub! 0 0",
         ".temp %g" % temp,
         ".options reltol=1e-3 method=gear rshunt=1e12",
         "Vdd vdd 0 %g" % vdd,
         "Viovdd iovdd 0 %g" % iovdd,
         "Va a 0 PULSE(0 %g 5n %g %g %g %g)" % (vdd, t_edge, t_edge, PERIOD / 2 - t_edge, PERIOD),
         "Xs %s %s" % (" ".join(nets), cell),
         "Xp %s %s" % (" ".join(pmap[p] for p in pports), pad)]
    if load:
        L.append("Cload padnode 0 %g" % load)
    t0 = 5e-9 + PERIOD
    L += [".tran 10p %g" % (5e-9 + 2 * PERIOD),
          ".control", "run",
          "meas tran tpdr TRIG v(a) VAL=%g RISE=2 TARG v(padnode) VAL=%g RISE=2" % (vdd / 2, iovdd / 2),
          "meas tran tpdf TRIG v(a) VAL=%g FALL=2 TARG v(padnode) VAL=%g FALL=2" % (vdd / 2, iovdd / 2),
          "meas tran phi MAX v(padnode) FROM=%g TO=%g" % (t0 + PERIOD / 4, t0 + PERIOD / 2),
          "meas tran plo MIN v(padnode) FROM=%g TO=%g" % (t0 + 3 * PERIOD / 4, t0 + PERIOD),
          "echo RESULT tpdr=$&tpdr tpdf=$&tpdf phi=$&phi plo=$&plo",
          ".endc", ".end"]
    path = os.path.join(run, "bench_%s.sp" % corner)
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return path, iovdd


def run(slice_gds, cell, pad, out_dir, corners, load):
    from extract import extract
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    net = extract(slice_gds, cell, os.path.join(out_dir, "magic"), parasitics=True)
    shutil.copy(os.path.join(kit_dir(), "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(out_dir, ".spiceinit"))
    env = dict(os.environ, OMP_WAIT_POLICY="passive", OMP_NUM_THREADS="1",
               PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(kit_dir()))
    procs = {}
    for c in corners:
        d, iovdd = deck(net, cell, pad, c, load, out_dir)
        log = open(d[:-3] + ".log", "w")
        procs[c] = (subprocess.Popen(["ngspice", "-b", d], cwd=out_dir, stdout=log,
                                     stderr=subprocess.STDOUT, env=env), d[:-3] + ".log", iovdd)
    res = {}
    for c, (p, log, iovdd) in procs.items():
        p.wait(timeout=600)
        txt = open(log, errors="replace").read()
        m = re.search(r"RESULT tpdr=(\S+) tpdf=(\S+) phi=(\S+) plo=(\S+)", txt)
        r = {"log": log}
        if m:
            vals = []
            for v in m.groups():
                try:
                    vals.append(float(v))
                except ValueError:
                    vals.append(None)
            r.update(tpd_rise_s=vals[0], tpd_fall_s=vals[1], pad_hi_V=vals[2], pad_lo_V=vals[3])
            r["functional"] = (None not in vals and vals[2] >= 0.95 * iovdd and vals[3] <= 0.05 * iovdd
                               and 0 < vals[0] < PERIOD / 4 and 0 < vals[1] < PERIOD / 4)
        else:
            r["functional"] = False
            r["error"] = "no result line in %s" % log
        res[c] = r
    return res


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--slice-gds", required=True)
    ap.add_argument("--slice-cell", required=True)
    ap.add_argument("--pad", default="sg13g2_IOPadAnalog")
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--load", type=float, default=0.0)
    a = ap.parse_args(argv)
    r = run(a.slice_gds, a.slice_cell, a.pad, a.out_dir, a.corners.split(","), a.load)
    print(json.dumps(r, indent=1))
    return 0 if all(v["functional"] for v in r.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
