"""Stage 2, LVS: the kit's KLayout LVS (run_lvs.py, flat mode) against the lab's
hand-written CDL, through flow/klayout/lvs.py, which reads the verdict from the cross
reference and the kit's log (the kit's exit status is 0 either way) and describes the
differences. Here those descriptions are sorted and worded for a student."""
import glob
import os
import re

from flow.errors import FlowError
from .. import paths
from ..errors import ToolError, coded
from . import StageResult, lvs_fallback

MAX_NET_LINES = 4
SUPPLY_WORDS = ("VDD", "IOVDD", "VSS", "GND", "VCC", "VPWR", "VGND")


def _pin_of_line(p):
    """The schematic/layout pin a lvs.py pin line is about (lower case), or None."""
    m = re.match(r"(?:layout |schematic )?pin (\S+?)(?::| in schematic| has no| paired)", p)
    return m.group(1).lower() if m else None


def explain(r, facts=None):
    """Student-facing lines from lvs.py's result, most useful first. facts: what
    layout_facts() found (shorts between pins, labels on another net), said first;
    pin lines they explain are left out."""
    out = []
    facts = facts or {}
    explained = set()
    for s in facts.get("shorts", []):
        out.append(s["message"])
        explained.update(n.lower() for n in s["pins"])
        explained.add(s["layout_pin"].lower())
    for w in facts.get("wrong_net_labels", []):
        out.append(w["message"])
        explained.add(w["label"].lower())
        if w.get("swapped_with"):
            explained.add(w["swapped_with"].lower())
    pins = r.get("unmatched_pins", [])
    both = {_pin_of_line(p) for p in pins if "in schematic has no layout pin" in p} & \
        {_pin_of_line(p) for p in pins if p.startswith("layout pin ") and "has no schematic pin" in p}
    for p in pins:
        name = _pin_of_line(p)
        if name in explained:
            continue
        if name in both:
            if "in schematic has no layout pin" in p:
                real = re.match(r"pin (\S+) in schematic", p).group(1)
                out.append(coded("APS-LVS-014", "Pin: the layout has a label %s, but the comparer could not pair "
                                 "its net with the schematic's net %s: the devices on it differ%s (see the "
                                 "device and net lines)" % (real, real, ", most likely because of the short above"
                                                            if facts.get("shorts") else "")))
            continue
        line = p
        if "has no layout pin" in p or "carries no label" in p:
            line = coded("APS-LVS-012", "Pin: " + p + (
                " - put a text label with exactly the pin's name on the pin's metal "
                "(layer <metal>/25 text, e.g. Metal2 10/25) over the wire of that net"))
        elif "has no schematic pin" in p:
            line = coded("APS-LVS-013", "Pin: " + p + " - a label's text must be exactly a schematic pin's name")
        else:
            line = "Pin: " + line
        out.append(line)
    for p in r.get("problems", []):
        if "internal error in its netlist compare" in p:
            continue      # a note about the tool, not about the layout (kept in details)
        out.append(p)
    for k, v in r.get("device_counts", {}).items():
        if v["layout"] != v["schematic"]:
            out.append("Device count: the layout has %d %s, the schematic %d"
                       % (v["layout"], k, v["schematic"]))
    for h in r.get("hints", []):
        if not h.startswith("device count"):
            out.append("Hint: " + h)
    for d in r.get("device_mismatches", []):
        out.append("Device: " + d)
    for d in r.get("unmatched_devices", []):
        out.append("Device: " + d)
    nets = r.get("unmatched_nets", [])
    for n in nets[:MAX_NET_LINES]:
        out.append("Net: " + n)
    if len(nets) > MAX_NET_LINES:
        out.append("... %d more net difference(s) (see the JSON)" % (len(nets) - MAX_NET_LINES))
    if any(re.search(r"\$\d", line) for line in out):
        out.append("(Names like $4 are the extractor's numbers for layout nets and devices that carry no "
                   "label; '$4(=MP0)' is the layout device paired with schematic device MP0.)")
    return out


def _kit_comparison_crashed(run_dir):
    for p in glob.glob(os.path.join(run_dir, "*.log")):
        with open(p, errors="replace") as f:
            t = f.read()
        if "Internal error" in t and "LayoutVsSchematic::compare" in t:
            m = re.search(r"Internal error: ([^\n]*)", t)
            return m.group(1).strip() if m else "internal error in LayoutVsSchematic::compare"
    return None


