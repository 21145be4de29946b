"""The slice frame, read from templates/<name>.tmpl (docs/slice-template.md): the numbers
the abutment check needs (width = pad pitch, grid, keep-out, the supply rails). The same
file apstep-build builds every reference slice from, so the grader and the builder agree."""
import os

from . import paths
from .errors import ConfigError

from flow import kit  # the kit's layers, as the C++ core read them


def path_of(name):
    """A template name (slice80) or a path to a .tmpl file."""
    if os.sep in name or name.endswith(".tmpl"):
        return name if os.path.isabs(name) else os.path.join(paths.REPO, name)
    return os.path.join(paths.TEMPLATES, name + ".tmpl")


def read(name):
    p = path_of(name)
    try:
        with open(p) as f:
            lines = f.readlines()
    except OSError as e:
        raise ConfigError("cannot read slice template %s: %s" % (p, e.strerror or e))
    t = {"name": None, "path": p, "rails": [], "kind": "slice"}
    for n, ln in enumerate(lines, 1):
        w = ln.split("#", 1)[0].split()
        if not w:
            continue
        try:
            if w[0] == "template":
                t["name"] = w[1]
            elif w[0] == "kind":
                if w[1] not in ("slice", "row"):
                    raise ValueError("kind must be slice or row")
                t["kind"] = w[1]
            elif w[0] in ("width", "height", "grid", "keepout"):
                t[w[0]] = float(w[1])
            elif w[0] == "rail":
                if len(w) != 6 or w[3] != "rows":
                    raise ValueError("expected: rail NAME LAYER rows R1 R2")
                try:
                    gds_layer = list(kit.layer(w[2]))
                except kit.KitError as e:
                    raise ValueError("rail layer %s: %s" % (w[2], e))
                t["rails"].append({"rail": w[1], "layer": w[2], "gds_layer": gds_layer,
                                   "rows": [int(w[4]), int(w[5])]})
        except (IndexError, ValueError) as e:
            raise ConfigError("%s line %d: %s" % (p, n, e))
    if t["kind"] == "row":      # a row cell's frame: the kit's site (row_abutment.py reads the rest)
        return t
    for k in ("width", "height", "grid"):
        if k not in t:
            raise ConfigError("slice template %s has no %s" % (p, k))
    for r in t["rails"]:
        r["y_um"] = [round(r["rows"][0] * t["grid"], 4), round(r["rows"][1] * t["grid"], 4)]
    return t
