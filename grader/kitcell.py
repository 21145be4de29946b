"""The kit's own level shifter (sg13g2_LevelUp) measured on the same bench, for a
side-by-side column in every report. Cut out of $PDK_ROOT/.../sg13g2_io.gds at run time
by flow/klayout/kit_levelup.py into build/ (never copied into the repository), with the
kit's CDL subcircuit whose ptap1 line that script rewrites so the kit's LVS reads it.
Its pins differ from the lab's (i, o, vdd, iovdd, vss): the map is data, grading.json
"kit_cell". Results are cached like the reference's, keyed by the kit GDS's hash."""
import json
import os
import subprocess
import sys

from . import paths
from .errors import GraderError
from .fsutil import atomic_write_json
from .reference import cache_key, locked


def ensure(lab, progress=None, stop_on_fail=False):
    """Returns the kit cell's results (dict) or {'error': why} when there is none."""
    from . import pipeline
    kc = lab.kit_cell
    if not kc:
        return {"error": "the lab names no kit cell (grading.json kit_cell)"}
    io = paths.kit_io_gds()
    if not os.path.isfile(io):
        return {"error": "kit GDS not found: %s" % io}
    key = cache_key(io, lab, extra=kc, fingerprint=lab.kit_fingerprint())
    cdir = os.path.join(paths.CACHE, "kit-%s-%s" % (kc["cell"], key[:16]))
    path = os.path.join(cdir, "result.json")
    with locked("kit-" + kc["cell"]):
        if os.path.isfile(path):
            with open(path) as f:
                data = json.load(f)
            data["cache"] = "hit"
            return data
        pipeline.say(progress, "apstep grade: measuring the kit's %s (cache %s)" % (kc["cell"], paths.rel(cdir)))
        cut = os.path.join(cdir, "cut")
        p = subprocess.run([sys.executable, "-m", "flow.klayout.kit_levelup", "--out-dir", cut,
                            "--cell", kc["cell"]], capture_output=True, text=True, cwd=paths.REPO)
        if p.returncode != 0:
            return {"error": "kit_levelup.py failed: %s" % (p.stderr.strip() or p.stdout.strip())}
        info = json.loads(p.stdout.strip().splitlines()[-1])
        subject = {"pins": kc["pins"], "ties": kc.get("ties", {}), "inverting": bool(kc.get("inverting", False))}
        try:
            res = pipeline.run_stages(info["gds"], kc["cell"], kc["cell"], info["cdl"], subject, lab,
                                      os.path.join(cdir, "work"), progress, stop_on_fail=stop_on_fail,
                                      label="kit " + kc["cell"])
        except GraderError as e:
            return {"error": "the kit's %s could not be measured: %s" % (kc["cell"], e)}
        data = {"cell": kc["cell"], "gds": paths.rel(info["gds"]), "source": paths.rel(io), "key": key,
                "pins": kc["pins"], "status": res["status"], "stopped_at": res["stopped_at"],
                "reason": res["reason"], "metrics": res["metrics"], "conditions": res["conditions"],
                "checks": res["checks"], "stages": res["stages"],
                "waves_csv": (os.path.join(cdir, "work", "simulation", os.path.basename(res["waves_csv"]))
                              if res["waves_csv"] else None), "cache_dir": cdir}
        atomic_write_json(path, data, keep=False)
        data["cache"] = "measured"
        return data
