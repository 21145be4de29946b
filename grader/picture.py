"""The layout picture a student acts on (layout.png beside report.md).

KLayout draws the layers with the kit's own colours and stipples (flow/klayout/snapshot.py,
texts off), zoomed to the cell's devices and to whatever the report points at; matplotlib
then adds what KLayout's image lacks: axes in um and a scale bar, a legend of the kit's
layers in view, the pin names, every DRC marker of the report database drawn and numbered
as the report lists its rules, and for an LVS failure the layout nets the report names,
highlighted in colour. Without matplotlib the plain KLayout picture is kept and the report
says why.

Marker numbers: the DRC stage lists rules in one order (`number` in its details); marker
"3" is an item of the third rule in that list. The same items are in the report database
(.lyrdb) the student opens in KLayout's marker browser."""
import json
import os
import subprocess

from . import paths

MARGIN_UM = 1.5            # around the devices and the markers
MIN_MARK_UM = 0.5          # a marker drawn at least this big, so a 0.07 um notch is seen
NET_COLOURS = ("#ff00ff", "#ffa500", "#00e5ff", "#ffff00", "#7cfc00", "#ff4040")
DEVICE_LAYERS = ((1, 0), (5, 0))     # Activ, GatPoly: where the devices are (kit numbers, flow/kit.py names)


def _kit_layer(name):
    from flow import kit
    return tuple(kit.description()["layers"][name])


def drc_markers(lyrdbs, rule_order):
    """[{number, rule, box_um}] of every item in the report databases, numbered by the rule's
    place in rule_order (the DRC stage's list); items of rules not in it get the next numbers."""
    import klayout.db  # noqa: F401  (the geometry classes that rdb values return)
    import klayout.rdb as rdb
    out = []
    order = list(rule_order)
    for path in lyrdbs:
        if not path or not os.path.isfile(path):
            continue
        db = rdb.ReportDatabase("drc")
        db.load(path)
        for it in db.each_item():
            rule = db.category_by_id(it.category_id()).name().strip("'")
            if rule not in order:
                order.append(rule)
            for v in it.each_value():
                g = None
                if v.is_box():
                    g = v.box()
                elif v.is_polygon():
                    g = v.polygon().bbox()
                elif v.is_edge_pair():
                    g = v.edge_pair().bbox()
                elif v.is_edge():
                    g = v.edge().bbox()
                if g is not None:
                    out.append({"number": order.index(rule) + 1, "rule": rule,
                                "box_um": [g.left, g.bottom, g.right, g.top]})
    return out


def net_shapes(lvsdb, cell, names):
    """{net name: [[x0, y0, x1, y1] um boxes of its polygons]} for the layout nets named,
    from the kit's LVS database (every conducting layer the kit's deck extracted)."""
    import klayout.db as db
    if not lvsdb or not os.path.isfile(lvsdb) or not names:
        return {}
    lvs = db.LayoutVsSchematic()
    lvs.read(lvsdb)
    circ = lvs.netlist().circuit_by_name(cell) or next(iter(lvs.netlist().each_circuit_top_down()), None)
    if circ is None:
        return {}
    dbu = lvs.internal_layout().dbu
    out = {}
    for name in names:
        net = circ.net_by_name(name)
        if net is None:
            continue
        polys = []
        for ln in lvs.layer_names():
            reg = lvs.shapes_of_net(net, lvs.layer_by_name(ln), True)
            for p in reg.merged().each():
                polys.append([[pt.x * dbu, pt.y * dbu] for pt in p.each_point_hull()])
        if polys:
            out[name] = polys
    return out


def _labels(ly, top):
    """[(text, x, y)] um of the texts of the top cell (its pins); of the whole hierarchy when
    the top cell itself has none."""
    def collect(rec):
        out = []
        for li in ly.layer_indexes():
            it = top.begin_shapes_rec(li) if rec else None
            if rec:
                while not it.at_end():
                    sh = it.shape()
                    if sh.is_text():
                        p = sh.text.transformed(it.trans()).trans.disp
                        out.append((sh.text_string, p.x * ly.dbu, p.y * ly.dbu))
                    it.next()
            else:
                for sh in top.shapes(li).each():
                    if sh.is_text():
                        p = sh.text.trans.disp
                        out.append((sh.text_string, p.x * ly.dbu, p.y * ly.dbu))
        return out
    return collect(False) or collect(True)


