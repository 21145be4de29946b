"""The bench stages of a current-mode lab (grading.json "kind": "current_mode", lab 7):
swing, dc, restore, delay_power, on the extracted netlist, by the lab's own bench
(grading.json bench.script, flow/spice/stscl.py; its functions, its stated numbers):

  swing        stscl.swing_check: a line of 5 cells (plus one as the last one's load), ISS
               from a diode NMOS of the tail's size, VBP from the replica bias; at every
               corner of bench.corners and every tail current of bench.iss_A (the restated
               range) every stage 2..5 swings 4 n kT/q (n = 1.5) .. 400 mV, full drive.
  dc           stscl.dc_check on the same DC runs: high outputs within 10 % of VSW_SET of
               VDD, the line's supply current (LINE + 1) ISS +-25 %.
  restore      stscl.restore_check: driven by half the swing, stage 5 meets the swing
               window and is within 10 % of stage 4.
  delay_power  stscl.delay_check (tpd per stage, stages 3 -> 4, at every point; tpd * ISS
               within a factor 2 across ISS at each corner; tpd <= 1 us at tt, 1 nA) and the
               power per stage VDD * I(line) / cells = VDD * ISS +-25 % (the handout's
               target 5). Delay and power are compared with the reference's in the report.

run() is a generator: the pipeline takes one stage at a time and stops at the first that
does not pass, so the later ones are listed as skipped (as for every lab). Numbers go to
details.metrics as {corner: {"<metric>@<ISS>": value}} (see DISPLAY), which the report's
comparison table reads beside the reference's.
"""
import os
import subprocess

from ..errors import ToolError
from . import StageResult

STAGES = ("swing", "dc", "restore", "delay_power")
# What the comparison table shows, per corner and tail current: key, words, unit, scale
DISPLAY = (
    ("swing_V", "swing, smallest of stages 2..5", "mV", 1e3),
    ("high_drop_V", "high output below VDD, largest of stages 1..5", "mV", 1e3),
    ("restore_swing5_V", "half-swing drive: stage 5 swing", "mV", 1e3),
    ("tpd_s", "delay per stage (stages 3 -> 4, 50 %)", "ns", 1e9),
    ("power_W", "power per stage, VDD x I(line) / cells", "nW", 1e9),
)
MAX_MESSAGES = 30


def _stscl():
    from flow.spice import stscl
    return stscl


def iss_tag(i):
    """300pA, 1nA, ... (the metric key suffix)."""
    return _stscl().si(i, "A").replace(" ", "")


def _words(v):
    return "%d violation(s)" % len(v)


def _fail(res, viol, what):
    head = viol[0] if len(viol[0]) < 160 else viol[0][:157] + "..."
    msgs = list(viol[:MAX_MESSAGES])
    if len(viol) > MAX_MESSAGES:
        msgs.append("... and %d more (grade.json, stage %s, details)" % (len(viol) - MAX_MESSAGES, res.name))
    return res.done("fail", "%s: %s; %s" % (what, _words(viol), head), msgs)


def _guard(fn, netlist, where):
    """The bench's own failures become tool errors (after LVS matched, a deck that gives no
    numbers is not the student's fault); a point it measured as bad is a violation."""
    st = _stscl()
    try:
        return fn()
    except st.BenchError as e:
        raise ToolError("the lab's bench (flow/spice/stscl.py, %s) on %s: %s" % (where, netlist, e))
    except subprocess.TimeoutExpired as e:
        raise ToolError("ngspice timed out (%s s) in the lab's bench (%s) on %s" % (e.timeout, where, netlist))
    except OSError as e:
        raise ToolError("cannot run ngspice for the lab's bench (%s): %s" % (where, e))


def _conditions(corners, points):
    from flow.spice import ls_bench
    st = _stscl()
    out = {}
    for c in corners:
        k = ls_bench.CORNERS[c]
        out[c] = {"corner": c, "temp_C": k["temp"], "VDD": k["vdd"], "iss_A": list(points),
                  "swing_floor_V": round(st.swing_floor(c), 5), "vsw_set_V": st.VSW_SET,
                  "words": "%s: %g C, VDD %.2f V, a line of %d cells plus a load cell, ISS %s; swing floor 4 n kT/q "
                           "= %.1f mV (n = %.1f), replica bias set to %.0f mV"
                           % (c, k["temp"], k["vdd"], st.LINE, ", ".join(st.si(i, "A") for i in points),
                              st.swing_floor(c) * 1e3, st.N_SLOPE, st.VSW_SET * 1e3)}
    return out


