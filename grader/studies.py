"""`apstep grade LAB FILE --study vddl|mc`: the studies of issue 10 on a student's cell,
added to its grade.json ("studies") and report.md (section "Studies"). They are for
information: they earn no points and change no stage.

vddl  the VDDL sweep (measure/studies.py: VDD 1.20 V down in 50 mV steps to 0.50 V,
      the bench of the lab, tt / ss / ff of ls_bench.CORNERS) of the student's extracted
      netlist, the lab's reference and the kit's cell (both from the grader's cache): the
      minimum working VDD of each, and the student's delay, energy per cycle and static
      current at every tt step; picture vddl.png.
mc    the Monte Carlo spread (the kit's mos_tt_stat with mismatch, fixed seeds 1000..) of
      the student's cell: --mc-runs runs at VDD 1.20 V and one step above the student's
      minimum working VDD at tt; mean, sigma, min, max of delay rise and fall and the failed
      runs; picture mc.png. The reference's spread is shown beside it when `make montecarlo`
      measured the same reference netlist (build/studies/montecarlo.json); it is not re-run here.
Runs go under OUT/work/studies/."""
import json
import os
import sys
import time

from . import paths

STUDIES = ("vddl", "mc")
MC_RUNS = 200
def sweep_corners():
    """The sweep visits the sign-off corners of the one registry, ls_bench (as make sweep)."""
    return _lib().ls_bench.SIGNOFF_CORNERS


def _lib():
    from measure import studies as st
    return st


def _subject(st, name, netlist, lab, pins, ties=None, inverting=False, kind="cell"):
    return st.subject(name, netlist, name, pins, ties or {}, inverting, "up", lab.bench, kind)


def _sweep_all(st, s, work, jobs):
    from concurrent.futures import ThreadPoolExecutor
    out = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for c in sweep_corners():
            pts = st.sweep(s, c, work, executor=ex)
            lo, first = st.min_vdd(pts)
            out[c] = {"min_mV": lo, "first_fail_mV": first, "points": pts}
    return out


def run(which, g, lab, cell, netlist, out_dir, ref=None, kit=None, mc_runs=MC_RUNS, jobs=None, progress=None):
    """Returns the dict stored as grade.json "studies"."""
    st = _lib()
    jobs = jobs or len(os.sched_getaffinity(0))
    work = os.path.join(out_dir, "work", "studies")
    res = {}
    if not netlist or not os.path.isfile(netlist):
        return {w: {"error": "your cell has no extracted netlist (the run stopped at %s)" % g.get("stopped_at")}
                for w in which}
    me = _subject(st, cell, netlist, lab, lab.pins, lab.ties, lab.inverting, "student")
    t = time.monotonic()
    mine = None
    if "vddl" in which:
        mine = _sweep_all(st, me, os.path.join(work, "student"), jobs)
        v = {"corners": list(sweep_corners()), "conditions": {c: st.ls_bench.CORNERS[c] for c in sweep_corners()},
             "grid_mV": st.grid_mv(), "student": mine}
        others = []
        if ref and ref.get("cache_dir"):
            others.append(("reference", ref["cell"], os.path.join(ref["cache_dir"], "work", "extraction",
                                                                  ref["cell"] + ".sim.spice"), lab.pins, lab.ties))
        if kit and kit.get("cache_dir") and not kit.get("error"):
            others.append(("kit", kit["cell"], os.path.join(kit["cache_dir"], "work", "extraction",
                                                            kit["cell"] + ".sim.spice"), kit["pins"], {}))
        for key, name, net, pins, ties in others:
            if os.path.isfile(net):
                s = _subject(st, name, net, lab, pins, ties, False, key)
                v[key] = {"cell": name, "sweep": _sweep_all(st, s, os.path.join(work, key), jobs)}
        v["seconds"] = round(time.monotonic() - t, 1)
        v["picture"] = _plot_sweep(v, os.path.join(out_dir, "vddl.png"))
        res["vddl"] = v
        if progress:
            print("apstep grade: [study vddl] %.1f s" % v["seconds"], file=sys.stderr, flush=True)
    if "mc" in which:
        t = time.monotonic()
        if mine is None:
            pts = st.sweep(me, "tt", os.path.join(work, "student"), jobs=jobs)
            lo = st.min_vdd(pts)[0]
        else:
            lo = mine["tt"]["min_mV"]
        low = st.mc_low_mv(lo)
        vdds = [st.TOP_MV] + ([low] if low is not None and low != st.TOP_MV else [])
        libs = {k: st.stat_lib(k, os.path.join(work, "models")) for k in ("lv", "hv")}
        pool = st.mc_pool(libs, jobs)
        m = {"runs_per_point": mc_runs, "seed0": st.SEED0, "min_mV_tt": lo, "low_mV": low, "points": {}}
        try:
            for mv in vdds:
                p = st.mc_runs(me, mv / 1000.0, mc_runs, os.path.join(work, "mc"), pool=pool)
                m["points"][str(mv)] = {"vdd": mv / 1000.0, "summary": st.mc_summary(p), "runs": p}
        finally:
            pool.shutdown()
        m["reference"] = _reference_mc(ref)
        m["seconds"] = round(time.monotonic() - t, 1)
        m["picture"] = _plot_mc(cell, m, os.path.join(out_dir, "mc.png"))
        res["mc"] = m
        if progress:
            print("apstep grade: [study mc] %d runs, %.1f s" % (mc_runs * len(vdds), m["seconds"]), file=sys.stderr,
                  flush=True)
    return res


