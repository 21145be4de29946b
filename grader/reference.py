"""The lab's reference cell: built from its .symlay by apstep-build (the C++ builder,
itself built with cmake when absent), graded by the same stages as a student, and its
results cached under build/grader/cache/reference-<cell>-<key>/ where key is a hash of
the reference GDS, its schematic, the lab's bench data, and the code that measures
(extraction, simulation, thick-oxide check, ls_bench.py). A cached result is reused only
when every one of those is unchanged; otherwise it is measured again."""
import fcntl
import hashlib
import json
import os
import subprocess
from contextlib import contextmanager

from . import paths
from .errors import ConfigError, GraderError, ToolError
from .fsutil import atomic_write_json, sha256_file

ARRAY_N = 4        # as the Makefile builds it (build/gds/<cell>_x4.gds beside the cell)
# flow/corners.json: the corners' temperatures and supplies (ls_bench.CORNERS is built from
# it), so a change of a corner measures the references again.
MEASURING_CODE = ("grader/stages/extraction.py", "grader/stages/simulation.py", "grader/thick_oxide.py",
                  "grader/pipeline.py", "flow/spice/ls_bench.py", "grader/checks.py", "flow/spice/stress.py",
                  "flow/corners.json")
# a current-mode lab (lab 7): its bench stages and the lab's bench script (stscl.py, also
# hashed through the lab's bench_fingerprint)
MEASURING_CODE_OF = {"level_shifter": MEASURING_CODE,
                     "current_mode": ("grader/stages/extraction.py", "grader/stages/current_mode.py",
                                      "grader/pipeline.py", "flow/spice/ls_bench.py", "flow/spice/stscl.py",
                                      "flow/corners.json")}


@contextmanager
def locked(name):
    d = os.path.join(paths.GRADER_BUILD, "locks")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, name + ".lock"), "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def code_fingerprint(kind="level_shifter"):
    h = hashlib.sha256()
    for rel in MEASURING_CODE_OF[kind]:
        h.update(rel.encode())
        h.update(sha256_file(os.path.join(paths.REPO, rel)).encode())
    return h.hexdigest()


def cache_key(gds, lab, cdl=None, extra=None, fingerprint=None):
    h = hashlib.sha256()
    h.update(sha256_file(gds).encode())
    h.update(json.dumps(lab.bench_fingerprint() if fingerprint is None else fingerprint, sort_keys=True).encode())
    if cdl:
        h.update(sha256_file(cdl).encode())
    h.update(code_fingerprint(lab.kind).encode())
    h.update(paths.kit_dir().encode())
    from .stages.extraction import cache_tag     # '' for Magic: its keys are unchanged
    h.update(cache_tag().encode())
    if extra:
        h.update(json.dumps(extra, sort_keys=True).encode())
    return h.hexdigest()


def _run(cmd, what, timeout=1800):
    try:
        p = subprocess.run(cmd, cwd=paths.REPO, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ToolError("%s timed out: %s" % (what, " ".join(cmd)))
    except OSError as e:
        raise ToolError("%s: cannot run %s: %s" % (what, cmd[0], e))
    if p.returncode != 0:
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-20:])
        raise ToolError("%s failed (exit %d): %s\n%s" % (what, p.returncode, " ".join(cmd), tail))
    return p


def ensure_builder(progress=None):
    if os.path.isfile(paths.BUILDER) and os.access(paths.BUILDER, os.X_OK):
        return paths.BUILDER
    from .pipeline import say
    say(progress, "apstep grade: building apstep-build with cmake (build/cmake)")
    bdir = os.path.dirname(paths.BUILDER)
    _run(["cmake", "-S", paths.REPO, "-B", bdir, "-DCMAKE_BUILD_TYPE=Release"], "cmake configure")
    _run(["cmake", "--build", bdir, "-j%d" % (os.cpu_count() or 2), "--target", "apstep-build"], "cmake build")
    if not os.path.isfile(paths.BUILDER):
        raise ToolError("cmake ran but %s is not there" % paths.BUILDER)
    return paths.BUILDER


