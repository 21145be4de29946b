"""Cells of the project's own library measured beside a student's cell (grading.json
"compare_cells", lab 8: the library's apstep_lsup_1): each is built from its source by
apstep-build at grading time (into build/grader/compare/, never from a committed GDS, so a
redesign of the cell is what the next grade compares with) and measured by the same stages
as the reference and the kit's cell, on the lab's bench. Results are cached like theirs,
keyed by the built GDS's hash, its schematic, the bench and the measuring code: a changed
source gives new bytes, hence a new measurement. Never graded against: shown beside."""
import json
import os

from . import paths
from .errors import GraderError
from .fsutil import atomic_write_json
from .reference import _run, cache_key, ensure_builder, locked


def build(spec, progress=None):
    """The cell's GDS, built from its source when missing or older than the source, the row
    frame or the builder."""
    from . import slice_template
    from .pipeline import say
    gds = os.path.join(paths.GRADER_BUILD, "compare", spec["cell"] + ".gds")
    src = spec["source"]
    with locked("compare-build-" + spec["cell"]):
        deps = [src, slice_template.path_of("row"), paths.BUILDER]
        if os.path.isfile(gds) and all(os.path.getmtime(gds) >= os.path.getmtime(d) for d in deps if os.path.exists(d)):
            return gds
        builder = ensure_builder(progress)
        say(progress, "apstep grade: building %s from %s" % (spec["cell"], paths.rel(src)))
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        tmp = gds + ".tmp.gds"
        _run([builder, src, "--templates", paths.TEMPLATES, "--gds", tmp], "apstep-build of %s" % spec["cell"])
        os.replace(tmp, gds)
    return gds


def ensure(lab, spec, progress=None):
    """The measured cell (dict with metrics, like kitcell.ensure) or {'error': why}."""
    from . import pipeline
    try:
        gds = build(spec, progress)
    except GraderError as e:
        return {"cell": spec["cell"], "error": "cannot build %s: %s" % (spec["cell"], e)}
    key = cache_key(gds, lab, spec["schematic_cdl"])
    cdir = os.path.join(paths.CACHE, "compare-%s-%s" % (spec["cell"], key[:16]))
    path = os.path.join(cdir, "result.json")
    with locked("compare-" + spec["cell"]):
        if os.path.isfile(path):
            with open(path) as f:
                data = json.load(f)
            data["cache"] = "hit"
            return data
        pipeline.say(progress, "apstep grade: measuring %s (cache %s)" % (spec["cell"], paths.rel(cdir)))
        subject = {"pins": lab.pins, "ties": lab.ties, "inverting": lab.inverting}   # no abutment, no lab checks
        try:
            res = pipeline.run_stages(gds, spec["cell"], spec["cell"], spec["schematic_cdl"], subject, lab,
                                      os.path.join(cdir, "work"), progress, stop_on_fail=False,
                                      label=spec["cell"])
        except GraderError as e:
            return {"cell": spec["cell"], "error": "%s could not be measured: %s" % (spec["cell"], e)}
        data = {"cell": spec["cell"], "words": spec["words"], "gds": paths.rel(gds), "source": paths.rel(spec["source"]),
                "key": key, "status": res["status"], "stopped_at": res["stopped_at"], "reason": res["reason"],
                "metrics": res["metrics"], "area_um2": res.get("area_um2"), "stages": res["stages"],
                "cache_dir": cdir}
        atomic_write_json(path, data, keep=False)
        data["cache"] = "measured"
        return data
