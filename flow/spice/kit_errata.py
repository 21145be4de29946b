"""Kit model errata: the few places where a kit model, as ngspice 45 reads it, stops a
bench that is otherwise sound, and the smallest change that lets it run.

An erratum is data (ERRATA below): which kit model file, which model card, which
parameter, the kit's value, the value used, why that change cannot move what the bench
measures, and the condition the bench must then check on its own run (the erratum's
`holds_when`). `write(run_dir)` writes patched copies of the files into the run folder
(never into the kit, never into the repository) and refuses (APS-ERRATA-001) when the
kit's text is no longer the one the erratum was written for, so a new kit release is
looked at again instead of patched blindly.

Every deck that uses an erratum says so in its report; a bench that uses one must check
`holds_when` on its own waveforms (for the pad diodes: no pad diode forward biased).
"""
import os
import re
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
from flow import kit  # noqa: E402
from flow.errors import FlowError  # noqa: E402

CODES = {
    "APS-ERRATA-001": "the kit's model text differs from the one the erratum was written for",
    "APS-ERRATA-002": "no such erratum",
}

ERRATA = {
    # The antenna diode of sg13g2_SecondaryProtection (dantenna l=3.1u w=0.64u, area
    # 1.98 um2) in the analog and input pads: with the card's soft breakdown (nbv = 48.9,
    # ibv) and its transit time tt = 701 ns, ngspice 45's time step collapses as soon as
    # the pad node is driven (measured: "timestep too small ... trouble with node
    # d.xc.xdn.d1#internal"; areas above ~5 um2 run). Bisection on one diode driven
    # through 2 kOhm: removing tt, or nbv, or rs each lets it run; tcv, isr, ik do not.
    # tt only sets the diffusion charge, tt * I, of a FORWARD biased junction; the pad's
    # diodes are reverse biased whenever the pad node stays within VSS..IOVDD, which the
    # bench checks on its own waveforms (holds_when). The reverse (depletion) charge,
    # leakage and breakdown are the kit's.
    "darea_tt": {
        "file": "diodes.lib",
        "card": "darea",
        "param": "tt",
        "kit_value": "7.009E-007",
        "value": "0",
        "why": "ngspice 45 stalls on the small dantenna of the pads' secondary protection "
               "(soft breakdown with tt); tt acts only in forward bias",
        "holds_when": "every pad diode stays reverse biased: the pad nodes stay above "
                      "VSS - 0.3 V and below IOVDD + 0.3 V",
    },
}


def models_dir():
    return os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models")


def _patch(text, e, path):
    pat = re.compile(r"^(\.MODEL\s+%s\s+D\s*\(.*?\b%s\s*=\s*)(\S+?)(\s*\)|\s)" % (re.escape(e["card"]),
                                                                                  re.escape(e["param"])),
                     re.M | re.I)
    hits = pat.findall(text)
    if len(hits) != 1 or hits[0][1].upper() != e["kit_value"].upper():
        raise FlowError("APS-ERRATA-001", "%s: expected one .MODEL %s with %s=%s, found %s; the erratum "
                        "must be looked at again for this kit" % (path, e["card"], e["param"], e["kit_value"],
                                                                  [h[1] for h in hits] or "none"))
    return pat.sub(lambda m: m.group(1) + e["value"] + m.group(3), text, count=1)


def write(run_dir, names=("darea_tt",)):
    """Patched copies of the kit files the errata touch, in run_dir/kit_errata/.
    Returns {kit file name: path of the patched copy}."""
    out = {}
    texts = {}
    for n in names:
        if n not in ERRATA:
            raise FlowError("APS-ERRATA-002", "no erratum %r (known: %s)" % (n, ", ".join(sorted(ERRATA))))
        e = ERRATA[n]
        src = os.path.join(models_dir(), e["file"])
        if e["file"] not in texts:
            with open(src) as f:
                texts[e["file"]] = f.read()
        texts[e["file"]] = _patch(texts[e["file"]], e, src)
    d = os.path.join(run_dir, "kit_errata")
    os.makedirs(d, exist_ok=True)
    for fname, txt in texts.items():
        p = os.path.join(d, fname)
        with open(p, "w") as f:
            f.write("* apstep run-time copy of the kit's %s with errata %s (flow/spice/kit_errata.py)\n"
                    % (fname, ", ".join(names)) + txt)
        out[fname] = p
    return out


def describe(names=("darea_tt",)):
    return [dict(name=n, **ERRATA[n]) for n in names]
