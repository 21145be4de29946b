#!/usr/bin/python3
"""Run the IHP SG13G2 kit's KLayout LVS on one cell and explain the result.

    lvs.py --gds F --cell C --netlist N --run-dir D [--json OUT]
           [--run-mode flat|deep] [--allow-multiple-tops]

Runs, in place, with $PYTHON_EXE (default /opt/eda/bin/python):

    run_lvs.py --layout=F --netlist=N --topcell=C --run_dir=D --run_mode=flat

The kit writes into D: <stem>.lvsdb (stem = the GDS file name without .gds, NOT the
cell name), <stem>.log (KLayout's log, with "Congratulations! Netlists match." or
"ERROR : Netlists don't match"), <stem>_extracted.cir and lvs_run_<timestamp>.log.
Its exit status is 0 whether or not the netlists match (1 only when it could not run,
e.g. a netlist it cannot read), so the verdict is taken from the cross reference in
<stem>.lvsdb (klayout.db.LayoutVsSchematic) and checked against the log line. The kit
runs the comparison in strict port mode (compare && flag_missing_ports): a missing or
misnamed top-level pin label fails the run even where the cross reference matches.

Exit 0 match, 1 mismatch, 2 usage/input/tool error or a run that did not finish (KLayout
crashed or hung on every try: see run_lvs(); --json OUT then writes OUT's failure file, OUT
with .error.json, and removes OUT). A pair checked before is answered from the cache.
Importable: run_lvs(gds, cell, netlist, run_dir, run_mode="flat") -> dict.
"""
import argparse
import json
import os
import re
import sys

sys.dont_write_bytecode = True   # keep the source tree free of __pycache__
from flow.klayout.kitglue import (CRASH_MARKS, GlueError, KitRunError, KitTimeout, check_gds, first_error,  # noqa: E402
                                  has_crash_mark, kit_lvs_script, kit_python, kit_retries, kit_timeout,
                                  run_logged, run_with_retries, tail, write_failure, write_verdict, deck_key,
                                  sha_file)
from flow import log  # noqa: E402
LOG = log.get(__name__, __file__)

TERM_WORDS = {"G": "gate", "S": "source", "D": "drain", "B": "bulk", "TIE": "tie",
              "WELL": "well", "A": "anode", "C": "cathode", "P": "plus", "N": "minus"}


def check_netlist(netlist, cell):
    if not os.path.isfile(netlist):
        raise GlueError("netlist file not found: %s" % netlist)
    if os.path.getsize(netlist) == 0:
        raise GlueError("netlist file is empty: %s" % netlist)
    with open(netlist, errors="replace") as f:
        lines = f.read().splitlines()
    subckts = []
    warnings = []
    inside = False
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        head = tok[0].lower()
        if head == ".subckt" and len(tok) > 1:
            subckts.append(tok[1])
            inside = tok[1].lower() == cell.lower()
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and re.search(r"\b[pn]tap1\b", ln, re.I):
            warnings.append(
                "schematic line %r instantiates a tap as a subcircuit: the kit's reader drops it "
                "silently; write it as a resistor element with the layout's area and perimeter, "
                "e.g. 'R0 vss sub! ptap1 A=0.9135p P=6.69u' (values must match the layout exactly)"
                % ln.strip())
    if not any(s.lower() == cell.lower() for s in subckts):
        raise GlueError("netlist %s has no .SUBCKT %s; subcircuits found: %s"
                        % (netlist, cell, ", ".join(subckts) or "none"))
    return subckts, warnings


# ---------------------------------------------------------------- analysis
def _prefix(dc):
    t = type(dc).__name__
    for key, p in (("MOS", "M"), ("Resistor", "R"), ("Capacitor", "C"), ("Diode", "D"),
                   ("BJT", "Q"), ("Inductor", "L")):
        if key in t:
            return p
    return ""


