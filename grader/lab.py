"""A lab's grading data: labs/<LAB>/grading.json.

Everything that differs between labs is data here, not code: the expected cell name,
the hand-written LVS netlist, the pin names and roles, the bench conditions, the
thin-oxide check, the kit cell to compare with (and how its pins map), the reference
source, and the grading policy (stage points, metric weights, ratio -> score).

LAB on the command line is the folder name under labs/. A path to a folder holding a
grading.json is accepted too (the tests use this for a variant lab with another
schematic, built under build/).
"""
import json
import os

from . import paths
from .errors import ConfigError, InputError

ROLES = ("A", "X", "VDD", "IOVDD", "VSS")
# "kind" in grading.json decides the stages (grader/stages/__init__.py ORDER_OF): every
# kind has the front input, drc, lvs, extraction; a level shifter then the simulation
# stage (flow/spice/ls_bench.py, beside the kit's sg13g2_LevelUp), a current-mode lab
# (lab 7) the stages swing, dc, restore, delay_power of its own bench (grading.json
# bench.script, flow/spice/stscl.py; grader/stages/current_mode.py). `apstep grade LAB
# FILE` grades both kinds; the level-shifter collections (`apstep grade --kit`, `make
# reports`, --study) are for level shifters only and leave a current-mode lab out.
# A pad-segment lab (lab 6) grades a whole pad-ring segment with stages of its own
# (grader/segment.py: input, drc, lvs, simulation), chosen by its kind.
KIND_LS, KIND_CM, KIND_SEG = "level_shifter", "current_mode", "pad_segment"
KINDS = (KIND_LS, KIND_CM, KIND_SEG)
CM_ROLES = ("A", "AN", "X", "XN", "VDD", "VSS")
# The pins the current-mode bench (stscl.py) connects, by these names, beside CM_ROLES
CM_BIAS = ("VBN", "VBP")
POLICY_KINDS = ("lower", "closer")
DEFAULT_TEMPLATE = "slice80"
ABUT_COUNT = 4


