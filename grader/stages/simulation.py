"""Stage 4, simulation: ngspice with the kit's models on the extracted netlist.

The measurements come from flow/spice/ls_bench.py (the project's bench, the same for the
student, the reference and the kit's cell): per corner (tt: 25 C, 1.2/3.3 V; ss: 125 C,
1.08/3.0 V; the load and input edge from grading.json) it gives the 50 % delays of the
rising and falling output, energy per transition from VDD and IOVDD, duty cycle, static
supply currents in both input states, and whether the output reaches the rails.

One more transient at the waveform corner, with the very same deck (ls_bench's
build_deck, only its control block replaced), writes every node voltage to a file: it
draws the waveform plot and feeds the named check thick_oxide_on_3v3_side.

Then the lab's own extra checks, if grading.json names any (grader/checks.py: lab 4's
body-bias NWell net, lab 5's DC isolation test); each is a named check like the
thick-oxide one and fails this stage when it fails."""
import os
import shutil
import subprocess

from flow import kit
from .. import paths
from .. import checks, thick_oxide
from ..errors import ToolError
from . import StageResult

METRIC_KEYS = ("tpd_rise_s", "tpd_fall_s", "tr_out_s", "tf_out_s", "duty_out",
               "E_rise_VDD_J", "E_rise_IOVDD_J", "E_rise_total_J",
               "E_fall_VDD_J", "E_fall_IOVDD_J", "E_fall_total_J",
               "I_static_VDD_A_lo", "I_static_VDD_A_hi", "I_static_IOVDD_A_lo", "I_static_IOVDD_A_hi",
               "rails_ok", "functional")
CONDITION_KEYS = ("corner", "temp_C", "VDD", "IOVDD", "load_F", "input_edge_10_90_s", "period_s")


def _bench(netlist, cell, corner, subject, bench, run_dir, timeout):
    from flow.spice import ls_bench
    try:
        return ls_bench.run_bench(netlist, cell, corner, pins=subject["pins"], ties=subject["ties"],
                                  load=bench["load_F"], edge1090=bench["input_edge_10_90_s"],
                                  period=bench["period_s"], build_dir=run_dir, rail_tol=bench["rail_tol"],
                                  inverting=subject["inverting"], tag=corner, timeout=timeout)
    except ls_bench.BenchError as e:     # what is wrong with the ports/roles, with its code
        raise _PortProblem(str(e))
    except subprocess.TimeoutExpired:
        raise ToolError("ngspice timed out after %d s on %s at %s (deck %s)"
                        % (timeout, netlist, corner, os.path.join(run_dir, corner, "bench.sp")))
    except OSError as e:
        raise ToolError("cannot run ngspice: %s" % e)


class _PortProblem(Exception):
    pass


def _why_not_functional(m):
    out = []
    vi = m["IOVDD"]
    tol = m.get("rail_tol", 0.05) * vi
    dc = m.get("vx_dc") or {}
    tr = m.get("vx_tran") or {}
    if m["tpd_rise_s"] is None or m["tpd_fall_s"] is None:
        out.append("the output does not cross 50 %% of IOVDD on every input edge (tpd rise %s, "
                   "fall %s): the latch does not flip" % (_ps(m["tpd_rise_s"]), _ps(m["tpd_fall_s"])))
    elif max(m["tpd_rise_s"], m["tpd_fall_s"]) >= m["period_s"] / 4:
        out.append("the output is too slow: tpd %s / %s against a limit of a quarter period (%s)"
                   % (_ps(m["tpd_rise_s"]), _ps(m["tpd_fall_s"]), _ps(m["period_s"] / 4)))
    if not m["rails_ok"]:
        words = {"up_A0": "DC A=0 (sweeping up)", "up_A1": "DC A=1 (sweeping up)", "down_A1": "DC A=1 (sweeping "
                 "down)", "down_A0": "DC A=0 (sweeping down)", "high_min": "settled high, min",
                 "high_max": "settled high, max", "low_min": "settled low, min", "low_max": "settled low, max"}
        vals = ", ".join("%s %.3f V" % (words.get(k, k), v) for k, v in list(dc.items()) + list(tr.items())
                         if v is not None)
        out.append("the output does not reach the rails (within %.0f mV of 0 and %.2f V) in DC and in "
                   "the settled transient: %s" % (tol * 1000, vi, vals))
    return out or ["the bench marked the cell as not working"]


