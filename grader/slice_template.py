"""The slice frame, read from templates/<name>.tmpl (docs/slice-template.md): the numbers
the abutment check needs (width = pad pitch, grid, keep-out, the supply rails). The same
file apstep-build builds every reference slice from, so the grader and the builder agree."""
import os

from . import paths
from .errors import ConfigError

# SG13G2 drawing layers (layer, datatype) of the route layers a template may name
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}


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
    t = {"name": None, "path": p, "rails": []}
    for n, ln in enumerate(lines, 1):
        w = ln.split("#", 1)[0].split()
        if not w:
            continue
        try:
            if w[0] == "template":
                t["name"] = w[1]
            elif w[0] in ("width", "height", "grid", "keepout"):
                t[w[0]] = float(w[1])
            elif w[0] == "rail":
                if len(w) != 6 or w[3] != "rows":
                    raise ValueError("expected: rail NAME LAYER rows R1 R2")
                if w[2] not in LAYERS:
                    raise ValueError("rail layer %s is not one of %s" % (w[2], ", ".join(LAYERS)))
                t["rails"].append({"rail": w[1], "layer": w[2], "gds_layer": list(LAYERS[w[2]]),
                                   "rows": [int(w[4]), int(w[5])]})
        except (IndexError, ValueError) as e:
            raise ConfigError("%s line %d: %s" % (p, n, e))
    for k in ("width", "height", "grid"):
        if k not in t:
            raise ConfigError("slice template %s has no %s" % (p, k))
    for r in t["rails"]:
        r["y_um"] = [round(r["rows"][0] * t["grid"], 4), round(r["rows"][1] * t["grid"], 4)]
    return t