def analyse(lvsdb_path, cell):
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb_path)
    xref = lvs.xref()
    lay_nl = lvs.netlist()
    sch_nl = lvs.reference
    ok_status = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning,
                 db.NetlistCrossReference.Skipped)

    def sname(dev):
        return _prefix(dev.device_class()) + dev.expanded_name()

    def lname(dev):
        s = "layout device %s" % dev.expanded_name()
        try:
            t = dev.trans
            s += " at (%.3f, %.3f) um" % (t.disp.x, t.disp.y)
        except Exception:
            pass
        return s

    def lnet(n):
        if n is None:
            return "(unconnected)"
        o = xref.other_net_for(n)
        nm = n.expanded_name()
        if o is None:
            return "%s (no schematic counterpart)" % nm
        if o.expanded_name().lower() == nm.lower():
            return nm
        return "%s (= schematic %s)" % (nm, o.expanded_name())

    def snet(n):
        return "(unconnected)" if n is None else n.expanded_name()

    def conns(net, schematic):
        out = []
        for tr in list(net.each_terminal()):
            d = tr.device()
            t = tr.terminal_def().name
            if schematic:
                who = sname(d)
            else:
                o = xref.other_device_for(d)
                who = d.expanded_name() + ("(=%s)" % sname(o) if o is not None else "")
            out.append("%s of %s" % (TERM_WORDS.get(t, t), who))
        for pr in list(net.each_pin()):
            out.append("pin %s" % pr.pin().name())
        for sp in list(net.each_subcircuit_pin()):
            out.append("pin %s of %s" % (sp.pin().name(), sp.subcircuit().expanded_name()))
        return ", ".join(out[:8]) + (" ..." if len(out) > 8 else "") if out else "nothing"

    res = {"circuits": [], "unmatched_nets": [], "unmatched_devices": [], "device_mismatches": [],
           "unmatched_pins": [], "device_counts": {}, "hints": []}
    all_ok = True
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        st = cp.status()
        res["circuits"].append({"layout": a.name if a else None, "schematic": b.name if b else None,
                                "status": str(st)})
        if st not in ok_status:
            all_ok = False
        if a is None or b is None:
            res["unmatched_devices"].append("circuit %s in %s has no counterpart in the %s"
                                            % ((a or b).name, "layout" if a else "schematic",
                                               "schematic" if a else "layout"))
            continue
        # const circuits from the cross reference yield detached device copies from
        # each_device() (klayout 0.30): use the netlists' own circuits
        a = lay_nl.circuit_by_name(a.name) or a
        b = sch_nl.circuit_by_name(b.name) or b
        # device counts by class
        counts = {}
        for d in list(a.each_device()):
            counts.setdefault(d.device_class().name.lower(), [0, 0])[0] += 1
        for d in list(b.each_device()):
            counts.setdefault(d.device_class().name.lower(), [0, 0])[1] += 1
        for k, (nl, ns) in sorted(counts.items()):
            res["device_counts"][k] = {"layout": nl, "schematic": ns}
        # nets
        for np_ in xref.each_net_pair(cp):
            na, nb = np_.first(), np_.second()
            if np_.status() in ok_status:
                continue
            if na is None:
                res["unmatched_nets"].append("net %s in schematic has no layout counterpart (schematic: %s)"
                                             % (nb.expanded_name(), conns(nb, True)))
            elif nb is None:
                res["unmatched_nets"].append("layout net %s has no schematic counterpart (layout: %s)"
                                             % (na.expanded_name(), conns(na, False)))
            else:
                if _same_connections(xref, na, nb, sname):
                    continue   # only a consequence of a device entry below/above
                res["unmatched_nets"].append("net %s (schematic) / %s (layout) are paired but connect "
                                             "differently: schematic %s; layout %s"
                                             % (nb.expanded_name(), na.expanded_name(),
                                                conns(nb, True), conns(na, False)))
        # pins
        for pp in xref.each_pin_pair(cp):
            pa, pb = pp.first(), pp.second()
            if pa is not None and pb is not None and pp.status() in ok_status \
                    and pa.name().lower() == pb.name().lower():
                continue
            if pa is None and pb is not None:
                res["unmatched_pins"].append("pin %s in schematic has no layout pin (missing or "
                                             "misplaced label?)" % pb.name())
            elif pb is None and pa is not None:
                res["unmatched_pins"].append("layout pin %s has no schematic pin" % pa.name())
            elif pa is not None and pb is not None:
                res["unmatched_pins"].append("schematic pin %s paired with layout pin %s (%s)"
                                             % (pb.name(), pa.name(), pp.status()))
        # schematic pins whose net is matched to a layout net without a pin of that name
        for pin in list(b.each_pin()):
            nb = b.net_for_pin(pin.id())
            na = xref.other_net_for(nb) if nb is not None else None
            if na is None:
                continue
            names = [pr.pin().name().lower() for pr in list(na.each_pin())]
            if pin.name().lower() not in names and na.name.lower() != pin.name().lower():
                msg = ("pin %s: schematic net %s corresponds to layout net %s, which carries no "
                       "label %s" % (pin.name(), nb.expanded_name(), na.expanded_name(), pin.name()))
                if msg not in res["unmatched_pins"]:
                    res["unmatched_pins"].append(msg)
        # devices
        lone_lay, lone_sch = [], []
        for dp in xref.each_device_pair(cp):
            da, dbb = dp.first(), dp.second()
            if dp.status() == db.NetlistCrossReference.MatchWithWarning and da is not None \
                    and dbb is not None:
                # klayout pairs e.g. an sg13_lv_pmos with an sg13_hv_pmos "with warning"
                res["device_mismatches"].extend(_device_diff(xref, da, dbb, sname, lname, lnet, snet,
                                                             quiet=True))
                continue
            if dp.status() in ok_status:
                continue
            if da is None:
                lone_sch.append(dbb)
                terms = ", ".join("%s=%s" % (TERM_WORDS.get(t.name, t.name), snet(dbb.net_for_terminal(t.id())))
                                  for t in dbb.device_class().terminal_definitions())
                res["unmatched_devices"].append("device %s (%s) in schematic has no layout counterpart (%s)"
                                                % (sname(dbb), dbb.device_class().name, terms))
                continue
            if dbb is None:
                lone_lay.append(da)
                terms = ", ".join("%s=%s" % (TERM_WORDS.get(t.name, t.name), lnet(da.net_for_terminal(t.id())))
                                  for t in da.device_class().terminal_definitions())
                res["unmatched_devices"].append("%s (%s) has no schematic counterpart (%s)"
                                                % (lname(da), da.device_class().name, terms))
                continue
            res["device_mismatches"].extend(_device_diff(xref, da, dbb, sname, lname, lnet, snet))
        # devices that appear in no pair at all (e.g. of a class the other side lacks)
        lay_ids = set(d.id() for d in lone_lay)
        sch_ids = set(d.id() for d in lone_sch)
        for d in list(a.each_device()):
            if xref.other_device_for(d) is None and d.id() not in lay_ids:
                lone_lay.append(d)
                terms = ", ".join("%s=%s" % (TERM_WORDS.get(t.name, t.name), lnet(d.net_for_terminal(t.id())))
                                  for t in d.device_class().terminal_definitions())
                res["unmatched_devices"].append("%s (%s) has no schematic counterpart (%s)"
                                                % (lname(d), d.device_class().name, terms))
        for d in list(b.each_device()):
            if xref.other_device_for(d) is None and d.id() not in sch_ids:
                lone_sch.append(d)
                terms = ", ".join("%s=%s" % (TERM_WORDS.get(t.name, t.name), snet(d.net_for_terminal(t.id())))
                                  for t in d.device_class().terminal_definitions())
                res["unmatched_devices"].append("device %s (%s) in schematic has no layout counterpart (%s)"
                                                % (sname(d), d.device_class().name, terms))
        # hints: same kind of device, different class (thick vs thin oxide)
        for da in lone_lay:
            ca = da.device_class().name
            for dbb in lone_sch:
                cb = dbb.device_class().name
                ca, cb = ca.lower(), cb.lower()
                if ca != cb and ca.replace("_lv_", "_hv_") == cb:
                    res["hints"].append("%s is %s where schematic %s is %s: is ThickGateOx missing "
                                        "or short over its gate?" % (lname(da), ca, sname(dbb), cb))
                elif ca != cb and ca.replace("_hv_", "_lv_") == cb:
                    res["hints"].append("%s is %s where schematic %s is %s: ThickGateOx covers a "
                                        "thin-oxide gate?" % (lname(da), ca, sname(dbb), cb))
    for k, v in res["device_counts"].items():
        if v["layout"] != v["schematic"]:
            res["hints"].append("device count %s: layout %d, schematic %d" % (k, v["layout"], v["schematic"]))
    res["xref_match"] = all_ok and bool(res["circuits"])
    return res