def view_box(gds, cell, markers, nets, keep_in_view=(), box_um=None):
    """The box to show (um): the devices (Activ, GatPoly), the markers and the nets the report
    names, with a margin, inside the cell's extent. A cell without devices: the whole cell."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    full = top.dbbox()
    b = db.DBox()
    for ld in DEVICE_LAYERS:
        li = ly.find_layer(*ld)
        if li is not None:
            b += top.dbbox_per_layer(li)
    for m in markers:
        b += db.DBox(*m["box_um"])
    for polys in nets.values():
        for p in polys:
            for x, y in p:
                b += db.DPoint(x, y)
    labels = _labels(ly, top)
    if box_um:             # the caller knows where the student's part is (lab 6: the slices above the pads)
        b = db.DBox(*box_um)
    for t, x, y in labels:
        if t in keep_in_view:
            b += db.DPoint(x, y)
    if b.empty():
        b = full
    b = b.enlarged(db.DVector(MARGIN_UM, MARGIN_UM)) & full.enlarged(db.DVector(0.5, 0.5))
    # not thinner than 1:4 either way, so the picture stays readable
    if b.height() < b.width() / 4:
        c = b.center()
        b = db.DBox(b.left, c.y - b.width() / 8, b.right, c.y + b.width() / 8)
    if b.width() < b.height() / 4:
        c = b.center()
        b = db.DBox(c.x - b.height() / 8, b.bottom, c.x + b.height() / 8, b.top)
    return [b.left, b.bottom, b.right, b.top], [full.left, full.bottom, full.right, full.top], labels


def _klayout(gds, cell, png, box, info, timeout, width):
    cmd = ["klayout", "-zz", "-r", os.path.join(paths.REPO, "flow", "klayout", "snapshot.py"),
           "-rd", "gds=" + gds, "-rd", "png=" + png, "-rd", "cell=" + cell, "-rd", "width=%d" % width,
           "-rd", "texts=0", "-rd", "info=" + info, "-rd", "box=%.4f,%.4f,%.4f,%.4f" % tuple(box),
           "-rd", "lyp=" + paths.kit_lyp()]
    env = dict(os.environ)
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        return "KLayout snapshot timed out after %d s" % timeout
    except OSError as e:
        return "cannot run klayout: %s" % e
    if p.returncode != 0 or not os.path.isfile(png) or not os.path.isfile(info):
        return "KLayout snapshot failed (exit %d): %s" % (p.returncode, (p.stderr or p.stdout).strip()[-300:])
    return None


def _scale_len(width_um):
    """A round length near a fifth of the view."""
    for v in (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1000):
        if v >= width_um / 6:
            return v
    return 1000


def layout_picture(gds, cell, png, timeout=120, markers=(), nets=None, title="", keep_in_view=(), net_words=None,
                   box_um=None):
    """Writes png. markers: drc_markers(); nets: {name: polygons} (net_shapes); keep_in_view:
    pin names whose labels the view must hold (the signal pins; a supply's rail is seen
    anyway and is named at the edge of the view); net_words: {net: what the report says of
    it}, for the legend. Returns
    (None or why there is no picture, facts for grade.json: box, layers, markers and nets drawn)."""
    nets = nets or {}
    os.makedirs(os.path.dirname(png), exist_ok=True)
    box, full, labels = view_box(gds, cell, markers, nets, keep_in_view, box_um)
    raw = png + ".klayout.png"
    info = png + ".info.json"
    width = 1400
    err = _klayout(gds, cell, raw, box, info, timeout, width)
    if err:
        return err, {}
    with open(info) as f:
        shown = json.load(f)
    os.remove(info)
    facts = {"box_um": [round(v, 3) for v in shown["box_um"]], "cell_bbox_um": [round(v, 3) for v in full],
             "layers": [x["name"] for x in shown["layers"]], "markers": len(markers),
             "marked": sorted({"(%d) %s" % (m["number"], m["rule"]) for m in markers}),
             "nets": [(net_words or {}).get(n, "net " + n) for n in sorted(nets)]}
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from matplotlib.patches import Patch, Polygon, Rectangle
    except ImportError:
        os.replace(raw, png)
        facts["plain"] = "no legend, scale or markers: matplotlib is not installed (Debian python3-matplotlib)"
        return None, facts
    x0, y0, x1, y1 = shown["box_um"]
    img = plt.imread(raw)
    aspect = shown["height_px"] / shown["width_px"]
    fig_w = 14.0
    fig = plt.figure(figsize=(fig_w, fig_w * 0.72 * aspect + 1.4))
    ax = fig.add_axes([0.05, 0.08, 0.72, 0.84])
    ax.imshow(img, extent=(x0, x1, y0, y1), origin="upper", interpolation="nearest")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(title or cell, fontsize=11)
    # the nets the LVS report names: their shapes in colour, the name beside them
    net_handles = []
    for i, (name, polys) in enumerate(sorted(nets.items())):
        col = NET_COLOURS[i % len(NET_COLOURS)]
        for p in polys:
            ax.add_patch(Polygon(p, closed=True, facecolor=col, alpha=0.45, edgecolor=col, lw=1.2))
        px, py = max(polys, key=lambda p: len(p))[0]
        ax.annotate("net %s" % name, (px, py), fontsize=11, color="black", weight="bold",
                    bbox=dict(boxstyle="round", fc=col, alpha=0.9))
        net_handles.append(Patch(facecolor=col, alpha=0.6, label="LVS: " + (net_words or {}).get(name, "net " + name)))
    # the pins: their names, large, where their labels are
    for t, x, y in labels:
        if x0 <= x <= x1 and y0 <= y <= y1:
            ax.plot([x], [y], marker="x", color="white", ms=7, mew=2)
            ax.annotate(t, (x, y), xytext=(6, 6), textcoords="offset points", fontsize=12, weight="bold",
                        color="black", bbox=dict(boxstyle="round", fc="white", alpha=0.85))
    # supply pins whose labels lie left or right of the view: named at the edge, at their height
    for t, x, y in labels:
        if y0 <= y <= y1 and not (x0 <= x <= x1):
            left = x < x0
            ax.annotate(("< %s" if left else "%s >") % t, (x0 if left else x1, y), xytext=(4 if left else -4, 0),
                        textcoords="offset points", ha="left" if left else "right", va="center", fontsize=11,
                        weight="bold", color="black", bbox=dict(boxstyle="round", fc="white", alpha=0.85))
    outside = sorted({t for t, x, y in labels if not (y0 <= y <= y1)})
    # every DRC marker: a red frame (at least MIN_MARK_UM) and its rule's number; numbers of
    # markers at one place are set side by side, not on top of each other
    placed = []
    near = (x1 - x0) / 40
    least = max(MIN_MARK_UM, (x1 - x0) / 100)     # a marker stays visible in a wide view
    for m in markers:
        a, b, c, d = m["box_um"]
        cx, cy = (a + c) / 2, (b + d) / 2
        w, h = max(c - a, least), max(d - b, least)
        ax.add_patch(Rectangle((cx - w / 2, cy - h / 2), w, h, fill=False, edgecolor="red", lw=2.2))
        at = (cx + w / 2, cy + h / 2)
        k = sum(1 for p in placed if abs(p[0] - at[0]) < near * 4 and abs(p[1] - at[1]) < near)
        placed.append(at)
        ax.annotate(str(m["number"]), at, xytext=(4 + 26 * k, 4), textcoords="offset points", fontsize=12,
                    weight="bold", color="white", bbox=dict(boxstyle="circle", fc="red", ec="white"))
    # scale bar, bottom right
    s = _scale_len(x1 - x0)
    bx, by = x1 - (x1 - x0) * 0.05 - s, y0 + (y1 - y0) * 0.04
    ax.add_patch(Rectangle((bx, by), s, (y1 - y0) * 0.012, color="white", ec="black", lw=1))
    ax.text(bx + s / 2, by + (y1 - y0) * 0.025, "%g um" % s, ha="center", va="bottom", fontsize=11,
            weight="bold", color="black", bbox=dict(boxstyle="round", fc="white", alpha=0.85))
    # legend: the kit's layers in view, then markers and nets
    handles = [Patch(facecolor=x["fill"], edgecolor=x["frame"], label=x["name"]) for x in shown["layers"]]
    if markers:
        rules = {}
        for m in markers:
            rules.setdefault(m["number"], [m["rule"], 0])[1] += 1
        handles += [Patch(facecolor="none", edgecolor="red", lw=2,
                          label="(%d) %s%s x%d" % (n, "" if r.startswith(("LVS", "APS-")) else "DRC ", r, c))
                    for n, (r, c) in sorted(rules.items())]
    handles += net_handles
    fig.legend(handles=handles, loc="upper left", bbox_to_anchor=(0.785, 0.92), fontsize=9, frameon=True,
               title="kit layers (sg13g2.lyp)", title_fontsize=9)
    note = "view %.2f x %.2f um of the cell's %.2f x %.2f um" % (x1 - x0, y1 - y0, full[2] - full[0], full[3] - full[1])
    if outside:
        note += "; pins outside this view: " + ", ".join(outside)
    fig.text(0.05, 0.015, note, fontsize=9)
    tmp = png + ".tmp.png"
    fig.savefig(tmp, dpi=100, bbox_inches="tight", pad_inches=0.2)
    plt.close(fig)
    os.replace(tmp, png)
    os.remove(raw)
    return None, facts