def _ps(v):
    return "n/a" if v is None else "%.0f ps" % (v * 1e12)


def _wave_deck(netlist, cell, corner, subject, bench, run_dir, vectors_for):
    """The bench's own deck with a control block that saves node voltages."""
    from flow.spice import ls_bench
    name, ports = ls_bench.subckt_ports(netlist, cell)
    nodes = ls_bench.map_ports(ports, dict(subject["pins"]), dict(subject["ties"]))
    cond = dict(ls_bench.CORNERS[corner])
    os.makedirs(run_dir, exist_ok=True)
    shutil.copy(os.path.join(ls_bench.kit_dir(), "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(run_dir, ".spiceinit"))
    ncopy = os.path.join(run_dir, "dut.spice")
    ls_bench.copy_netlist(netlist, ncopy)
    deck, times = ls_bench.build_deck(ncopy, name, nodes, cond, corner, bench["load_F"],
                                      bench["input_edge_10_90_s"], bench["period_s"])
    head = deck.split("\n.control")[0]
    port_map = {p.lower(): n for p, n in zip(ports, nodes)}
    vecs = vectors_for(port_map)
    tstep = min(bench["input_edge_10_90_s"] / 5, 10e-12)
    ctl = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
           "tran %g %g 0 %g" % (tstep, times["tstop"], tstep * 2),
           "wrdata waves.txt " + " ".join("v(%s)" % v for v in vecs), "quit", ".endc", ".end"]
    with open(os.path.join(run_dir, "waves.sp"), "w") as f:
        f.write(head + "\n" + "\n".join(ctl) + "\n")
    return port_map, vecs, cond, times


def _read_waves(path, vecs):
    from flow.spice import ls_bench
    header, cols = ls_bench.read_wrdata(path)
    if len(header) != len(vecs) + 1:
        raise ToolError("ngspice wrote %d columns to %s, expected %d" % (len(header), path, len(vecs) + 1))
    out = {"time": cols[0]}
    for v, c in zip(vecs, cols[1:]):
        out[v] = c
    return out


def run_waves(netlist, cell, subject, bench, oxide, run_dir, timeout):
    """Transient at the waveform corner: returns (waves CSV path, oxide check dict)."""
    corner = bench["waveform_corner"]
    devices = thick_oxide.parse_devices(netlist, cell, oxide["thin_models"])
    wdir = os.path.join(run_dir, "waves_" + corner)

    def vectors_for(port_map):
        return ["a", "x"] + [v for v in thick_oxide.vectors(devices, port_map) if v not in ("a", "x")]
    port_map, vecs, cond, times = _wave_deck(netlist, cell, corner, subject, bench, wdir, vectors_for)
    env = dict(os.environ)
    env = kit.tool_env(env)
    try:
        p = subprocess.run(["ngspice", "-b", "waves.sp"], cwd=wdir, env=env, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ToolError("ngspice timed out after %d s on %s" % (timeout, os.path.join(wdir, "waves.sp")))
    with open(os.path.join(wdir, "ngspice.log"), "w") as f:
        f.write(p.stdout + "\n" + p.stderr)
    wfile = os.path.join(wdir, "waves.txt")
    if not os.path.isfile(wfile):
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-12:])
        raise ToolError("ngspice wrote no waveforms for %s (exit %d); tail:\n%s" % (netlist, p.returncode, tail))
    waves = _read_waves(wfile, vecs)
    limit = oxide["rated_V"] * oxide["margin"]
    rows, viol = thick_oxide.evaluate(devices, waves, port_map, limit, corner)
    check = {"name": "thick_oxide_on_3v3_side", "passed": not viol, "corner": corner,
             "limit_V": round(limit, 4), "rated_V": oxide["rated_V"], "margin": oxide["margin"],
             "thin_models": oxide["thin_models"], "devices": rows,
             "violations": [thick_oxide.describe(r, limit, oxide["rated_V"], oxide["margin"]) for r in viol]}
    csv = os.path.join(run_dir, "waves_%s.csv" % corner)
    with open(csv, "w") as f:
        f.write("time_s,v_a,v_x\n")
        for t, a, x in zip(waves["time"], waves["a"], waves["x"]):
            f.write("%.6g,%.6g,%.6g\n" % (t, a, x))
    return csv, check, {"corner": corner, "VDD": cond["vdd"], "IOVDD": cond["iovdd"], "temp_C": cond["temp"]}