def _same_connections(xref, na, nb, sname):
    """True when the layout net's terminals, mapped to schematic devices, are those of
    the schematic net (source and drain taken as one kind)."""
    def norm(t):
        return "SD" if t in ("S", "D") else t
    sa, sb = [], []
    for tr in list(na.each_terminal()):
        o = xref.other_device_for(tr.device())
        if o is None:
            return False
        sa.append((sname(o), norm(tr.terminal_def().name)))
    for tr in list(nb.each_terminal()):
        sb.append((sname(tr.device()), norm(tr.terminal_def().name)))
    pa = sorted(p.pin().name().lower() for p in list(na.each_pin()))
    pb = sorted(p.pin().name().lower() for p in list(nb.each_pin()))
    return sorted(sa) == sorted(sb) and pa == pb


def _device_diff(xref, da, dbb, sname, lname, lnet, snet, quiet=False):
    out = []
    dc = dbb.device_class()
    who = "device %s (%s; %s)" % (sname(dbb), dc.name, lname(da))
    if da.device_class().name != dc.name:
        ca, cb = da.device_class().name.lower(), dc.name.lower()
        why = ""
        if ca.replace("_lv_", "_hv_") == cb:
            why = " (thin-oxide in layout: is ThickGateOx missing or short over its gate?)"
        elif ca.replace("_hv_", "_lv_") == cb:
            why = " (thick-oxide in layout: ThickGateOx over a thin-oxide gate?)"
        out.append("%s: device type differs, layout %s, schematic %s%s"
                   % (who, da.device_class().name, dc.name, why))
    tdefs = {t.name: t.id() for t in dc.terminal_definitions()}
    ltdefs = {t.name: t.id() for t in da.device_class().terminal_definitions()}

    def s_of(t):
        return dbb.net_for_terminal(tdefs[t]) if t in tdefs else None

    def l_of(t):
        return da.net_for_terminal(ltdefs[t]) if t in ltdefs else None
    handled = set()
    if "S" in tdefs and "D" in tdefs:   # source and drain are interchangeable
        handled = {"S", "D"}
        sset = sorted(snet(s_of(t)) for t in ("S", "D"))
        lnets = [l_of(t) for t in ("S", "D")]
        mapped = sorted((xref.other_net_for(n).expanded_name() if n is not None and xref.other_net_for(n)
                         else "?") for n in lnets)
        if [m.lower() for m in mapped] != [s.lower() for s in sset]:
            out.append("%s source/drain: schematic nets %s, layout nets %s"
                       % (who, " and ".join(sset), " and ".join(lnet(n) for n in lnets)))
    for t in tdefs:
        if t in handled:
            continue
        sn, ln = s_of(t), l_of(t)
        on = xref.other_net_for(ln) if ln is not None else None
        if (sn is None) != (on is None) or (sn is not None and on is not None
                                              and sn.expanded_name().lower() != on.expanded_name().lower()):
            out.append("%s %s: schematic net %s, layout net %s"
                       % (who, TERM_WORDS.get(t, t), snet(sn), lnet(ln)))
    for p in dc.parameter_definitions():
        if not p.is_primary:
            continue
        if not da.device_class().has_parameter(p.name):
            continue
        vs = dbb.parameter(p.id())
        vl = da.parameter(da.device_class().parameter_id(p.name))
        if abs(vs - vl) > 1e-9 + 1e-4 * max(abs(vs), abs(vl)):
            out.append("%s parameter %s: schematic %.6g, layout %.6g" % (who, p.name, vs, vl))
    if not out and not quiet:
        out.append("%s: paired but marked mismatching (see the neighbouring net/device entries)" % who)
    return out