def ensure_gds(lab, progress=None):
    """The reference GDS, built from source when missing or older than its sources."""
    gds = lab.reference_gds()
    src = lab.reference_source()
    if not os.path.isfile(src):
        raise ConfigError("reference source %s (grading.json reference.source) does not exist" % src)
    from . import slice_template
    tname = lab.reference_template()
    slice_frame = slice_template.read(tname)["kind"] == "slice"
    with locked("build-" + os.path.basename(gds)):
        sources = [src, slice_template.path_of(tname)]
        if os.path.isfile(paths.BUILDER):
            sources.append(paths.BUILDER)
        if os.path.isfile(gds) and all(os.path.getmtime(gds) >= os.path.getmtime(s)
                                       for s in sources if os.path.exists(s)):
            return gds
        builder = ensure_builder(progress)
        from .pipeline import say
        say(progress, "apstep grade: building the reference %s from %s" % (paths.rel(gds), paths.rel(src)))
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        stem = os.path.splitext(gds)[0]
        tmp, tmp_arr = stem + ".grader-tmp.gds", stem + "_x%d.grader-tmp.gds" % ARRAY_N
        if slice_frame:      # a slice: also its row of ARRAY_N, as the Makefile builds it
            _run([builder, src, "--templates", paths.TEMPLATES, "--gds", tmp, "--array", str(ARRAY_N),
                  "--array-gds", tmp_arr], "apstep-build of the reference")
            os.replace(tmp_arr, "%s_x%d.gds" % (stem, ARRAY_N))
        else:                # a row cell (lab 7): the cell alone
            _run([builder, src, "--templates", paths.TEMPLATES, "--gds", tmp], "apstep-build of the reference")
        os.replace(tmp, gds)
    return gds


def ensure(lab, progress=None):
    """Graded reference: dict with 'metrics', 'waves_csv', 'picture', 'gds', 'sha256' ..."""
    from . import pipeline, report
    gds = ensure_gds(lab, progress)
    cdl = lab.reference_cdl()
    key = cache_key(gds, lab, cdl)
    cdir = os.path.join(paths.CACHE, "reference-%s-%s" % (lab.cell, key[:16]))
    path = os.path.join(cdir, "result.json")
    with locked("reference-" + lab.cell):
        if os.path.isfile(path):
            with open(path) as f:
                data = json.load(f)
            data["cache"] = "hit"
            return data
        pipeline.say(progress, "apstep grade: measuring the reference %s (cache %s)" % (lab.cell, paths.rel(cdir)))
        subject = lab.subject()
        try:
            res = pipeline.run_stages(gds, lab.cell, lab.cell, cdl, subject, lab, os.path.join(cdir, "work"),
                                      progress, label="reference")
        except GraderError as e:
            raise ConfigError("the lab's reference cell %s could not be graded: %s" % (gds, e))
        if res["status"] != "pass":
            raise ConfigError("the lab's reference cell %s fails stage %s: %s (see %s)"
                              % (gds, res["stopped_at"], res["reason"], cdir))
        pic = os.path.join(cdir, "layout.png")
        pic_err = report.snapshot(gds, lab.cell, pic, lab.timeouts["snapshot"])
        data = {"cell": lab.cell, "gds": paths.rel(gds), "sha256": sha256_file(gds), "key": key,
                "source": paths.rel(lab.reference_source()), "metrics": res["metrics"],
                "conditions": res["conditions"], "checks": res["checks"],
                "waves_csv": (os.path.join(cdir, "work", "simulation", os.path.basename(res["waves_csv"]))
                              if res["waves_csv"] else None),
                "picture": None if pic_err else pic, "stages": res["stages"], "cache_dir": cdir}
        atomic_write_json(path, data, keep=False)
        data["cache"] = "measured"
        return data