def _reference_mc(ref):
    """The reference's spread from `make montecarlo` when it measured this very netlist."""
    path = os.path.join(paths.BUILD, "studies", "montecarlo.json")
    if not ref or not os.path.isfile(path):
        return None
    try:
        with open(path) as f:
            d = json.load(f)
    except (OSError, ValueError):
        return None
    r = (d.get("cells") or {}).get(ref["cell"])
    net = os.path.join(ref.get("cache_dir") or "", "work", "extraction", ref["cell"] + ".sim.spice")
    if not r or os.path.abspath(r.get("netlist", "")) != os.path.abspath(net):
        return None
    return {"cell": ref["cell"], "runs_per_point": d.get("runs_per_point"), "low_mV": r.get("low_mV"),
            "min_mV_tt": r.get("min_mV_tt"),
            "points": {mv: {"vdd": rr["vdd"], "summary": rr["summary"]} for mv, rr in r["runs"].items()}}


def _plot_sweep(v, png):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return None
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.2))
    rows = [("yours", v["student"], "-")] + [("%s %s" % (k, v[k]["cell"]), v[k]["sweep"], s)
                                             for k, s in (("reference", "--"), ("kit", ":")) if k in v]
    for name, sw, style in rows:
        pts = [p for p in sw["tt"]["points"] if p["functional"]]
        if pts:
            x = [p["vdd"] for p in pts]
            ax[0].plot(x, [p["tpd_rise_s"] * 1e12 for p in pts], style, marker="o", ms=2, label=name + " rise")
            ax[0].plot(x, [p["tpd_fall_s"] * 1e12 for p in pts], style, marker="s", ms=2, label=name + " fall")
            ax[1].plot(x, [p["E_cycle_J"] * 1e15 for p in pts], style, marker="o", ms=2, label=name)
    ax[0].set_yscale("log")
    ax[0].set_ylabel("tpd (ps)")
    ax[1].set_ylabel("energy per cycle (fJ)")
    for a in ax:
        a.set_xlabel("VDD (V), tt")
        a.invert_xaxis()
        a.grid(True, alpha=0.3)
        a.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(png, dpi=72)
    plt.close(fig)
    return png


def _plot_mc(cell, m, png):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return None
    items = sorted(m["points"].items(), key=lambda kv: -int(kv[0]))
    fig, ax = plt.subplots(1, len(items), figsize=(4 * len(items), 2.8), squeeze=False)
    for a, (mv, rr) in zip(ax[0], items):
        ok = [p for p in rr["runs"] if p["functional"]]
        for key, col, lab in (("tpd_rise_s", "tab:red", "rise"), ("tpd_fall_s", "tab:blue", "fall")):
            vals = [p[key] * 1e12 for p in ok]
            if vals:
                a.hist(vals, bins=25, alpha=0.55, color=col, label=lab)
        a.set_title("%s VDD %.2f V (%d/%d fail)" % (cell, rr["vdd"], rr["summary"]["failed"], rr["summary"]["runs"]),
                    fontsize=8)
        a.set_xlabel("tpd (ps)", fontsize=8)
        a.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=60)
    plt.close(fig)
    return png


# ------------------------------------------------------------------ report section
def _v(mv):
    return "fails at 1.20 V" if mv is None else "%.2f V" % (mv / 1000.0)