def kit_verdict(log_path):
    try:
        with open(log_path, errors="replace") as f:
            txt = f.read()
    except OSError:
        return None
    if "Congratulations! Netlists match" in txt:
        return "match"
    if "Netlists don't match" in txt:
        return "mismatch"
    return None


def internal_error(*logs):
    """The kit LVS stopped inside KLayout (an assertion), not on the design."""
    for path in logs:
        try:
            with open(path, errors="replace") as f:
                if "Internal error" in f.read():
                    return True
        except OSError:
            pass
    return False


def netgen_fallback(gds, cell, netlist, run_dir, run_mode, rc, klog, info):
    from flow.netgen.lvs_netgen import NetgenError, run_netgen_lvs
    try:
        r = run_netgen_lvs(gds, cell, netlist, os.path.join(run_dir, "netgen"))
    except NetgenError as e:
        raise GlueError("kit KLayout LVS crashed (internal error, see %s) and the Magic+netgen route failed "
                        "too: %s" % (klog, e))
    note = ("KLayout LVS stopped with an internal error in its netlist compare (see %s); "
            "the verdict is from Magic extraction + netgen with the kit's set-up" % klog)
    return {"tool": "lvs", "engine": "magic+netgen", "gds": gds, "cell": cell, "netlist": netlist,
            "run_dir": run_dir, "run_mode": run_mode, "match": r["match"], "kit_verdict": None, "kit_rc": rc,
            "kit_log": klog, "netgen_report": r["report"], "warnings": [note],
            "problems": ([] if r["match"] else [note] + r["problems"]), "top_cells": info["top_cells"]}


