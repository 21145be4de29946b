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


def expected_root():
    """Where the C++ core looks for the kit, from the same variables (core/tech/tech.cpp)."""
    return os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", os.environ.get("APSTEP_PDK") or "ihp-sg13g2")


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