def run(gds, cell, cdl, run_dir, timeout):
    from flow.klayout.kitglue import GlueError
    from flow.klayout.lvs import run_lvs
    res = StageResult("lvs")
    stem = os.path.splitext(os.path.basename(gds))[0]
    extracted = os.path.join(run_dir, stem + "_extracted.cir")
    try:
        r = run_lvs(gds, cell, cdl, run_dir, "flat", timeout=timeout)
    except GlueError as e:
        crash = _kit_comparison_crashed(run_dir)
        if crash and os.path.isfile(extracted):
            return _fallback(res, cdl, extracted, cell, crash, str(e))
        raise ToolError("LVS of %s (cell %s) could not run: %s" % (gds, cell, e))
    engine = r.get("engine", "klayout")
    res.details = {k: r.get(k) for k in ("match", "engine", "kit_verdict", "device_counts", "unmatched_pins",
                                          "unmatched_devices", "device_mismatches", "unmatched_nets",
                                          "hints", "problems", "warnings")}
    res.details.update({"deck": "kit run_lvs.py (KLayout), flat mode, strict ports",
                        "schematic": paths.rel(cdl), "lvsdb": paths.rel(r["lvsdb"]) if r.get("lvsdb") else None,
                        "netgen_report": paths.rel(r["netgen_report"]) if r.get("netgen_report") else None,
                        "kit_seconds": r.get("seconds")})
    if engine != "klayout":
        res.details["deck"] = ("kit run_lvs.py (KLayout) stopped with an internal error; verdict from "
                               "flow/klayout/lvs.py's second route: %s" % engine)
    if r["match"]:
        return res.done("pass", "layout matches the schematic %s%s"
                        % (os.path.basename(cdl), "" if engine == "klayout" else " (verdict by %s)" % engine))
    facts = {}
    try:
        facts = layout_facts(r.get("lvsdb"), gds, cell, cdl)
    except Exception as e:  # noqa: BLE001  the extra words must never cost the verdict
        res.details["layout_facts_error"] = "%s: %s" % (type(e).__name__, e)
    res.details["layout_facts"] = facts
    msgs = explain(r, facts)
    if engine != "klayout" and os.path.isfile(extracted):
        # The second route says only "do not match": name the devices from the kit's
        # extracted netlist, which KLayout wrote before its comparison stopped.
        try:
            c = lvs_fallback.compare(cdl, extracted, cell)
            res.details["device_comparison"] = c
            msgs = ["Device: " + m for m in c["messages"]] + msgs
        except (FlowError, OSError, ValueError) as e:
            res.details["device_comparison_error"] = str(e)
    if not msgs:
        msgs = ["the kit reports a mismatch without naming a difference; open %s in KLayout's "
                "netlist browser" % (res.details["lvsdb"] or run_dir)]
    first = msgs[0] if len(msgs[0]) < 160 else msgs[0][:157] + "..."
    return res.done("fail", "layout does not match the schematic: " + first, msgs)


def _fallback(res, cdl, extracted, cell, crash, why):
    try:
        c = lvs_fallback.compare(cdl, extracted, cell)
    except (FlowError, OSError, ValueError) as e:
        raise ToolError("the kit's LVS comparison crashed (%s) and the extracted netlist %s could "
                        "not be compared: %s" % (crash, extracted, e))
    res.details = {"deck": "kit run_lvs.py (KLayout) extraction; comparison by the grader",
                   "kit_comparison_crash": crash, "schematic": paths.rel(cdl),
                   "extracted": paths.rel(extracted), "fallback": c}
    if c["equal"]:
        raise ToolError("the kit's LVS comparison crashed (%s) although the extracted netlist %s "
                        "equals the schematic device by device: cannot give an LVS verdict (%s)"
                        % (crash, extracted, why))
    msgs = ["(The kit's KLayout comparison stopped with an internal error on this layout; the "
            "grader compared the kit's extracted netlist with the schematic itself.)"]
    msgs += ["Device: " + m for m in c["messages"]]
    return res.done("fail", "layout does not match the schematic: %d device difference(s)"
                    % len(c["messages"]), msgs)