def _kit_lvs_once(cmd, run_dir, stem, what, timeout, note):
    """One run of the kit's run_lvs.py: (rc, seconds, its log, KLayout's log). A run that
    wrote no lvsdb / netlist raises KitRunError (crashed when KLayout's crash handler spoke)."""
    klog = os.path.join(run_dir, stem + ".log")
    want = os.path.join(run_dir, stem + (".lvsdb" if "--net_only" not in cmd else "_extracted.cir"))
    for stale in (os.path.join(run_dir, stem + ".lvsdb"), klog, os.path.join(run_dir, stem + "_extracted.cir")):
        if os.path.exists(stale):
            os.remove(stale)
    log = os.path.join(run_dir, "kit_lvs.log")
    try:
        rc, secs = run_logged(cmd, log, timeout, note)
    except KitTimeout:
        raise KitRunError(what, "no end within %d s" % timeout, log, "command: " + " ".join(cmd), hung=True)
    if not os.path.isfile(want):
        crashed = has_crash_mark([log, klog]) or rc < 0 or rc >= 128
        cause = first_error([klog, log]) or "the kit wrote no %s (exit %d)" % (os.path.basename(want), rc)
        if crashed and not any(m in cause for m in CRASH_MARKS):
            cause = "KLayout crashed (%s)" % cause
        raise KitRunError(what, cause, log, "  command: %s\n--- tail of %s ---\n%s" % (" ".join(cmd), log, tail(log)),
                          crashed=crashed)
    return rc, secs, log, klog