def run(netlist, cell, subject, bench, oxide, run_dir, timeout):
    """subject: {'pins': {role: port}, 'ties': {...}, 'inverting': bool}."""
    res = StageResult("simulation")
    os.makedirs(run_dir, exist_ok=True)
    metrics, conditions, problems = {}, {}, []
    try:
        for corner in bench["corners"]:
            m = _bench(netlist, cell, corner, subject, bench, run_dir, timeout)
            if m.get("ngspice_rc") not in (0, None) and m.get("tpd_rise_s") is None \
                    and m.get("I_static_VDD_A_lo") is None:
                log = os.path.join(run_dir, corner, "ngspice.log")
                raise ToolError("ngspice failed on %s at %s (exit %s); see %s"
                                % (netlist, corner, m.get("ngspice_rc"), log))
            metrics[corner] = {k: m.get(k) for k in METRIC_KEYS}
            metrics[corner]["vx_dc"] = m.get("vx_dc")
            metrics[corner]["vx_tran"] = m.get("vx_tran")
            conditions[corner] = {k: m.get(k) for k in CONDITION_KEYS}
            conditions[corner]["deck"] = paths.rel(m["deck"])
            if not m["functional"]:
                m["rail_tol"] = bench["rail_tol"]
                for w in _why_not_functional(m):
                    problems.append("%s corner: %s" % (corner, w))
        csv, check, wcond = run_waves(netlist, cell, subject, bench, oxide, run_dir, timeout)
        extra = checks.run_all(subject.get("checks") or [], netlist, cell, subject, run_dir, timeout)
    except _PortProblem as e:
        res.details = {"metrics": metrics}
        return res.done("fail", "the extracted netlist's pins do not fit the bench",
                        [str(e).replace("ls_bench: ", "") + " (the lab's pins are %s)"
                         % ", ".join("%s=%s" % kv for kv in subject["pins"].items())])
    res.details = {"bench": "flow/spice/ls_bench.py (ngspice, kit PSP models)", "metrics": metrics,
                   "conditions": conditions, "waves_csv": paths.rel(csv), "waves_conditions": wcond,
                   "checks": dict({"thick_oxide_on_3v3_side": check}, **extra)}
    for name, c in reversed(list(extra.items())):
        if not c["passed"]:
            problems = ["check %s: %s" % (name, v) for v in c["violations"]] + problems
    if not check["passed"]:
        problems = ["check thick_oxide_on_3v3_side: " + v for v in check["violations"]] + problems
    if problems:
        return res.done("fail", problems[0] if len(problems[0]) < 160 else problems[0][:157] + "...", problems)
    t = metrics[bench["corners"][0]]
    return res.done("pass", "works at %s; %s: tpd rise %s, fall %s; thick-oxide check passed%s"
                    % (", ".join(bench["corners"]), bench["corners"][0], _ps(t["tpd_rise_s"]),
                       _ps(t["tpd_fall_s"]), "".join("; check %s passed" % n for n in extra)))