class Lab:
    @property
    def kind(self):
        return self.data.get("kind", KIND_LS)

    @property
    def stages(self):
        """The stage names of this lab's kind, in order (grader/stages ORDER_OF)."""
        from .stages import ORDER_OF
        return ORDER_OF[self.kind]

    def __init__(self, name, folder, data, path):
        self.name = name
        self.folder = folder
        self.data = data
        self.path = path

    # -- the fields, with the checks that make a bad grading.json fail early and clearly
    @property
    def cell(self):
        return self.data["cell"]

    @property
    def cdl(self):
        return self._file(self.data["schematic_cdl"])

    @property
    def pins(self):
        return dict(self.data["pins"])

    @property
    def ties(self):
        return dict(self.data.get("ties", {}))

    @property
    def inverting(self):
        return bool(self.data.get("inverting", False))

    @property
    def bench(self):
        return self.data["bench"]

    @property
    def oxide(self):
        return self.data["thin_oxide_check"]

    @property
    def policy(self):
        return self.data["policy"]

    @property
    def timeouts(self):
        t = {"drc": 900, "lvs": 600, "extraction": 120, "simulation": 600, "snapshot": 120}
        t.update(self.data.get("timeouts_s", {}))
        return t

    @property
    def reference(self):
        return self.data["reference"]

    def reference_source(self):
        return self._file(self.reference["source"])

    def reference_cdl(self):
        """The schematic the reference is checked against: the lab's, unless the
        reference section names another (a variant lab whose schematic differs)."""
        return self._file(self.reference.get("schematic_cdl", self.data["schematic_cdl"]))

    def reference_gds(self):
        return os.path.join(paths.REPO, self.reference["gds"])

    def reference_template(self):
        """The frame the reference source is built in (its `template NAME` line)."""
        with open(self.reference_source()) as f:
            for ln in f:
                w = ln.split("#", 1)[0].split()
                if len(w) >= 2 and w[0] == "template":
                    return w[1]
        return DEFAULT_TEMPLATE

    @property
    def extra_checks(self):
        """The lab's own checks (grader/checks.py), run in the simulation stage."""
        return list(self.data.get("extra_checks", []))

    @property
    def abutment(self):
        """The DRC stage's abutment check: `abutment` {template (default slice80), count
        (copies side by side, default 4)}; a row template ({"template": "row"}) checks a row
        cell among the kit's standard cells instead; `"abutment": false` turns it off."""
        cfg = self.data.get("abutment", {})
        if cfg is False:
            return None
        from . import slice_template
        t = cfg.get("template", DEFAULT_TEMPLATE)
        if slice_template.read(t)["kind"] == "row":   # a row cell: among the kit's cells (stages/abutment.py)
            out = {"template": t, "kind": "row"}
            if cfg.get("lef"):         # the LEF abstract the cell must match (its frame and pins)
                out["lef"] = self._file(cfg["lef"])
                out["cdl"] = self.cdl
            return out
        return {"template": t, "count": int(cfg.get("count", ABUT_COUNT))}

    def subject(self):
        """What the stages need to know about the lab's cell (not the kit's: the kit's cell
        is not a slice, so it gets no abutment check)."""
        return {"pins": self.pins, "ties": self.ties, "inverting": self.inverting,
                "checks": self.extra_checks, "lab_folder": self.folder, "abutment": self.abutment}

    @property
    def kit_cell(self):
        return self.data.get("kit_cell")

    @property
    def compare_cells(self):
        """Cells of the project measured beside the student's (grader/compare_cells.py): each
        {cell, source, schematic_cdl, words}, paths from the lab folder; built from source at
        run time, so a redesign of the cell shows in the next grade."""
        return [dict(c, source=self._file(c["source"]), schematic_cdl=self._file(c["schematic_cdl"]))
                for c in self.data.get("compare_cells", [])]

    def _file(self, rel):
        p = rel if os.path.isabs(rel) else os.path.normpath(os.path.join(self.folder, rel))
        return p

    def bench_fingerprint(self):
        """What, besides the GDS and the code, decides the measured numbers."""
        keys = ("pins", "ties", "inverting", "bench", "thin_oxide_check", "extraction", "extra_checks")
        fp = {k: self.data.get(k) for k in keys}
        from .fsutil import sha256_file
        if self.kind != KIND_LS:              # the current-mode bench script itself (stscl.py)
            s = self.bench["script"]
            p = os.path.join(paths.REPO, s)
            fp["script " + s] = sha256_file(p) if os.path.isfile(p) else None
        for c in self.extra_checks:        # a check's own script (e.g. lab 5's iso_dc_test.py)
            if c.get("script"):
                p = self._file(c["script"])
                fp["script " + c["script"]] = sha256_file(p) if os.path.isfile(p) else None
        return fp

    def kit_fingerprint(self):
        """What decides the kit cell's numbers: the bench, not the lab's pins or checks."""
        keys = ("bench", "thin_oxide_check", "extraction")
        return {k: self.data.get(k) for k in keys}


def _require(d, key, typ, where):
    if key not in d:
        raise ConfigError("%s: missing key %r" % (where, key))
    if not isinstance(d[key], typ):
        raise ConfigError("%s: %r must be %s" % (where, key, typ.__name__ if isinstance(typ, type)
                                                 else " or ".join(t.__name__ for t in typ)))
    return d[key]