def run_lvs_net_only(gds, cell, run_dir, run_mode="deep", timeout=None, retries=None):
    """The kit LVS's extraction alone (run_lvs.py --net_only): the path of the extracted
    netlist, <run_dir>/<stem>_extracted.cir. Crashes and hangs as in run_lvs; the same layout
    bytes, cell and mode extracted before are answered from the LVS cache (cache_dir())."""
    gds = os.path.abspath(gds)
    run_dir = os.path.abspath(run_dir)
    timeout = kit_timeout() if timeout is None else timeout
    check_gds(gds, cell, allow_multiple_tops=True)
    os.makedirs(run_dir, exist_ok=True)
    stem = os.path.splitext(os.path.basename(gds))[0]
    netlist = os.path.join(run_dir, stem + "_extracted.cir")
    key = None
    if cache_dir():
        h = sha_file(gds)
        h.update(("|net_only|%s|%s|%s" % (cell, run_mode, deck_key(kit_lvs_script()))).encode())
        key = h.hexdigest()
        src = os.path.join(cache_dir(), key, "run_extracted.cir")
        if os.path.isfile(src):
            import shutil
            shutil.copyfile(src, netlist)
            with open(os.path.join(run_dir, "kit_lvs.log"), "w") as f:
                f.write("kit LVS extraction not run again: the same layout bytes, cell, mode and kit decks were "
                        "extracted before; the netlist is copied from %s\n" % os.path.join(cache_dir(), key))
            return {"rc": 0, "netlist": netlist, "cached": key}
    cmd = [kit_python(), kit_lvs_script(), "--layout=" + gds, "--topcell=" + cell, "--run_dir=" + run_dir,
           "--net_only", "--run_mode=" + run_mode]
    what = "kit LVS extraction of %s (cell %s)" % (gds, cell)
    res = run_with_retries(lambda note: {"rc": _kit_lvs_once(cmd, run_dir, stem, what, timeout, note)[0]},
                           what, retries, LOG)
    res["netlist"] = netlist
    if key:
        _cache_put(key, dict(res, engine="klayout", gds=gds), run_dir)
    return res


# ------------------------------------------------------------------ result cache
# Like the DRC's (drc.py): the kit's LVS is a pure function of the layout's bytes, the
# netlist's bytes, the cell, the mode and the kit's decks; the same pair checked again (a cell
# built by make and by its test, a lab reference measured for the grader's cache and graded
# as a submission) gets the first run's lvsdb, KLayout log and extracted netlist, copied into
# the new run folder under the new layout's name, and its verdict. A netlist that includes
# another file is never cached (its key would not see that file). APSTEP_LVS_CACHE=off turns
# the cache off, another value moves it (default build/cache/kit-lvs). Only the kit's own
# verdict is cached (not the Magic+netgen route), and never a run that did not finish.
_ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
_CACHED = (".lvsdb", ".log", "_extracted.cir")
_PATH_KEYS = ("gds", "netlist", "run_dir", "lvsdb", "kit_log", "top_cells", "warnings")


def cache_dir():
    v = os.environ.get("APSTEP_LVS_CACHE", "")
    if v.lower() == "off":
        return None
    return os.path.abspath(v) if v else os.path.join(_ROOT, "build", "cache", "kit-lvs")


def _cache_key(gds, netlist, cell, run_mode, allow_multiple_tops):
    with open(netlist, errors="replace") as f:
        if re.search(r"^\s*\.(include|inc|lib)\b", f.read(), re.I | re.M):
            return None
    h = sha_file(gds)
    h.update(b"|")
    sha_file(netlist, h)
    h.update(("|%s|%s|%s|%s" % (cell, run_mode, bool(allow_multiple_tops), deck_key(kit_lvs_script()))).encode())
    return h.hexdigest()