def run(netlist, cell, bench, run_dir, jobs=2):
    """Yields the StageResults swing, dc, restore, delay_power (lazily: the caller stops
    taking them after a failure)."""
    st = _stscl()
    corners, points = tuple(bench["corners"]), tuple(float(i) for i in bench["iss_A"])
    os.makedirs(run_dir, exist_ok=True)
    bench_name = "%s (ngspice, kit PSP models), %d cells in a line" % (bench.get("script", "flow/spice/stscl.py"),
                                                                       st.LINE)

    # ---- swing (target 1)
    res = StageResult("swing")
    rows, viol = _guard(lambda: st.swing_check(netlist, cell, os.path.join(run_dir, "swing"), corners, points,
                                               jobs=jobs), netlist, "swing_check")
    metrics = {c: {} for c in corners}
    for r in rows:
        t = iss_tag(r["iss"])
        d = r["dc"]
        metrics[r["corner"]]["swing_V@" + t] = min(r["swings"][1:st.LINE])
        metrics[r["corner"]]["high_drop_V@" + t] = max(d["vdd"] - s["high"] for s in d["stages"][:st.LINE])
        metrics[r["corner"]]["i_line_A@" + t] = d["i_line"]
    res.details = {"bench": bench_name, "metrics": metrics, "conditions": _conditions(corners, points),
                   "points": [{"corner": r["corner"], "iss_A": r["iss"], "floor_V": r["floor"],
                               "swing_V_stage_1_to_%d" % (st.LINE + 1): r["swings"], "i_line_A": r["dc"]["i_line"],
                               "vbp_V": r["dc"].get("vbp"), "vbn_V": r["dc"].get("vbn")} for r in rows],
                   "violations": viol}
    if viol:
        yield _fail(res, viol, "swing outside [4 n kT/q, %.0f mV]" % (st.VSW_MAX * 1e3))
        return
    worst = min(rows, key=lambda r: min(r["swings"][1:st.LINE]) - r["floor"])
    yield res.done("pass", "stages 2..%d swing 4 n kT/q .. %.0f mV at %s, ISS %s .. %s; least margin %s %s: %.1f mV "
                   "(floor %.1f mV)" % (st.LINE, st.VSW_MAX * 1e3, ", ".join(corners), st.si(min(points), "A"),
                                        st.si(max(points), "A"), worst["corner"], st.si(worst["iss"], "A"),
                                        min(worst["swings"][1:st.LINE]) * 1e3, worst["floor"] * 1e3))

    # ---- dc (target 3), on the same DC runs
    res = StageResult("dc")
    viol = st.dc_check(rows)
    res.details = {"high_tol_V": st.HIGH_TOL * st.VSW_SET, "supply_tol": st.ISUP_TOL, "cells": st.LINE + 1,
                   "violations": viol}
    if viol:
        yield _fail(res, viol, "DC test")
        return
    drop = max((r["dc"]["vdd"] - s["high"], r) for r in rows for s in r["dc"]["stages"][:st.LINE])
    cur = max((abs(r["dc"]["i_line"] / (r["dc"]["n_cells"] * r["iss"]) - 1), r) for r in rows)
    yield res.done("pass", "high outputs within %.1f mV of VDD (worst %.1f mV, %s %s); line current %d ISS within "
                   "+-%d %% (worst %+.0f %%, %s %s)"
                   % (st.HIGH_TOL * st.VSW_SET * 1e3, drop[0] * 1e3, drop[1]["corner"], st.si(drop[1]["iss"], "A"),
                      st.LINE + 1, st.ISUP_TOL * 100, (cur[1]["dc"]["i_line"] / (cur[1]["dc"]["n_cells"] *
                                                                                 cur[1]["iss"]) - 1) * 100,
                      cur[1]["corner"], st.si(cur[1]["iss"], "A")))

    # ---- restore (target 2)
    res = StageResult("restore")
    rrows, viol = _guard(lambda: st.restore_check(netlist, cell, os.path.join(run_dir, "restore"), corners, points,
                                                  jobs=jobs), netlist, "restore_check")
    rm = {c: {} for c in corners}
    for r in rrows:
        rm[r["corner"]]["restore_swing5_V@" + iss_tag(r["iss"])] = r["swings"][st.LINE - 1]
    res.details = {"metrics": rm, "drive": 0.5, "tolerance": st.RESTORE_TOL,
                   "points": [{"corner": r["corner"], "iss_A": r["iss"],
                               "swing_V_stage_1_to_%d" % (st.LINE + 1): r["swings"]} for r in rrows],
                   "violations": viol}
    if viol:
        yield _fail(res, viol, "half-swing drive not restored")
        return
    low = min(rrows, key=lambda r: r["swings"][st.LINE - 1] - r["floor"])
    yield res.done("pass", "driven by half the swing (%.0f mV), stage %d swings 4 n kT/q .. %.0f mV within %d %% of "
                   "stage %d everywhere; least %s %s: stage 1 %.1f mV -> stage %d %.1f mV"
                   % (st.VSW_SET * 500, st.LINE, st.VSW_MAX * 1e3, st.RESTORE_TOL * 100, st.LINE - 1, low["corner"],
                      st.si(low["iss"], "A"), low["swings"][0] * 1e3, st.LINE, low["swings"][st.LINE - 1] * 1e3))

    # ---- delay_power (targets 4 and 5)
    res = StageResult("delay_power")
    tp, viol = _guard(lambda: st.delay_check(netlist, cell, os.path.join(run_dir, "delay"), corners, points,
                                             jobs=jobs), netlist, "delay_check")
    dm = {c: {} for c in corners}
    for r in rows:
        d = r["dc"]
        p = d["vdd"] * d["i_line"] / d["n_cells"]
        want = d["vdd"] * r["iss"]
        t = iss_tag(r["iss"])
        dm[r["corner"]]["power_W@" + t] = p
        if abs(p - want) > st.ISUP_TOL * want:
            viol.append("%s ISS %s: power per stage %s, expected VDD x ISS = %s +-%d %%"
                        % (r["corner"], st.si(r["iss"], "A"), st.si(p, "W"), st.si(want, "W"), st.ISUP_TOL * 100))
    for (c, i), t in tp.items():
        for k in ("tpd", "tpd_rise", "tpd_fall"):
            dm[c]["%s_s@%s" % (k, iss_tag(i))] = t[k]
    res.details = {"metrics": dm, "tpd_iss_spread_max": st.TPD_ISS_SPREAD, "tpd_max_tt_1nA_s": st.TPD_MAX_1N_TT,
                   "power_tol": st.ISUP_TOL,
                   "points": [{"corner": c, "iss_A": i, "tpd_s": t["tpd"], "tpd_rise_s": t["tpd_rise"],
                               "tpd_fall_s": t["tpd_fall"], "vbp_V": t["vbp"]} for (c, i), t in sorted(tp.items())],
                   "violations": viol}
    if viol:
        yield _fail(res, viol, "delay / power")
        return
    words = []
    for c in corners:
        prods = [tp[(c, i)]["tpd"] * i for i in points]
        words.append("%s tpd x ISS %.3g .. %.3g fC" % (c, min(prods) * 1e15, max(prods) * 1e15))
    one = tp.get(("tt", 1e-9))
    yield res.done("pass", "%s%s; power per stage VDD x ISS +-%d %% everywhere"
                   % ("tt 1 nA: %s per stage; " % st.si(one["tpd"], "s") if one else "", "; ".join(words),
                      st.ISUP_TOL * 100))


def compare(student, reference, corners, points):
    """Rows of the comparison table (the same shape as scoring.compare's, no kit cell)."""
    from measure.metrics import ratio
    rows = []
    for c in corners:
        sm = (student or {}).get(c) or {}
        rm = (reference or {}).get(c) or {}
        for key, words, unit, scale in DISPLAY:
            for i in points:
                k = "%s@%s" % (key, iss_tag(i))
                rows.append({"corner": c, "metric": k, "words": "%s, ISS %s" % (words, _stscl().si(i, "A")),
                             "unit": unit, "scale": scale, "student": sm.get(k), "reference": rm.get(k),
                             "kit": None, "ratio_to_reference": ratio(sm.get(k), rm.get(k))})
    return rows