def validate_current_mode(data, where, folder):
    """A current-mode lab's grading.json: cell, CDL, pins (CM_ROLES plus its bias inputs
    CM_BIAS, each the port of the same name: the bench connects them by name), reference
    {source, gds}, bench {script, corners, iss_A}, policy.stage_points (one entry per stage
    of the kind but input), abutment (as for a level shifter; a row template for a row cell)."""
    for key, typ in (("cell", str), ("schematic_cdl", str), ("pins", dict), ("bench", dict),
                     ("policy", dict), ("reference", dict)):
        _require(data, key, typ, where)
    for r in CM_ROLES + CM_BIAS:
        if r not in data["pins"]:
            raise ConfigError("%s: pins has no role %s (current-mode roles: %s)"
                              % (where, r, ", ".join(CM_ROLES + CM_BIAS)))
        if data["pins"][r] != r:
            raise ConfigError("%s: pins %s is %r: the current-mode bench (bench.script) connects the cell's ports by "
                              "their role names, so the port must be named %s" % (where, r, data["pins"][r], r))
    _require(data["bench"], "script", str, where + " bench")
    _require(data["reference"], "source", str, where + " reference")
    _require(data["reference"], "gds", str, where + " reference")
    _require(data["policy"], "stage_points", dict, where + " policy")
    b = data["bench"]
    _require(b, "corners", list, where + " bench")
    _require(b, "iss_A", list, where + " bench")
    from flow.spice import ls_bench
    for c in b["corners"]:
        if c not in ls_bench.CORNERS:
            raise ConfigError("%s: bench.corners: %r is not a corner of flow/spice/ls_bench.CORNERS (%s)"
                              % (where, c, ", ".join(ls_bench.CORNERS)))
    if not b["corners"] or not b["iss_A"] or not all(isinstance(i, (int, float)) and not isinstance(i, bool)
                                                     and i > 0 for i in b["iss_A"]):
        raise ConfigError("%s: bench.corners and bench.iss_A (tail currents in A, each > 0) must not be empty"
                          % where)
    from .stages import ORDER_OF
    want = set(ORDER_OF[KIND_CM][1:])
    have = set(data["policy"]["stage_points"])
    if have != want:
        raise ConfigError("%s: policy.stage_points must name exactly the stages %s (missing: %s; unknown: %s)"
                          % (where, ", ".join(ORDER_OF[KIND_CM][1:]), ", ".join(sorted(want - have)) or "none",
                             ", ".join(sorted(have - want)) or "none"))
    for k, v in data["policy"]["stage_points"].items():
        if not isinstance(v, (int, float)) or isinstance(v, bool) or v < 0:
            raise ConfigError("%s: policy.stage_points.%s must be a number >= 0" % (where, k))
    _validate_abutment(data, where)
    for rel in (data["schematic_cdl"], data["reference"]["source"]):
        p = rel if os.path.isabs(rel) else os.path.join(folder, rel)
        if not os.path.isfile(p):
            raise ConfigError("%s: %s does not exist" % (where, p))
    s = data["bench"]["script"]
    if not os.path.isfile(os.path.join(paths.REPO, s)):
        raise ConfigError("%s: bench.script %s does not exist" % (where, s))


def _validate_abutment(data, where):
    ab = data.get("abutment", {})
    if ab is False:
        return
    if not isinstance(ab, dict):
        raise ConfigError("%s: abutment must be an object {template, count} or false" % where)
    from . import slice_template
    t = slice_template.read(ab.get("template", DEFAULT_TEMPLATE))
    if t["kind"] == "row":
        if "count" in ab:
            raise ConfigError("%s: abutment.count is for slices; a row cell's arrangement is fixed "
                              "(flow/klayout/row_abutment.py)" % where)
        if "lef" in ab and not (isinstance(ab["lef"], str) and os.path.isfile(
                ab["lef"] if os.path.isabs(ab["lef"]) else os.path.join(os.path.dirname(where), ab["lef"]))):
            raise ConfigError("%s: abutment.lef %r is not a file (the LEF abstract the cell must match)"
                              % (where, ab["lef"]))
        return
    n = ab.get("count", ABUT_COUNT)
    if not isinstance(n, int) or isinstance(n, bool) or not 2 <= n <= 16:
        raise ConfigError("%s: abutment.count must be a whole number from 2 to 16 (copies side by side)" % where)
    if not t["rails"]:
        raise ConfigError("%s: slice template %s names no rails" % (where, t["path"]))


def kind_of(data, where):
    k = data.get("kind", KIND_LS)
    if k not in KINDS:
        raise ConfigError("%s: kind must be one of %s" % (where, ", ".join(KINDS)))
    return k