# ------------------------------------------------------------------ layout facts
# What the kit's cross reference shows but its own words hide: a layout net carrying the
# labels of two pins (a short: KLayout names the net and its pin "VDD,VSS"), and a label
# on a net the comparer paired with another schematic net (the X text on XB's metal).

def _schematic_pins(cdl, cell):
    """(ports in order, {port: direction letter from *.PININFO or ''})."""
    ports, dirs, inside = [], {}, False
    with open(cdl, errors="replace") as f:
        for ln in f:
            t = ln.split()
            if not t:
                continue
            if t[0].lower() == ".subckt" and len(t) > 1:
                inside = t[1].lower() == cell.lower()
                if inside:
                    ports = [p for p in t[2:] if "=" not in p]
            elif t[0].lower() == ".ends":
                inside = False
            elif inside and t[0].upper() == "*.PININFO":
                for item in t[1:]:
                    if ":" in item:
                        n, d = item.rsplit(":", 1)
                        dirs[n] = d.upper()
    return ports, dirs


def _is_supply(name, dirs):
    return dirs.get(name) == "B" or name.upper() in SUPPLY_WORDS


def _is_ground(name):
    return name.upper() in ("VSS", "GND", "VGND", "0")


def kit_layers():
    """{'Activ.drawing': (1, 0), ...}: the kit's description written by the C++ core
    (flow/kit.py, apstep-build --kit-json), never a table of our own."""
    from flow import kit
    return {name: tuple(ld) for name, ld in kit.description()["layers"].items()}


def _conns(net, xref=None, schematic=True, limit=4):
    out = []
    for tr in list(net.each_terminal()):
        d = tr.device()
        if not schematic and xref is not None:
            o = xref.other_device_for(d)
            if o is None:
                continue
            d = o
        t = tr.terminal_def().name
        w = {"G": "gate", "S": "source", "D": "drain", "B": "bulk"}.get(t, t.lower())
        if w == "bulk":
            continue
        pre = "M" if "MOS" in type(d.device_class()).__name__ else ""
        out.append("%s of %s%s" % (w, pre, d.expanded_name()))
    out = sorted(set(out))
    return ", ".join(out[:limit]) + (", ..." if len(out) > limit else "") if out else "no device"