def _cache_get(key, gds, netlist, run_dir, info, warnings):
    d = cache_dir()
    meta = os.path.join(d, key, "result.json") if d else None
    if not meta or not os.path.isfile(meta):
        return None
    import shutil
    with open(meta) as f:
        res = json.load(f)
    stem = os.path.splitext(os.path.basename(gds))[0]
    for suffix in _CACHED:
        src = os.path.join(d, key, "run" + suffix)
        if os.path.isfile(src):
            shutil.copyfile(src, os.path.join(run_dir, stem + suffix))
    with open(os.path.join(run_dir, "kit_lvs.log"), "w") as f:
        f.write("kit LVS not run again: the same layout and netlist bytes, cell, mode and kit decks were "
                "checked before; their lvsdb, log and extracted netlist are copied from %s\n" % os.path.join(d, key))
    res.update(gds=gds, netlist=netlist, run_dir=run_dir, lvsdb=os.path.join(run_dir, stem + ".lvsdb"),
               kit_log=os.path.join(run_dir, stem + ".log"), top_cells=info["top_cells"], warnings=warnings,
               cached=key)
    return res


def _cache_put(key, res, run_dir):
    d = cache_dir()
    if not d or res.get("engine") != "klayout":
        return
    import shutil
    import tempfile
    os.makedirs(d, exist_ok=True)
    tmp = tempfile.mkdtemp(prefix=".tmp.", dir=d)
    try:
        stem = os.path.splitext(os.path.basename(res["gds"]))[0]
        for suffix in _CACHED:
            src = os.path.join(run_dir, stem + suffix)
            if os.path.isfile(src):
                shutil.copyfile(src, os.path.join(tmp, "run" + suffix))
        with open(os.path.join(tmp, "result.json"), "w") as f:
            json.dump({k: v for k, v in res.items() if k not in _PATH_KEYS}, f)
        os.rename(tmp, os.path.join(d, key))     # atomic; another process's copy may be there first
    except OSError:
        shutil.rmtree(tmp, ignore_errors=True)


def run_lvs(gds, cell, netlist, run_dir, run_mode="flat", allow_multiple_tops=False, timeout=None, retries=None):
    """The one runner of the kit's LVS. A run that crashed or hung is run again (see
    drc.run_drc and kitglue.run_with_retries); one that did not finish raises KitRunError
    naming the log's first error line and the log. A pair checked before is answered from
    the cache (cache_dir())."""
    gds = os.path.abspath(gds)
    netlist = os.path.abspath(netlist)
    run_dir = os.path.abspath(run_dir)
    timeout = kit_timeout() if timeout is None else timeout
    if run_mode not in ("flat", "deep"):
        raise GlueError("--run-mode must be flat or deep, not %r" % run_mode)
    info = check_gds(gds, cell, allow_multiple_tops)
    subckts, warnings = check_netlist(netlist, cell)
    script = kit_lvs_script()
    if not os.path.isfile(script):
        raise GlueError("kit LVS script not found: %s" % script)
    os.makedirs(run_dir, exist_ok=True)
    key = _cache_key(gds, netlist, cell, run_mode, allow_multiple_tops) if cache_dir() else None
    hit = _cache_get(key, gds, netlist, run_dir, info, warnings) if key else None
    if hit:
        return hit
    what = "kit LVS of %s (cell %s)" % (gds, cell)
    res = run_with_retries(lambda note: _run_lvs(gds, cell, netlist, run_dir, run_mode, info, warnings, what,
                                                 timeout, note), what, retries, LOG)
    if key:
        _cache_put(key, res, run_dir)
    return res