def validate(data, where, folder):
    if kind_of(data, where) == KIND_CM:
        return validate_current_mode(data, where, folder)
    if kind_of(data, where) == KIND_SEG:
        from . import segment
        return segment.validate(data, where, folder)
    for key, typ in (("cell", str), ("schematic_cdl", str), ("pins", dict), ("bench", dict),
                     ("thin_oxide_check", dict), ("policy", dict), ("reference", dict)):
        _require(data, key, typ, where)
    for r in ROLES:
        if r not in data["pins"]:
            raise ConfigError("%s: pins has no role %s (roles: %s)" % (where, r, ", ".join(ROLES)))
    b = data["bench"]
    for key in ("corners", "load_F", "input_edge_10_90_s", "period_s", "rail_tol", "waveform_corner"):
        _require(b, key, (list, str, int, float), where + " bench")
    if b["waveform_corner"] not in b["corners"]:
        raise ConfigError("%s: bench.waveform_corner %r is not one of bench.corners"
                          % (where, b["waveform_corner"]))
    ox = data["thin_oxide_check"]
    for key in ("thin_models", "rated_V", "margin"):
        _require(ox, key, (list, int, float), where + " thin_oxide_check")
    pol = data["policy"]
    _require(pol, "stage_points", dict, where + " policy")
    _require(pol, "metrics", list, where + " policy")
    for i, m in enumerate(pol["metrics"]):
        w = "%s policy.metrics[%d]" % (where, i)
        for key in ("metric", "corner", "weight", "better"):
            _require(m, key, (str, int, float), w)
        if m["corner"] not in b["corners"]:
            raise ConfigError("%s: corner %r is not simulated (bench.corners)" % (w, m["corner"]))
        if m["better"] not in POLICY_KINDS:
            raise ConfigError("%s: better must be one of %s" % (w, POLICY_KINDS))
        if m["better"] == "lower":
            for key in ("full_at_ratio", "zero_at_ratio"):
                _require(m, key, (int, float), w)
            if not m["zero_at_ratio"] > m["full_at_ratio"] >= 1.0:
                raise ConfigError("%s: need zero_at_ratio > full_at_ratio >= 1" % w)
        else:
            for key in ("target", "full_within", "zero_at"):
                _require(m, key, (int, float), w)
    if "extra_checks" in data:
        from . import checks
        checks.validate(data["extra_checks"], where)
    for i, m in enumerate(pol["metrics"]):
        if m["better"] == "closer" and not isinstance(m.get("relative_to_reference", False), bool):
            raise ConfigError("%s policy.metrics[%d]: relative_to_reference must be true or false" % (where, i))
    _validate_abutment(data, where)
    for i, c in enumerate(data.get("compare_cells", [])):
        w = "%s compare_cells[%d]" % (where, i)
        for key in ("cell", "source", "schematic_cdl", "words"):
            _require(c, key, str, w)
        for key in ("source", "schematic_cdl"):
            p = c[key] if os.path.isabs(c[key]) else os.path.join(folder, c[key])
            if not os.path.isfile(p):
                raise ConfigError("%s: %s %s does not exist" % (w, key, p))
    cdl = data["schematic_cdl"]
    cdl = cdl if os.path.isabs(cdl) else os.path.join(folder, cdl)
    if not os.path.isfile(cdl):
        raise ConfigError("%s: schematic_cdl %s does not exist" % (where, cdl))


def load(lab_arg, kinds=(KIND_LS,)):
    """The lab, validated. A lab whose kind is not in `kinds` is refused (InputError)
    after validation: `apstep grade LAB FILE` passes every kind (KINDS); the level-shifter
    collections (--kit, make reports, studies) pass only KIND_LS."""
    if not lab_arg:
        raise InputError("no lab given")
    cand = os.path.join(paths.LABS, lab_arg)
    if os.sep in lab_arg or lab_arg.startswith("."):
        cand = os.path.abspath(lab_arg)
    folder = cand.rstrip(os.sep)
    path = os.path.join(folder, "grading.json")
    if not os.path.isdir(folder):
        have = sorted(d for d in os.listdir(paths.LABS)
                      if os.path.isfile(os.path.join(paths.LABS, d, "grading.json")))
        raise InputError("no such lab %r (looked for %s); labs with a grading.json: %s"
                         % (lab_arg, folder, ", ".join(have) or "none"))
    if not os.path.isfile(path):
        raise InputError("lab %r has no grading.json (%s)" % (lab_arg, path))
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        raise ConfigError("cannot read %s: %s" % (path, e))
    validate(data, path, folder)
    kind = kind_of(data, path)
    if kind not in kinds:
        raise InputError("lab %r is a %s lab: this command is for %s labs (grade it with `apstep grade %s FILE.gds`; "
                         "its bench is %s)" % (lab_arg, kind.replace("_", "-"),
                                               " / ".join(k.replace("_", "-") for k in kinds), lab_arg,
                                               data.get("bench", {}).get("script", "its own")))
    return Lab(data.get("lab", os.path.basename(folder)), folder, data, path)


def lab_kind(name):
    """The kind of labs/<name>/grading.json (level_shifter when it names none)."""
    with open(os.path.join(paths.LABS, name, "grading.json")) as f:
        return json.load(f).get("kind", KIND_LS)


def all_labs(kinds=(KIND_LS,)):
    """Labs with a grading.json, of these kinds (default: the level shifters, which the
    batch, `--kit` and `make reports` grade)."""
    out = []
    for d in sorted(os.listdir(paths.LABS)):
        if os.path.isfile(os.path.join(paths.LABS, d, "grading.json")) and lab_kind(d) in kinds:
            out.append(d)
    return out