def _labels(gds, cell):
    """[(text, layer, datatype, x_um, y_um)] of every text under the cell."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                p = sh.text.transformed(it.trans()).trans.disp
                out.append((sh.text_string, info.layer, info.datatype, p.x * ly.dbu, p.y * ly.dbu))
            it.next()
    return out


def _where_label(labels, name):
    for t, l, d, x, y in labels:
        if t.lower() == name.lower():
            return "%d/%d text at (%.3f, %.3f) um" % (l, d, x, y)
    return "no text found"


def layout_facts(lvsdb, gds, cell, cdl):
    """{'shorts': [...], 'wrong_net_labels': [...]} from the kit's LVS database."""
    facts = {"shorts": [], "wrong_net_labels": []}
    if not lvsdb or not os.path.isfile(lvsdb):
        return facts
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    xref = lvs.xref()
    lay = lvs.netlist().circuit_by_name(cell) or next(iter(lvs.netlist().each_circuit_top_down()), None)
    sch = lvs.reference.circuit_by_name(cell) or next(iter(lvs.reference.each_circuit_top_down()), None)
    if lay is None or sch is None:
        return facts
    ports, dirs = _schematic_pins(cdl, cell)
    canon = {p.lower(): p for p in ports}
    labels = None
    for pin in list(lay.each_pin()):
        net = lay.net_for_pin(pin.id())
        names = [n for n in (x.strip() for x in pin.name().split(",")) if n]
        known = [canon[n.lower()] for n in names if n.lower() in canon]
        if len(set(known)) >= 2:
            labels = labels if labels is not None else _labels(gds, cell)
            sup = [n for n in known if _is_supply(n, dirs)]
            both = len(sup) == len(known)
            where = short_where(gds, cell, known, labels, dirs)
            words = " and ".join(known)
            msg = coded("APS-LVS-001" if both else "APS-LVS-002",
                        "Short: %s are shorted - the layout joins them into one net (labels: %s). %s "
                        "Every pin message below follows from this short; fix it first."
                        % (words, "; ".join("%s %s" % (n, _where_label(labels, n)) for n in known), where["words"]))
            facts["shorts"].append({"pins": known, "layout_pin": pin.name(), "supplies": both,
                                    "where": where, "message": msg})
            continue
        if len(names) != 1 or names[0].lower() not in canon or net is None:
            continue
        other = xref.other_net_for(net)
        if other is None or other.expanded_name().lower() == names[0].lower():
            continue
        label = canon[names[0].lower()]
        called = other.expanded_name()
        labels = labels if labels is not None else _labels(gds, cell)
        right = sch.net_by_name(label) or next((n for n in sch.each_net() if n.name.lower() == label.lower()), None)
        right_lay = xref.other_net_for(right) if right is not None else None
        msg = ("Pin: the label %s (%s) sits on the net the schematic calls %s (%s), not on net %s. "
               % (label, _where_label(labels, label), called, _conns(other), label))
        carries = None
        if right is not None:
            rname = right_lay.expanded_name() if right_lay is not None else None
            carries = [canon[n.strip().lower()] for n in (rname or "").split(",") if n.strip().lower() in canon]
            if right_lay is None:
                there = "the comparer found no layout net for it"
            elif carries:
                there = "in the layout that is the net that carries the label %s" % " and ".join(carries)
            else:
                there = "in the layout that is net %s, which carries no label" % rname
            msg += ("Net %s is %s; %s. Move the text %s onto %s's metal (keep %s unlabelled, or label it %s if it "
                    "is a pin)." % (label, _conns(right), there, label, label, called, called))
        facts["wrong_net_labels"].append({"label": label, "on_schematic_net": called,
                                          "layout_net": net.expanded_name(), "right_net_carries": carries or [],
                                          "right_layout_net": right_lay.expanded_name() if right is not None
                                          and right_lay is not None else None,
                                          "message": coded("APS-LVS-010", msg)})
    _join_swapped_labels(facts, labels, ports)
    facts["pin_nets"] = []          # a schematic pin's net as the layout has it (its label missing or elsewhere)
    for p in ports:
        sn = sch.net_by_name(p)
        ln = xref.other_net_for(sn) if sn is not None else None
        if ln is not None and ln.expanded_name().lower() != p.lower():
            facts["pin_nets"].append({"pin": p, "layout_net": ln.expanded_name()})
    facts["shorts"].sort(key=lambda s: not s["supplies"])
    return facts


def named_nets(facts, messages=()):
    """{layout net name: what the report says of it} for the picture: the nets whose labels
    are wrong or missing, shorted pins' nets, and every layout net a message names
    ("net X (schematic) / $5 (layout)", "layout net VDD")."""
    out = {}
    for m in messages:
        for name in re.findall(r"/ (\S+) \(layout\)", m) + re.findall(r"layout net (\$?[\w.\[\]<>]+)", m):
            out.setdefault(name, "layout net %s, named in the LVS messages" % name)
    for w in facts.get("wrong_net_labels", []):
        out[w["layout_net"]] = "layout net %s: label %s, the schematic's net %s" % (
            w["layout_net"], w["label"], w["on_schematic_net"])
        if w.get("right_layout_net") and w["right_layout_net"] not in out:
            out[w["right_layout_net"]] = "layout net %s: the schematic's net %s" % (w["right_layout_net"], w["label"])
    for s in facts.get("shorts", []):
        out[s["layout_pin"]] = "layout net %s: pins %s shorted" % (s["layout_pin"], " and ".join(s["pins"]))
    for p in facts.get("pin_nets", []):
        out.setdefault(p["layout_net"], "layout net %s: the schematic's net %s (pin %s)" % (
            p["layout_net"], p["pin"], p["pin"]))
    return out


def named_devices(messages):
    """[(schematic name, layout name, x, y)] of the layout devices the messages place
    ("device MP2 (sg13_lv_pmos; layout device $11 at (3.120, 4.590) um)"), for the picture."""
    out = []
    for m in messages:
        for d, lay, x, y in re.findall(r"device (\S+) \([^;]*; layout device (\S+) at \((-?[\d.]+), (-?[\d.]+)\) um\)",
                                       m):
            out.append((d, lay, float(x), float(y)))
    return out