def _run_lvs(gds, cell, netlist, run_dir, run_mode, info, warnings, what, timeout, note):
    stem = os.path.splitext(os.path.basename(gds))[0]
    lvsdb = os.path.join(run_dir, stem + ".lvsdb")
    cmd = [kit_python(), kit_lvs_script(), "--layout=" + gds, "--netlist=" + netlist, "--topcell=" + cell,
           "--run_dir=" + run_dir, "--run_mode=" + run_mode]
    rc, secs, log, klog = _kit_lvs_once(cmd, run_dir, stem, what, timeout, note)
    verdict = kit_verdict(klog)
    if verdict is None and internal_error(klog, log):
        # KLayout 0.30 stops with an internal error in its netlist compare on
        # some mismatching topologies (a cross-coupled pair with its gates
        # swapped). That is no verdict: ask the kit's other LVS route.
        return netgen_fallback(gds, cell, netlist, run_dir, run_mode, rc, klog, info)
    try:
        a = analyse(lvsdb, cell)
    except Exception as e:
        raise GlueError("cannot read %s with klayout.db: %s" % (lvsdb, e))
    match = a["xref_match"] and verdict == "match"
    problems = []
    if verdict is None:
        crashed = has_crash_mark([log, klog])
        raise KitRunError(what, first_error([klog, log]) or "no verdict line in the kit's log", klog,
                          "--- tail of %s ---\n%s" % (klog, tail(klog)), crashed=crashed)
    if a["xref_match"] and verdict == "mismatch":
        problems.append("the kit fails the run although devices and nets correspond: strict port "
                        "check (top-level pins missing or mislabeled)")
        if not a["unmatched_pins"]:
            a["unmatched_pins"].append("(the cross reference names no pin; check the labels of the "
                                       "schematic pins on the layout's pin/text layers)")
    if not a["xref_match"] and verdict == "match":
        problems.append("cross reference reports a mismatch although the kit log says match")
        match = False
    res = {"tool": "lvs", "engine": "klayout", "gds": gds, "cell": cell, "netlist": netlist, "run_dir": run_dir,
           "run_mode": run_mode, "match": match, "kit_verdict": verdict, "kit_rc": rc,
           "kit_command": cmd, "kit_log": klog, "lvsdb": lvsdb, "seconds": round(secs, 2),
           "warnings": warnings, "problems": problems, "top_cells": info["top_cells"]}
    res.update(a)
    return res


def format_report(r):
    out = ["LVS %s (%s vs %s): %s" % (r["cell"], os.path.basename(r["gds"]), os.path.basename(r["netlist"]),
                                      "MATCH" if r["match"] else "MISMATCH")]
    for w in r["warnings"]:
        out.append("  warning: " + w)
    if not r["match"]:
        for p in r["problems"]:
            out.append("  " + p)
        if r.get("device_counts"):
            out.append("  devices by type (layout / schematic):")
        for k, v in r.get("device_counts", {}).items():
            out.append("    %-16s %3d / %-3d%s" % (k, v["layout"], v["schematic"],
                                                   "" if v["layout"] == v["schematic"] else "   <-- differs"))
        for title, key in (("devices", "unmatched_devices"), ("device connections/parameters", "device_mismatches"),
                           ("nets", "unmatched_nets"), ("pins", "unmatched_pins"), ("hints", "hints")):
            if r.get(key):
                out.append("  %s:" % title)
                out += ["    - " + s for s in r[key]]
    if r.get("engine") == "magic+netgen":
        out.append("  (verdict from Magic + netgen: %s)" % r.get("netgen_report"))
    else:
        out.append("  (lvsdb: %s; kit %.1f s, run_mode %s)" % (r["lvsdb"], r["seconds"], r["run_mode"]))
    return "\n".join(out)


def main(argv=None):
    log.setup()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--json")
    ap.add_argument("--run-mode", default="flat", choices=("flat", "deep"))
    ap.add_argument("--allow-multiple-tops", action="store_true")
    ap.add_argument("--timeout", type=int, help="seconds one kit run may take (default %d)" % kit_timeout())
    ap.add_argument("--retries", type=int, help="runs again after a crash or hang (default %d)" % kit_retries())
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        return 2 if e.code else 0
    try:
        r = run_lvs(a.gds, a.cell, a.netlist, a.run_dir, a.run_mode, a.allow_multiple_tops, a.timeout, a.retries)
    except GlueError as e:
        LOG.error("%s", e)
        if a.json:
            write_failure(a.json, "lvs", e)
        return 2
    print(format_report(r))
    if a.json:
        write_verdict(a.json, r)
    return 0 if r["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
