"""The kit as apstep sees it: one description for the C++ core and the Python side.

The C++ core reads the kit at run time (core/tech: the rule values of
sg13g2_tech_default.json, the layers of sg13g2.lyp, under $PDK_ROOT/ihp-sg13g2).
`apstep-build --kit-json FILE` writes what it read: where the kit is, which
rule and layer files, the grid, every layer's (layer, datatype). This module
reads that file, so Python never keeps a second table of layer numbers or a
second idea of where the kit is.

    from flow import kit
    kit.layer("Metal1")          -> (8, 0)      ("Metal1" means "Metal1.drawing")
    kit.layer("prBoundary.boundary")
    kit.kit_root(), kit.rules_file(), kit.grid_um()
    kit.kit_dir("libs.tech", "magic")  (where the kit is, from $PDK_ROOT and $APSTEP_PDK alone)

The file is build/kit.json (APSTEP_KIT_JSON overrides); it is written again when
it is missing, older than the builder, or describes another $PDK_ROOT.
"""
import json
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class KitError(Exception):
    """The kit's description cannot be had, or a name is not in it."""


def builder():
    return os.environ.get("APSTEP_BUILDER") or os.path.join(ROOT, "build", "cmake", "apstep-build")


def description_path():
    return os.environ.get("APSTEP_KIT_JSON") or os.path.join(ROOT, "build", "kit.json")


def pdk_root():
    """The folder that holds the kits: $PDK_ROOT (default /opt/pdk). The one place Python reads it."""
    return os.environ.get("PDK_ROOT") or "/opt/pdk"


def pdk_name():
    """The kit's folder under it: $APSTEP_PDK (default ihp-sg13g2)."""
    return os.environ.get("APSTEP_PDK") or "ihp-sg13g2"


def kit_dir(*parts):
    """Where the kit is, joined with parts (kit_dir("libs.tech", "magic")); needs no description
    (no builder), so every tool can ask it."""
    return os.path.join(pdk_root(), pdk_name(), *parts)


def tool_env(env=None):
    """A copy of env (default os.environ) with PDK_ROOT and PDK set as the kit's own scripts and
    its .spiceinit read them; a PDK_ROOT already set is kept. ngspice (an OpenMP build) spins its
    idle threads: several at once on fewer cores than it starts threads for (a 2-core CI runner
    grading in parallel) ran 50 to 100 times slower; passive waiting (unless set otherwise)
    keeps a 1 s bench at 1 s. The numbers do not change."""
    env = dict(os.environ if env is None else env)
    env.setdefault("PDK_ROOT", pdk_root())
    env["PDK"] = pdk_name()
    env.setdefault("OMP_WAIT_POLICY", "passive")
    return env


def stdcell_lef():
    return kit_dir("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")


def site(name="CoreSite"):
    """(width, height) in um of a site of the kit's standard cells, read from its LEF
    (`SITE CoreSite ... SIZE 0.48 BY 3.78 ;`): the row cells' site and row height."""
    key = ("site", name, stdcell_lef())
    if key not in _cache:
        size, inside = None, False
        try:
            with open(stdcell_lef()) as f:
                for line in f:
                    t = line.replace(";", " ").split()
                    if len(t) >= 2 and t[0] == "SITE" and t[1] == name:
                        inside = True
                    elif inside and t and t[0] == "END":
                        break
                    elif inside and len(t) >= 4 and t[0] == "SIZE" and t[2] == "BY":
                        size = (float(t[1]), float(t[3]))
        except (OSError, ValueError) as e:
            raise KitError("cannot read the site %s from %s: %s" % (name, stdcell_lef(), e))
        if size is None:
            raise KitError("the kit's %s has no SITE %s with a SIZE" % (stdcell_lef(), name))
        _cache[key] = size
    return _cache[key]


def expected_root():
    """Where the C++ core looks for the kit, from the same variables (core/tech/tech.cpp)."""
    return kit_dir()


_cache = {}


def _write(path):
    b = builder()
    if not os.path.exists(b):
        raise KitError("the kit's description needs the builder %s: run `make tools` first" % b)
    # Many processes of one `make -j` may find the file missing at once: each writes its own
    # temporary file and renames it into place, so no reader ever sees a half-written one.
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = "%s.%d.tmp" % (path, os.getpid())
    try:
        p = subprocess.run([b, "--kit-json", tmp], capture_output=True, text=True)
        if p.returncode != 0:
            raise KitError("%s --kit-json failed: %s" % (b, (p.stdout + p.stderr).strip()))
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)


def description():
    path = description_path()
    key = (path, expected_root())
    if key in _cache:
        return _cache[key]
    stale = not os.path.exists(path)
    if not stale and os.path.exists(builder()):
        stale = os.path.getmtime(path) < os.path.getmtime(builder())
    d = None
    if not stale:
        try:
            with open(path) as f:
                d = json.load(f)
        except (OSError, ValueError):
            d = None
        if d is None or os.path.normpath(d.get("kit_root", "")) != os.path.normpath(expected_root()):
            stale = True
    if stale:
        _write(path)
        try:
            with open(path) as f:
                d = json.load(f)
        except (OSError, ValueError) as e:
            raise KitError("cannot read the kit's description %s: %s" % (path, e))
    _cache[key] = d
    return d