def _join_swapped_labels(facts, labels, ports):
    """Two labels each on the other's net (A on the net the schematic calls X and X on A's)
    are one fault, said once: the labels are swapped."""
    w = facts["wrong_net_labels"]
    by = {x["label"]: x for x in w}
    done = set()
    out = []
    for x in w:
        y = by.get(x["on_schematic_net"])
        if x["label"] in done:
            continue
        if y is not None and y is not x and y["on_schematic_net"] == x["label"]:
            a, b = sorted((x["label"], y["label"]), key=lambda n: ports.index(n) if n in ports else len(ports))
            msg = coded("APS-LVS-011", "Pin: the labels %s and %s are swapped - the text %s (%s) sits on the net the "
                        "schematic calls %s, and the text %s (%s) on the net it calls %s. Exchange the two texts "
                        "(or the wires they sit on)." % (a, b, a, _where_label(labels or [], a), b, b,
                                                         _where_label(labels or [], b), a))
            out.append(dict(x, swapped_with=y["label"], message=msg))
            done.update((a, b))
            continue
        out.append(x)
    facts["wrong_net_labels"] = out


def short_where(gds, cell, names, labels, dirs):
    """Where pins `names` join: with the metal stack, contacts and diffusion alone (no
    substrate, no wells), are they still one net? If not, the join is through the
    substrate or a well: name each supply's diffusion that sits on the wrong side (P+ of a
    supply that is not ground outside every NWell, in the p-substrate; N+ of ground inside
    an NWell)."""
    import klayout.db as db
    L = kit_layers()
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    dbu = ly.dbu

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def reg(name):
        k = L.get(name + ".drawing")
        li = ly.find_layer(*k) if k else None
        return l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
             "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    activ, gate, nwell = reg("Activ"), reg("GatPoly"), reg("NWell")
    psd, nsd, cont = reg("pSD"), reg("nSD"), reg("Cont")
    diff = activ - gate
    l2n.register(diff, "diff")
    regs = {n: reg(n) for n in stack}
    for r in [diff, gate, cont] + list(regs.values()):
        l2n.connect(r)
    l2n.connect(cont, diff)
    l2n.connect(cont, gate)
    l2n.connect(cont, regs["Metal1"])
    for a, b in zip(stack, stack[1:]):
        l2n.connect(regs[a], regs[b])
    l2n.extract_netlist()
    by_num = {}
    for n in stack:
        k = L.get(n + ".drawing")
        if k:
            by_num[k[0]] = n
    nets = {}
    for name in names:
        for t, l, d, x, y in labels:
            if t.lower() == name.lower() and l in by_num:
                net = l2n.probe_net(regs[by_num[l]], db.DPoint(x, y))
                if net is not None:
                    nets[name] = net
                    break
    out = {"through": None, "spots": [], "words": ""}
    ids = {n: nets[n].cluster_id for n in nets}
    if len(ids) == len(names) and len(set(ids.values())) == 1:
        out["through"] = "wires"
        out["words"] = ("The labels are joined through metal, contacts and diffusion themselves (not through "
                        "a well or the substrate): look for metal of one touching the other between the labels.")
        return out
    spots = []
    for name, net in nets.items():
        d = l2n.shapes_of_net(net, diff, True)
        if _is_ground(name):
            bad = (d & nsd).merged() & nwell
            why = "N+ diffusion of %s inside an NWell (ties the well to %s)" % (name, name)
        else:
            bad = ((d & psd).merged() - nwell).merged()
            why = ("P+ diffusion of %s outside every NWell, in the p-substrate (which the substrate taps "
                   "tie to ground)" % name)
        for p in list(bad.each())[:3]:
            b = p.bbox()
            spots.append({"net": name, "box_um": [round(b.left * dbu, 3), round(b.bottom * dbu, 3),
                                                  round(b.right * dbu, 3), round(b.top * dbu, 3)], "why": why})
    out["spots"] = spots
    if spots:
        out["through"] = "substrate or well"
        out["words"] = "Where: " + "; ".join(
            "%s at (%.3f, %.3f)-(%.3f, %.3f) um" % ((s["why"],) + tuple(s["box_um"])) for s in spots) + \
            (" - is the NWell around it missing or too small?" if any(not _is_ground(s["net"]) for s in spots)
             else "")
    else:
        out["through"] = "substrate or well"
        out["words"] = ("Their wires are separate; the join is through a well or the substrate (check the NWells "
                        "and the taps).")
    return out