def _ps(v):
    return "n/a" if v is None else "%.0f" % (v * 1e12)


def _stat(s):
    return "n/a" if not s["n"] else "%s / %s / %s / %s" % (_ps(s["mean"]), _ps(s["sigma"]), _ps(s["min"]),
                                                         _ps(s["max"]))


def markdown(g):
    """Lines of the report's section "Studies" (empty when none was asked for)."""
    sd = g.get("studies")
    if not sd:
        return []
    L = ["", "## Studies (for information: no points)", ""]
    v = sd.get("vddl")
    if v and v.get("error"):
        L += ["VDDL sweep: not run: %s." % v["error"], ""]
    elif v:
        L += ["### VDDL sweep", "",
              "VDD from 1.20 V down in 50 mV steps to %.2f V on the lab's bench; %s. Minimum working VDD: the lowest "
              "step reached from 1.20 V where the cell still switches within a quarter period and X reaches both "
              "rails." % (v["grid_mV"][-1] / 1000.0, ", ".join("%s %g C IOVDD %.2f V" % (c, v["conditions"][c]["temp"],
                                                                                        v["conditions"][c]["iovdd"])
                                                            for c in v["corners"])), "",
              "| cell | %s |" % " | ".join("min VDD %s" % c for c in v["corners"]),
              "|---|%s" % ("---:|" * len(v["corners"]))]
        rows = [("yours", v["student"])] + [("%s `%s`" % (k, v[k]["cell"]), v[k]["sweep"])
                                            for k in ("reference", "kit") if k in v]
        for name, sw in rows:
            L.append("| %s | %s |" % (name, " | ".join(_v(sw[c]["min_mV"]) for c in v["corners"])))
        L += ["", "Your cell at tt:", "", "| VDD | tpd rise / fall (ps) | E / cycle (fJ) | I static |",
              "|---:|---:|---:|---:|"]
        last = v["student"]["tt"]["first_fail_mV"]
        for p in v["student"]["tt"]["points"]:
            if last is not None and p["mV"] < last:
                break
            if p["functional"]:
                i = p["I_static_A"]
                L.append("| %.2f V | %s / %s | %s | %s |" % (p["vdd"], _ps(p["tpd_rise_s"]), _ps(p["tpd_fall_s"]),
                                                            "%.0f" % (p["E_cycle_J"] * 1e15), "n/a" if i is None else
                                                            "%.3g A" % i))
            else:
                L.append("| %.2f V | fails | | |" % p["vdd"])
        L.append("")
        if v.get("picture"):
            L += ["![VDDL sweep](%s)" % os.path.basename(v["picture"]), ""]
    m = sd.get("mc")
    if m and m.get("error"):
        L += ["Monte Carlo: not run: %s." % m["error"], ""]
    elif m:
        L += ["### Monte Carlo", "",
              "The kit's statistical models (mos_tt_stat with mismatch), %d runs per VDD, seeds %d..%d, tt %g C, "
              "IOVDD %g V; the lower VDD is one 50 mV step above your cell's minimum working VDD at tt (%s). "
              "Delay mean / sigma / min / max over the working runs, ps." % (
                  m["runs_per_point"], m["seed0"], m["seed0"] + m["runs_per_point"] - 1,
                  _lib().ls_bench.CORNERS["tt"]["temp"], _lib().ls_bench.CORNERS["tt"]["iovdd"], _v(m["min_mV_tt"])), "",
              "| cell | VDD | runs | failed | tpd rise | tpd fall |", "|---|---:|---:|---:|---:|---:|"]
        rows = [("yours", m["points"])]
        if m.get("reference"):
            rows.append(("reference `%s`" % m["reference"]["cell"], m["reference"]["points"]))
        for name, pts in rows:
            for mv, rr in sorted(pts.items(), key=lambda kv: -int(kv[0])):
                s = rr["summary"]
                L.append("| %s | %.2f V | %d | %d | %s | %s |" % (name, rr["vdd"], s["runs"], s["failed"],
                                                                   _stat(s["tpd_rise"]), _stat(s["tpd_fall"])))
        if not m.get("reference"):
            L.append("")
            L.append("(the reference's spread: `make montecarlo`, reports/montecarlo.md)")
        L.append("")
        if m.get("picture"):
            L += ["![Monte Carlo](%s)" % os.path.basename(m["picture"]), ""]
    return L