def kit_root():
    return description()["kit_root"]


def rules_file():
    return description()["rules_file"]


def layers_file():
    return description()["layers_file"]


def grid_um():
    return float(description()["grid_um"])


def layer(name):
    """(layer, datatype) of a kit layer by the kit's own name; a bare name is its drawing purpose."""
    layers = description()["layers"]
    for key in (name, name + ".drawing"):
        if key in layers:
            return tuple(layers[key])
    raise KitError("layer %r is not in the kit's layer map (%s)" % (name, layers_file()))


# --------------------------------------------------------------------------- corners
# The kit's corners and which of them each cell is characterized at are data:
# flow/corners.json (see its "about"). Nothing else keeps a table of temperatures or
# supply voltages.
CORNERS_FILE = os.path.join(ROOT, "flow", "corners.json")
_corner_cache = {}


def corner_registry():
    if "r" not in _corner_cache:
        try:
            with open(CORNERS_FILE) as f:
                r = json.load(f)
        except (OSError, ValueError) as e:
            raise KitError("cannot read the corner registry %s: %s" % (CORNERS_FILE, e))
        names = [c["name"] for c in r["corners"]]
        for short, b in r["bench"].items():
            if b["corner"] not in names:
                raise KitError("%s: bench corner %s names %r, not a corner" % (CORNERS_FILE, short, b["corner"]))
        for s, lst in r["sets"].items():
            bad = [n for n in lst if n not in names]
            if bad:
                raise KitError("%s: set %s names %s, not corners" % (CORNERS_FILE, s, bad))
        _corner_cache["r"] = r
    return _corner_cache["r"]


def corner(name):
    """One of the kit's corners by its name (typ_1p2V_3p3V_25C ...): dict with name, process,
    temp, supplies {VDD, IOVDD}, kit_stdcell, kit_io (the kit's IO library of that corner)."""
    r = corner_registry()
    for c in r["corners"]:
        if c["name"] == name:
            out = dict(c, supplies=dict(c["supplies"]))
            out["kit_io"] = r["kit_io_prefix"] + name
            return out
    raise KitError("no corner %r in %s (corners: %s)" % (name, CORNERS_FILE,
                                                        ", ".join(c["name"] for c in r["corners"])))


def corner_names(set_name="all"):
    return list(corner_registry()["sets"][set_name])


def bench_corners():
    """{short name: {temp, vdd, iovdd, process, corner}} of the benches (tt, ss, ff, sf, fs)."""
    out = {}
    for short, b in corner_registry()["bench"].items():
        c = corner(b["corner"])
        out[short] = {"temp": float(c["temp"]), "vdd": c["supplies"]["VDD"], "iovdd": c["supplies"]["IOVDD"],
                      "process": b.get("process", c["process"]), "corner": c["name"]}
    return out


def signoff_corners():
    return tuple(corner_registry()["signoff"])


def volts_name(v):
    """0.6 -> '0p6V', 1.2 -> '1p2V' (the kit's way of writing a voltage in a name)."""
    return ("%g" % v).replace(".", "p") + "V"


def operating_points(cell):
    """The points a cell's Liberty is characterized at, in registry order: a list of dicts
    (as corner(), plus 'op': the Liberty's name suffix, 'oc_name': its operating_conditions,
    and any extra supply of the cell's entry with its value at this point)."""
    import fnmatch
    import itertools
    r = corner_registry()
    for entry in r["cells"]:
        if fnmatch.fnmatchcase(cell, entry["cells"]):
            break
    else:
        raise KitError("%s: no entry of %s matches cell %s" % (CORNERS_FILE, "cells", cell))
    cs = entry["corners"]
    names = r["sets"][cs] if isinstance(cs, str) else list(cs)
    extra = sorted(entry.get("supplies", {}).items())
    out = []
    for n in names:
        base = corner(n)
        for values in itertools.product(*[v for _, v in extra]) if extra else [()]:
            p = dict(base, supplies=dict(base["supplies"]))
            suffix = "".join("_%s%s" % (s, volts_name(v)) for (s, _), v in zip(extra, values))
            for (s, _), v in zip(extra, values):
                p["supplies"][s] = float(v)
            p["op"] = n + suffix
            p["oc_name"] = base["kit_io"] + suffix
            out.append(p)
    return out


def operating_point(cell, op):
    for p in operating_points(cell):
        if p["op"] == op:
            return p
    raise KitError("%s is not characterized at %r (its points: %s)" % (
        cell, op, ", ".join(p["op"] for p in operating_points(cell))))
