"""A lab's extra checks: data in grading.json ("extra_checks"), code here.

They run in the simulation stage, on the extracted netlist, after the bench, for the
student's cell and the lab's reference (never for the kit's cell, which has none of the
lab's special nodes). A failed extra check fails the simulation stage like the
thick-oxide check does, so the cell earns no performance points. Each entry:

  {"name": ..., "kind": "bulk_net" | "iso_dc", "what": words for the report, ...}

kind "bulk_net" (lab 4: the input PMOS's own NWell reaches the body-bias divider),
  read from the extracted netlist alone (no simulation, no LVS):
    device       {"model", "gate": ROLE or port}: the devices checked (every finger of them)
    bulk_not     [ROLE or port, ...]: the bulk net must be none of these
    bulk_reaches [{"model", "gate": ROLE|port|"@bulk", "diffusions": [two of ROLE|port|"@bulk"],
                   "words"}]: some device of that model must have that gate and its two
                 diffusions (drain and source, either way round) on those nets; "@bulk" is
                 the checked device's bulk net
kind "iso_dc" (lab 5: output level and IOVDD current with ISO asserted and VDD at 0 V,
  floating or ramping), by the lab's own stated DC test, whose decks are made by the
  lab's script (grading.json "script", e.g. iso_dc_test.py: its run_case(); the limits
  are data here):
    iso_port, corners, cases, x_max_frac_iovdd, iovdd_current_max_A
"""
import importlib.util
import os
from concurrent.futures import ThreadPoolExecutor

from flow.errors import FlowError

from .errors import ConfigError, ToolError

KINDS = ("bulk_net", "iso_dc")


def validate(checks, where):
    if not isinstance(checks, list):
        raise ConfigError("%s: extra_checks must be a list" % where)
    for i, c in enumerate(checks):
        w = "%s extra_checks[%d]" % (where, i)
        if not isinstance(c, dict) or "name" not in c or c.get("kind") not in KINDS:
            raise ConfigError("%s: needs a name and a kind (one of %s)" % (w, ", ".join(KINDS)))
        need = {"bulk_net": ("device", "bulk_not", "bulk_reaches"),
                "iso_dc": ("script", "iso_port", "corners", "cases", "x_max_frac_iovdd",
                           "iovdd_current_max_A")}[c["kind"]]
        for k in need:
            if k not in c:
                raise ConfigError("%s (%s): missing key %r" % (w, c["name"], k))


def _port(name, pins):
    """A role (A, X, VDD, ...) -> the cell's port name; anything else is a port name."""
    return pins.get(name, name)


# ---------------------------------------------------------------- bulk_net
def bulk_net(check, netlist, cell, subject):
    from . import thick_oxide
    pins = subject["pins"]
    devs = thick_oxide.parse_devices(netlist, cell, [])
    low = lambda n: n.lower()  # noqa: E731
    want = check["device"]
    gate = low(_port(want["gate"], pins))
    mine = [d for d in devs if d["model"] == want["model"] and low(d["g"]) == gate]
    words = want.get("words", "%s with gate %s" % (want["model"], want["gate"]))
    out = {"name": check["name"], "kind": "bulk_net", "what": check.get("what", ""), "devices": [],
           "violations": []}
    if not mine:
        out["violations"].append("no %s found in the extracted netlist (%s with its gate on %s)"
                                 % (words, want["model"], _port(want["gate"], pins)))
    forbidden = {low(_port(n, pins)): n for n in check["bulk_not"]}
    for d in mine:
        b = d["b"]
        row = {"device": d["name"], "model": d["model"], "gate": d["g"], "bulk": b, "reaches": []}
        out["devices"].append(row)
        if low(b) in forbidden:
            out["violations"].append("%s (extracted as %s) has its bulk (NWell) on %s: it must sit in an "
                                     "NWell of its own net, not on %s"
                                     % (words, d["name"], b, ", ".join(_port(n, pins) for n in check["bulk_not"])))
            continue
        for r in check["bulk_reaches"]:
            def net(n):
                return low(b) if n == "@bulk" else low(_port(n, pins))
            g, dd = net(r["gate"]), sorted(net(n) for n in r["diffusions"])
            hits = [x["name"] for x in devs if x["model"] == r["model"] and low(x["g"]) == g
                    and sorted((low(x["d"]), low(x["s"]))) == dd]
            row["reaches"].append({"to": r.get("words", r["model"]), "devices": hits})
            if not hits:
                out["violations"].append("%s (extracted as %s) has its NWell on net %s, which does not reach %s: "
                                         "the well is cut off from the divider (check the wire from the well's "
                                         "ntap to the divider)" % (words, d["name"], b, r.get("words", r["model"])))
    out["passed"] = not out["violations"]
    return out


# ---------------------------------------------------------------- iso_dc
def _load_script(path):
    spec = importlib.util.spec_from_file_location("apstep_lab_check_" + os.path.basename(path)[:-3], path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not hasattr(mod, "run_case"):
        raise ConfigError("%s has no run_case() (grading.json extra_checks script)" % path)
    return mod


def iso_dc(check, netlist, cell, subject, run_dir, timeout):
    script = os.path.join(subject["lab_folder"], check["script"])
    if not os.path.isfile(script):
        raise ConfigError("extra check %s: script %s does not exist" % (check["name"], script))
    mod = _load_script(script)
    pins = {r: subject["pins"][r] for r in ("A", "X", "VDD", "IOVDD", "VSS")}
    xf, ilim = float(check["x_max_frac_iovdd"]), float(check["iovdd_current_max_A"])
    jobs = [(c, k) for c in check["corners"] for k in check["cases"]]

    def one(job):
        corner, case = job
        try:
            return job, mod.run_case(netlist, cell, corner, case, pins, check["iso_port"], run_dir)
        except FlowError as e:         # ls_bench's port mapping says what is wrong, with its code
            raise ToolError("extra check %s: %s" % (check["name"], e))
    with ThreadPoolExecutor(max_workers=min(4, len(jobs))) as ex:   # each job is one ngspice process
        results = list(ex.map(one, jobs))
    rows, viol = [], []
    for (corner, case), r in results:
        vio = r["IOVDD"]
        tol = xf * vio
        iso = case.startswith("iso")
        x_max, x_min, i_max = r.get("x_max"), r.get("x_min"), r.get("iio_max")
        if x_max is None or x_min is None or i_max is None:
            ok, why = False, "ngspice gave no result (see %s)" % os.path.join(run_dir, "*%s_%s" % (corner, case))
        elif iso:
            ok = x_max <= tol and i_max <= ilim
            why = "" if ok else ("ISO asserted (%s): X up to %.3g V (limit %.3g V = %g %% of IOVDD), I(IOVDD) up "
                                 "to %.3g A (limit %.3g A)" % (case, x_max, tol, 100 * xf, i_max, ilim))
        elif case == "run_a0":
            ok = x_max <= tol
            why = "" if ok else "ISO deasserted, A = 0: X = %.3g V, should be within %.3g V of 0" % (x_max, tol)
        else:
            ok = x_min >= vio - tol
            why = "" if ok else "ISO deasserted, A = 1: X = %.3g V, should be within %.3g V of %.2f V" % (
                x_min, tol, vio)
        rows.append({"corner": corner, "case": case, "iso": iso, "x_max_V": x_max, "x_min_V": x_min,
                     "iovdd_max_A": i_max, "vdd_max_A": r.get("idd_max"), "passed": ok})
        if not ok:
            viol.append("%s corner: %s" % (corner, why))
    return {"name": check["name"], "kind": "iso_dc", "what": check.get("what", ""), "script": check["script"],
            "limits": {"x_max_frac_iovdd": xf, "iovdd_current_max_A": ilim}, "cases": rows,
            "violations": viol, "passed": not viol}


def run_all(checks, netlist, cell, subject, run_dir, timeout):
    """{name: result dict}; each result has 'passed' and 'violations' (words)."""
    out = {}
    for c in checks:
        if c["kind"] == "bulk_net":
            out[c["name"]] = bulk_net(c, netlist, cell, subject)
        else:
            out[c["name"]] = iso_dc(c, netlist, cell, subject, os.path.join(run_dir, "check_" + c["name"]), timeout)
    return out
