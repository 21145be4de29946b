"""The DRC stage's abutment check: can the student's slice sit in a row of slices at the
pad pitch, rails continuing across every shared edge? (A row cell: see prepare_row below.)

Three parts, all data from the slice template (templates/slice80.tmpl, grading.json
`abutment` {template, count}):
  1. width: the cell's bounding box must be exactly the template width W (the pad pitch);
     a cell of another width cannot sit on the pitch (copies would overlap or leave gaps),
     and the array is then not built;
  2. rails: every template rail (`rail NAME LAYER rows R1 R2`) must cover its band
     (y = R1*grid .. R2*grid) at the left and at the right edge of the bounding box, so it
     continues into the neighbour;
  3. array DRC: `count` copies of the cell placed at x = 0, W, 2W, ... (built here with
     klayout.db into the work dir) are checked by the same kit DRC as the cell alone
     (the stage runs both at once); violations of the array that are not copies of the
     single cell's violations are abutment faults, located against the nearest shared edge.
     When the cell alone is clean every violation of the row is an abutment fault; when it
     is not, a row violation of the same rule whose box equals, lies inside or holds one of
     the cell's own (moved to a copy) counts as the cell's own.
"""
import json
import math
import os
import re
import xml.etree.ElementTree as ET

from flow import kit
from .. import paths, slice_template
from ..errors import ToolError, coded

_NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_PAIR = re.compile(r"(%s),(%s)" % (_NUM, _NUM))
EDGE_PROBE_UM = 0.005         # the kit grid: the strip at each edge a rail must cover
KIT_DBU_UM = 0.001
STRAY_UM = 1.0                # a shape this far outside the slice frame is named as a likely cause
MAX_RULES_LISTED = 8


def _um(v):
    return round(v, 4)


def prepare(gds, cell, work, cfg):
    """Width and rail checks on the cell; builds the array GDS when the width is right.
    Returns a dict (JSON-ready) with 'faults' (messages) and 'array_gds'/'array_cell'
    (None when the array cannot be built). A row template: prepare_row."""
    import klayout.db as db
    t = slice_template.read(cfg["template"])
    if t["kind"] == "row":
        return prepare_row(gds, cell, work, cfg, t)
    n = int(cfg["count"])
    W = t["width"]
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # the input stage read it already: a crash here is the tool's
        raise ToolError("abutment check: klayout.db cannot read %s: %s" % (gds, e))
    top = ly.cell(cell)
    dbu = ly.dbu
    bb = top.bbox()
    dbb = bb.to_dtype(dbu)
    out = {"template": slice_template.path_of(cfg["template"]), "template_name": t["name"],
           "width_um": W, "count": n, "cell_bbox_um": [_um(dbb.left), _um(dbb.bottom), _um(dbb.right), _um(dbb.top)],
           "cell_width_um": _um(dbb.width()), "width_ok": None, "rails": [], "faults": [],
           "array_gds": None, "array_cell": None, "array_only": [], "passed": None}
    tmpl = os.path.relpath(out["template"], os.path.dirname(os.path.dirname(os.path.dirname(
        os.path.abspath(__file__)))))
    Wd = int(round(W / dbu))
    out["width_ok"] = bb.width() == Wd
    if not out["width_ok"]:
        diff = dbb.width() - W
        out["faults"].append(coded("APS-ABT-001",
            "width: your cell's bounding box is %.3f um wide (x %.3f to %.3f um), the slice must be exactly "
            "%.3f um (%s: width, the pad pitch); side by side at that pitch its copies would %s by %.3f um, "
            "so it cannot abut (the row of %d copies was not checked)"
            % (dbb.width(), dbb.left, dbb.right, W, tmpl, "overlap" if diff > 0 else "leave gaps", abs(diff), n)))
        out["faults"].extend(_likely_causes(ly, top, t, out))
    elif bb.left != 0:
        d = dbb.left
        out["origin_ok"] = False
        out["faults"].append(coded("APS-ABT-004",
            "origin: your slice's bounding box starts at x = %.3f um, not at x = 0 (%s: the slice's origin is its "
            "lower left corner). Slices are placed at x = 0, %g, %g, ... um, so beside another lab's slice or the "
            "pad frame yours %s by %.3f um, and its pins and rails are %.3f um %s of where the LEF "
            "(views/lef/) says. Move every shape by %.3f um in x."
            % (d, tmpl, W, 2 * W, "overlaps its right neighbour" if d > 0 else
               "overlaps its left neighbour", abs(d), abs(d), "right" if d > 0 else "left", -d)))
    else:
        out["origin_ok"] = True
    probe = max(1, int(round(EDGE_PROBE_UM / dbu)))
    for r in (t["rails"] if out["width_ok"] else []):   # edges of a wrong-width box say nothing more
        li = ly.find_layer(*r["gds_layer"])
        reg = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        y1, y2 = int(round(r["y_um"][0] / dbu)), int(round(r["y_um"][1] / dbu))
        row = reg & db.Region(db.Box(bb.left, y1, bb.right, y2))
        rec = {"rail": r["rail"], "layer": r["layer"], "y_um": r["y_um"]}
        for side, x0, x1 in (("left", bb.left, bb.left + probe), ("right", bb.right - probe, bb.right)):
            strip = db.Region(db.Box(x0, y1, x1, y2))
            missing = strip - reg
            ok = missing.is_empty()
            rec[side] = ok
            if ok:
                continue
            what = "rail %s on %s does not continue across the %s edge (its band y %.3f-%.3f um, %s)" % (
                r["rail"], r["layer"], side, r["y_um"][0], r["y_um"][1], tmpl)
            if row.is_empty():
                why = "there is no %s in that band at all" % r["layer"]
            elif (strip & reg).is_empty():
                if side == "right":
                    end = max(p.bbox().right for p in row.each())
                    why = "it ends %.3f um before the edge (x = %.3f um, edge x = %.3f um)" % (
                        (bb.right - end) * dbu, end * dbu, dbb.right)
                else:
                    end = min(p.bbox().left for p in row.each())
                    why = "it starts %.3f um after the edge (x = %.3f um, edge x = %.3f um)" % (
                        (end - bb.left) * dbu, end * dbu, dbb.left)
                rec[side + "_gap_um"] = _um(abs(end - (bb.right if side == "right" else bb.left)) * dbu)
            else:
                mb = missing.bbox().to_dtype(dbu)
                why = "at the edge it leaves y %.3f-%.3f um uncovered" % (mb.bottom, mb.top)
            out["faults"].append(coded("APS-ABT-005", "%s: %s; in a row of slices the %s supply is open there"
                                       % (what, why, r["rail"])))
        out["rails"].append(rec)
    if out["width_ok"]:
        name = "%s_abut%d" % (cell, n)
        k = 1
        while ly.has_cell(name):
            k += 1
            name = "%s_abut%d_%d" % (cell, n, k)
        arr = ly.create_cell(name)
        for i in range(n):
            arr.insert(db.CellInstArray(top.cell_index(), db.Trans(i * Wd, 0)))
        os.makedirs(work, exist_ok=True)
        path = os.path.join(work, "%s.gds" % name)
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.gds2_write_timestamps = False
        ly.write(path, opt)
        out["array_gds"], out["array_cell"] = path, name
        out["shared_edges_x_um"] = [_um(dbb.left + k * W) for k in range(1, n)]
    return out


def _likely_causes(ly, top, t, out):
    """For a cell of the wrong width: a scaled layout (another database unit, or a scale
    on writing) or a stray shape far outside the slice frame. Returns coded messages."""
    import klayout.db as db
    dbu = ly.dbu
    W, H = t["width"], t["height"]
    dbb = top.dbbox()
    msgs = []
    fw, fh = dbb.width() / W, dbb.height() / H
    out["scale_w"], out["scale_h"] = round(fw, 4), round(fh, 4)
    if abs(fw - fh) <= 0.02 * max(fw, fh) and abs(fw - 1) > 0.02:
        why = ("the file's database unit is %g um where the kit's is %g um, so every coordinate came out %g times "
               "too %s: write the GDS with database unit 0.001 um and scale factor 1 (see the 'database unit' and "
               "'scaling factor' fields of your tool's GDS export)" % (dbu, KIT_DBU_UM, dbu / KIT_DBU_UM if
                                                                  dbu > KIT_DBU_UM else KIT_DBU_UM / dbu,
                                                                  "large" if dbu > KIT_DBU_UM else "small")
               if abs(dbu - KIT_DBU_UM) > 1e-12 else
               "the database unit is the kit's, so the shapes themselves were scaled (a magnification when "
               "copying or writing, or a drawing in the wrong unit)")
        out["likely_cause"] = "scaled"
        msgs.append(coded("APS-ABT-002", "likely cause: the whole layout is scaled by %.3g (%.3f x %.3f um where a "
                          "slice is %g x %g um): %s" % (fw, dbb.width(), dbb.height(), W, H, why)))
        return msgs
    frame = db.DBox(0, 0, W, H)
    far = db.DBox(-STRAY_UM, -STRAY_UM, W + STRAY_UM, H + STRAY_UM)
    strays = []
    for li in ly.layer_indexes():
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if not sh.is_text():
                b = sh.dbbox().transformed(it.dtrans())
                if not far.contains(b.p1) or not far.contains(b.p2):
                    strays.append((ly.get_info(li), b))
            it.next()
    if strays:
        inner = db.DBox()
        for li in ly.layer_indexes():
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                b = sh.dbbox().transformed(it.dtrans())
                if not sh.is_text() and far.contains(b.p1) and far.contains(b.p2):
                    inner += b
                it.next()
        out["likely_cause"] = "stray shape"
        out["stray_shapes"] = [{"layer": "%d/%d" % (i.layer, i.datatype),
                                "box_um": [_um(b.left), _um(b.bottom), _um(b.right), _um(b.top)]}
                               for i, b in strays[:10]]
        for info, b in strays[:3]:
            dist = max(frame.left - b.right, b.left - frame.right, frame.bottom - b.top, b.bottom - frame.top, 0)
            msgs.append(coded("APS-ABT-003", "likely cause: a stray shape on layer %d/%d at (%.3f, %.3f)-(%.3f, %.3f) "
                              "um, %.3f um outside the slice frame (0, 0)-(%g, %g) um; without the %d shape(s) out "
                              "there your cell is %.3f x %.3f um. Delete it (or move it into the slice)."
                              % (info.layer, info.datatype, b.left, b.bottom, b.right, b.top, dist, W, H,
                                 len(strays), inner.width(), inner.height())))
    return msgs


def _items(lyrdb_paths):
    """Every item of the kit's report(s): (rule, bbox um (x1, y1, x2, y2) or None), and the rule descriptions."""
    items, descr = [], {}
    for p in lyrdb_paths:
        try:
            root = ET.parse(p).getroot()
        except ET.ParseError as e:
            raise ToolError("cannot parse DRC report %s: %s" % (p, e))

        def walk(node, prefix):
            for c in node.findall("category"):
                full = prefix + (c.findtext("name") or "").strip()
                descr[full] = (c.findtext("description") or "").strip()
                sub = c.find("categories")
                if sub is not None:
                    walk(sub, full + ".")
        if root.find("categories") is not None:
            walk(root.find("categories"), "")
        its = root.find("items")
        for it in (its.findall("item") if its is not None else []):
            rule = (it.findtext("category") or "").strip().replace("'", "")
            vals = it.find("values")
            v = vals.find("value") if vals is not None else None
            pts = [(float(a), float(b)) for a, b in _PAIR.findall(v.text or "")] if v is not None else []
            box = None
            if pts:
                xs, ys = [q[0] for q in pts], [q[1] for q in pts]
                box = (min(xs), min(ys), max(xs), max(ys))
            items.append((rule, box))
    return items, descr


def _inside(a, b, tol=0.0015):
    """Box a within box b (um)."""
    return a[0] >= b[0] - tol and a[1] >= b[1] - tol and a[2] <= b[2] + tol and a[3] <= b[3] + tol


def _copy_of_single(rule, box, singles, W, n):
    """Is this array item one of the cell's own violations, seen in some copy? The same
    rule, and its box equal to, inside, or around one of the cell's boxes moved to a
    copy: the kit reports merged-layer rules (TGO.d, ...) as the whole merged polygon,
    which in the row spans several copies."""
    for r, b in singles:
        if r != rule or b is None:
            continue
        for i in range(n):
            m = (b[0] + i * W, b[1], b[2] + i * W, b[3])
            if _inside(box, m) or _inside(m, box):
                return True
    return False


def compare(prep, single, array):
    """The array's violations that are not copies of the single cell's: abutment faults,
    grouped by rule, each located against the nearest shared edge. Fills prep."""
    if prep.get("kind") == "row":
        return compare_row(prep, single, array)
    s_items, _ = _items(single["lyrdb"])
    a_items, descr = _items(array["lyrdb"])
    W, n = prep["width_um"], prep["count"]
    left = prep["cell_bbox_um"][0]
    known_rules_noloc = set(r for r, b in s_items if b is None)
    groups = {}
    for rule, box in a_items:
        if box is None:
            if rule in known_rules_noloc:
                continue
        elif _copy_of_single(rule, box, s_items, W, n):
            continue
        g = groups.setdefault(rule, {"rule": rule, "description": descr.get(rule, ""), "count": 0,
                                     "first_at_um": None, "nearest_edge_x_um": None, "from_edge_um": None,
                                     "copy": None, "in_cell_at_um": None})
        g["count"] += 1
        if g["first_at_um"] is None and box is not None:
            x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
            k = min(range(1, n), key=lambda j: abs(x - (left + j * W)))
            ex = left + k * W
            i = min(n - 1, max(0, int(math.floor((x - left) / W))))
            g.update(first_at_um=[_um(x), _um(y)], nearest_edge_x_um=_um(ex), from_edge_um=_um(x - ex),
                     copy=i + 1, in_cell_at_um=[_um(x - i * W), _um(y)])
    prep["array_only"] = sorted(groups.values(), key=lambda g: g["rule"])
    prep["array_total"] = array["total"]
    for g in prep["array_only"][:MAX_RULES_LISTED]:
        what = (" - %s" % g["description"]) if g["description"] else ""
        if g["first_at_um"] is None:
            where = "(no location)"
        else:
            d = g["from_edge_um"]
            side = ("at the shared edge" if abs(d) < 0.0005 else
                    "%.3f um %s of the shared edge x = %.3f um" % (abs(d), "left" if d < 0 else "right",
                                                                   g["nearest_edge_x_um"]))
            if abs(d) < 0.0005:
                side += " x = %.3f um" % g["nearest_edge_x_um"]
            near = abs(d) <= max(2.0, 0.05 * W)
            which = ("away from the shared edges" if not near else
                     "your cell's right edge against the next copy's left edge" if d < 0 else
                     "your cell's left edge against the previous copy's right edge" if d > 0 else
                     "where your cell's right edge meets the next copy's left edge")
            where = ("the first at (%.3f, %.3f) um in the row, %s (%s; in your cell (%.3f, %.3f) um, copy %d)"
                     % (g["first_at_um"][0], g["first_at_um"][1], side, which,
                        g["in_cell_at_um"][0], g["in_cell_at_um"][1], g["copy"]))
        prep["faults"].append(coded("APS-ABT-006", "abutment: rule %s%s: %d violation(s) in the row of %d copies "
                                    "that your cell alone does not have, %s" % (g["rule"], what, g["count"], n, where)))
    if len(prep["array_only"]) > MAX_RULES_LISTED:
        prep["faults"].append("abutment: ... and %d more rule(s); see %s"
                              % (len(prep["array_only"]) - MAX_RULES_LISTED, ", ".join(array["lyrdb"])))
    return prep


# ---------------------------------------------------------------- row cells
# A row cell (templates/row.tmpl, `"abutment": {"template": "row"}`) is not a slice: it
# sits in a standard-cell row on the kit's CoreSite, beside the kit's own cells, in rows
# of both orientations. flow/klayout/row_abutment.py (the same arrangement the row-cell
# tests of `make cells` check) places it four times in a row between kit cells (one copy
# mirrored, so each edge meets a kit cell, its own other edge and its own mirror image),
# under and over full rows of kit cells, once upright and once flipped; that top cell goes
# to the same kit DRC as the cell alone, at the same time. The outline must be the
# prBoundary box at (0, 0), a whole number of sites wide and of rows high.

def prepare_row(gds, cell, work, cfg, t):
    import klayout.db as db
    from flow.klayout import row_abutment
    out = {"kind": "row", "template": slice_template.path_of(cfg["template"]), "template_name": t["name"],
           "neighbours": list(row_abutment.KIT_NEIGHBOURS), "copies": 2 * len(row_abutment.COPIES),
           "site_um": list(kit.site()), "faults": [], "array_gds": None, "array_cell": None,
           "array_only": [], "passed": None}
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # noqa: BLE001  the input stage read it already
        raise ToolError("abutment check: klayout.db cannot read %s: %s" % (gds, e))
    top = ly.cell(cell)
    try:
        box = row_abutment._outline(ly, top)      # noqa: SLF001  the same outline the arrangement uses
    except row_abutment.AbutmentError as e:
        out["faults"].append(coded("APS-ABT-010", "outline: %s; a row cell's outline is its prBoundary box, "
                                   "which the placer abuts (templates/row.tmpl)" % e))
        return out
    out["outline_um"] = [_um(box.left), _um(box.bottom), _um(box.right), _um(box.top)]
    SITE_W_UM = kit.site()[0]  # noqa: N806  the kit's CoreSite width (um)
    sites = box.width() / SITE_W_UM
    out["sites"] = round(sites, 3)
    if abs(sites - round(sites)) > 1e-6:
        out["faults"].append(coded("APS-ABT-011", "outline: %.3f um wide, not a whole number of %.2f um sites "
                                   "(%.3f sites): beside the kit's cells it would leave a gap or overlap"
                                   % (box.width(), SITE_W_UM, sites)))
        return out
    out["wells"] = neighbour_wells(gds, cell, box, out["template"])
    out["faults"].extend(out["wells"]["faults"])
    if cfg.get("lef"):
        out["lef"] = lef_match(gds, cell, cfg["lef"], cfg.get("cdl"))
        out["faults"].extend(out["lef"]["faults"])
    os.makedirs(work, exist_ok=True)
    path = os.path.join(work, "%s_row.gds" % cell)
    try:
        info = row_abutment.build(gds, cell, path, top_name="%s_row" % cell)
    except row_abutment.AbutmentError as e:
        out["faults"].append(coded("APS-ABT-012", "cannot place the cell in a row of the kit's cells: %s" % e))
        return out
    out.update(array_gds=path, array_cell=info["top"], rows=info["rows"], bottom_rail=info["bottom"],
               width_um=_um(info["width_um"]))
    return out


def _band(tmpl):
    """The row frame's nwell_band (beyond B overhang O depth D, um): where a kit neighbour's
    VDD NWell may lie (templates/row.tmpl, the numbers apstep-build keeps its own wells from)."""
    with open(tmpl) as f:
        for ln in f:
            w = ln.split("#", 1)[0].split()
            if w and w[0] == "nwell_band" and len(w) == 7:
                return {"beyond": float(w[2]), "overhang": float(w[4]), "depth": float(w[6])}
    raise ToolError("%s has no line 'nwell_band beyond B overhang O depth D'" % tmpl)


def _kit_rule(name):
    with open(kit.description()["rules_file"]) as f:
        return float(json.load(f)["drc_rules"][name])


def neighbour_wells(gds, cell, box, tmpl):
    """Every NWell of the cell that is not on VDD keeps NW_b1 (the kit's rule value) from where
    a kit neighbour's VDD NWell may lie: the frame's nwell_band along each VDD rail, past both
    side edges, and past a VDD rail on the cell's top or bottom edge. Measured: the kit's own
    DRC of the row arrangement does not flag an IOVDD well 0.9 um from a neighbour's VDD well
    (it flags NW.b only when the wells are 0.2 um apart; why its NW.b1 stays silent is not
    established), so the grader checks it on the cell. A well's net: its ntap (Activ in NWell, no pSD), contacts and metal
    up to Metal3, named by the pin labels. Returns {nw_b1_um, band_um, wells [...], faults}."""
    import klayout.db as db
    from flow.klayout import row_abutment
    b = _band(tmpl)
    nw_b1 = _kit_rule("NW_b1")
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    dbu = ly.dbu
    L = kit.description()["layers"]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def reg(name):
        ld = L.get(name)
        li = ly.find_layer(*ld) if ld else None
        return l2n.make_layer(li, name.replace(".", "_")) if li is not None else l2n.make_layer(name.replace(".", "_"))

    def txt(name):
        ld = L.get(name)
        li = ly.find_layer(*ld) if ld else None
        return l2n.make_text_layer(li, name.replace(".", "_")) if li is not None else None
    nwell, activ, psd, cont = reg("NWell.drawing"), reg("Activ.drawing"), reg("pSD.drawing"), reg("Cont.drawing")
    ntap = (activ & nwell) - psd
    l2n.register(ntap, "ntap")
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    metal = {m: reg(m + ".drawing") for m in stack}
    for r in [nwell, ntap, cont] + list(metal.values()):
        l2n.connect(r)
    l2n.connect(nwell, ntap)
    l2n.connect(ntap, cont)
    l2n.connect(cont, metal["Metal1"])
    for a, c in zip(stack, stack[1:]):
        l2n.connect(metal[a], metal[c])
    for m in ("Metal1", "Metal2", "Metal3"):
        for purpose in ("text", "pin"):
            t = txt("%s.%s" % (m, purpose))
            if t is not None:
                l2n.connect(metal[m], t)
    l2n.extract_netlist()
    W, H = box.width(), box.height()
    row_h = kit.site()[1]              # the kit's CoreSite height: one row
    rows = int(round(H / row_h))
    bottom = row_abutment._bottom_rail_net(ly, top)  # noqa: SLF001  the rail net at y = 0, from its label
    band = db.Region()
    um = lambda v: int(round(v / dbu))  # noqa: E731
    for k in range(rows + 1):
        net = bottom if k % 2 == 0 else ("VDD" if bottom == "VSS" else "VSS")
        if net != "VDD":
            continue
        y = box.bottom + k * row_h
        y0, y1 = max(box.bottom, y - b["depth"]), min(box.top, y + b["depth"])
        for x0, x1 in ((box.left, box.left + b["overhang"]), (box.right - b["overhang"], box.right)):
            band.insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
        if k == 0:                     # the row below: its cells' VDD wells reach `beyond` past this rail
            band.insert(db.Box(um(box.left), um(y), um(box.right), um(y + b["beyond"])))
        if k == rows:
            band.insert(db.Box(um(box.left), um(y - b["beyond"]), um(box.right), um(y)))
    band.merge()
    out = {"nw_b1_um": nw_b1, "band_um": [[round(v * dbu, 3) for v in (p.bbox().left, p.bottom if False else
                                                                        p.bbox().bottom, p.bbox().right,
                                                                        p.bbox().top)] for p in band.each()],
           "wells": [], "faults": []}
    wells = db.Region(top.begin_shapes_rec(ly.find_layer(*L["NWell.drawing"]))).merged() \
        if ly.find_layer(*L["NWell.drawing"]) is not None else db.Region()
    for w in wells.each():
        bb = w.bbox()
        n = l2n.probe_net(nwell, db.Point(bb.center().x, bb.center().y)) if w.inside(bb.center()) else None
        if n is None:
            for pt in w.each_point_hull():
                n = l2n.probe_net(nwell, pt)
                if n is not None:
                    break
        name = n.expanded_name() if n is not None else "?"
        one = db.Region(w)
        pairs = one.separation_check(band, um(nw_b1))
        gap = min((ep.distance() * dbu for ep in pairs.each()), default=None)
        if not (one & band).is_empty():
            gap = 0.0
        rec = {"net": name, "box_um": [round(v * dbu, 3) for v in (bb.left, bb.bottom, bb.right, bb.top)],
               "to_vdd_band_um": None if gap is None else round(gap, 3)}
        out["wells"].append(rec)
        if name == "VDD" or gap is None:
            continue
        out["faults"].append(coded("APS-ABT-014", "NWell on net %s at (%.3f, %.3f)-(%.3f, %.3f) um comes %.3f um from "
                                   "where a kit neighbour's VDD NWell may be (%.2f um past a side edge, %.2f um from "
                                   "a VDD rail: %s nwell_band), below NW.b1 = %.2f um between NWells of different "
                                   "nets. Placed beside a kit cell, the two wells are too close (measured: the kit's "
                                   "DRC of the row arrangement passes such a cell, so the grader checks it). Move "
                                   "the well in, or keep its net's devices further from the side edges."
                                   % (name, *rec["box_um"], gap, b["overhang"], b["depth"],
                                      os.path.relpath(tmpl, paths.REPO), nw_b1)))
    return out


# What of flow/views/check_lef.py a student's cell must meet against the lab's LEF: its frame
# (SIZE, SITE, rails) and its pins, both ways. Not the OBS: that is the lab reference's own
# metal, which a student's layout does not repeat.
LEF_CHECKS = ("macro:", "rails:", "pins:")


def lef_match(gds, cell, lef, cdl=None):
    """Does the cell match the lab's LEF abstract (what a placer and router are told of it)?
    Returns {lef, checks [{check, passed, detail}], faults [coded messages]}."""
    from flow.views import check_lef
    out = {"lef": os.path.relpath(lef, paths.REPO), "checks": [], "faults": []}
    try:
        res = check_lef.check(lef, gds, cell, use_openroad=False)
    except Exception as e:  # noqa: BLE001  a LEF that cannot be read is the lab's fault, said so
        raise ToolError("the lab's LEF %s cannot be checked against %s: %s" % (lef, gds, e))
    def in_um(text):      # check_lef names a pin rect as ('X', 'Metal1', x0, y0, x1, y1) in nm
        return re.sub(r"\('([^']*)', '([^']*)', (-?\d+), (-?\d+), (-?\d+), (-?\d+)\)",
                      lambda m: "%s on %s at (%.3f, %.3f)-(%.3f, %.3f) um" % (
                          m.group(1), m.group(2), *(int(m.group(k)) / 1000.0 for k in range(3, 7))), text)
    for name, ok, detail in (r[:3] for r in res):
        if not name.startswith(LEF_CHECKS):
            continue
        detail = in_um(str(detail))
        out["checks"].append({"check": name, "passed": bool(ok), "detail": "" if ok else str(detail)})
        if not ok:
            out["faults"].append(coded("APS-ABT-020", "LEF: %s - FAILED: %s. The lab's LEF (%s) is what a placer and "
                                       "router know of the cell: the outline, the rails and each pin's rectangle on "
                                       "its layer, labelled with its name, must be where it says"
                                       % (name, detail, out["lef"])))
    if cdl:            # the LEF's pin directions against the lab's schematic
        want = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
        info = _pininfo(cdl, cell)
        pins = check_lef.parse_lef(lef).get(cell, {}).get("pins", {})
        bad = ["%s: LEF %s, schematic %s" % (n, p["direction"], info.get(n)) for n, p in sorted(pins.items())
               if want.get(info.get(n)) != p["direction"]] + ["%s: in the schematic only" % n
                                                               for n in info if n not in pins]
        out["checks"].append({"check": "direction: LEF pins and directions = the schematic's *.PININFO",
                              "passed": not bad, "detail": "; ".join(bad)})
        if bad:
            out["faults"].append(coded("APS-ABT-020", "LEF: the pins differ from the schematic's: %s" % "; ".join(bad)))
    return out


def _pininfo(cdl, cell):
    out, inside = {}, False
    with open(cdl) as f:
        for ln in f:
            t = ln.split()
            if t and t[0].lower() == ".subckt":
                inside = len(t) > 1 and t[1] == cell
            elif inside and t and t[0].upper() == "*.PININFO":
                out.update(dict(x.split(":", 1) for x in t[1:] if ":" in x))
    return {k: v.upper() for k, v in out.items()}


def compare_row(prep, single, array):
    """The arrangement's violations are abutment faults when the cell alone is clean; when
    it is not (the DRC stage fails on it anyway), those of rules the cell alone does not
    break are. Grouped by rule with the first location in the arrangement."""
    s_items, _ = _items(single["lyrdb"])
    a_items, descr = _items(array["lyrdb"])
    own = set(r for r, _ in s_items)
    groups = {}
    for rule, box in a_items:
        if rule in own:
            continue
        g = groups.setdefault(rule, {"rule": rule, "description": descr.get(rule, ""), "count": 0,
                                     "first_at_um": None})
        g["count"] += 1
        if g["first_at_um"] is None and box is not None:
            g["first_at_um"] = [_um((box[0] + box[2]) / 2), _um((box[1] + box[3]) / 2)]
    prep["array_only"] = sorted(groups.values(), key=lambda g: g["rule"])
    prep["array_total"] = array["total"]
    if own:
        prep["not_judged_rules"] = sorted(own)
    for g in prep["array_only"][:MAX_RULES_LISTED]:
        what = (" - %s" % g["description"]) if g["description"] else ""
        where = ("the first at (%.3f, %.3f) um in %s (open it in KLayout beside its report database)"
                 % (g["first_at_um"][0], g["first_at_um"][1], prep["array_gds"]) if g["first_at_um"]
                 else "(no location)")
        prep["faults"].append(coded("APS-ABT-013", "abutment: rule %s%s: %d violation(s) with your cell in a row "
                                    "among the kit's %s (both row orientations, mirrored, beside itself) that your "
                                    "cell alone does not have, %s" % (g["rule"], what, g["count"],
                                                                     " and ".join(prep["neighbours"]), where)))
    if len(prep["array_only"]) > MAX_RULES_LISTED:
        prep["faults"].append("abutment: ... and %d more rule(s); see %s"
                              % (len(prep["array_only"]) - MAX_RULES_LISTED, ", ".join(array["lyrdb"])))
    return prep


def words(prep):
    """One phrase for the DRC stage's summary."""
    own = prep.get("cell_total") or 0      # the cell's own violations (drc.run sets it): each copy repeats them
    if prep.get("kind") == "row":
        if prep["passed"]:
            return "abuts: in a row among the kit's %s (%d copies, both orientations) %s%s" % (
                " and ".join(prep["neighbours"]), prep["copies"], clean_words(own),
                "; matches the lab's LEF (outline, rails, pins)" if prep.get("lef") else "")
        return "does not abut: %d abutment fault(s) (%s)" % (len(prep["faults"]), describe(prep))
    if prep["passed"]:
        return "abuts: %d copies at %g um pitch %s, rails reach both edges" % (
            prep["count"], prep["width_um"], "are clean" if not own else clean_words(own))
    return "does not abut: %d abutment fault(s) (%s)" % (len(prep["faults"]), describe(prep))


def clean_words(own):
    """What the row of copies shows, said truthfully when the cell alone is not clean."""
    if not own:
        return "DRC clean"
    return ("add no violation of their own (each copy repeats the cell's own %d, listed above, which "
            "must be fixed)" % own)


def hint(prep):
    if prep.get("kind") == "row":
        return ("Your row cell must abut the kit's standard cells: its outline (prBoundary) starts at (0, 0), is a "
                "whole number of %.2f x %.2f um sites, its Metal1 rails run from edge to edge, and nothing of it "
                "comes nearer a neighbour than the rules allow (templates/row.tmpl, docs/slice-template.md)."
                % tuple(prep["site_um"]))
    return ("Your slice must abut: it is %g um wide (the pad pitch) and its rails run from edge to edge, "
            "so slices side by side join their supplies (docs/slice-template.md)." % prep["width_um"])


def describe(prep):
    k = []
    if prep.get("kind") == "row":
        if prep["array_gds"] is None:
            k.append("outline")
        if prep["array_only"]:
            k.append("row-only DRC: " + ", ".join("%s x%d" % (g["rule"], g["count"]) for g in prep["array_only"]))
        near = [w for w in (prep.get("wells") or {}).get("wells", []) if w["net"] != "VDD"
                and w["to_vdd_band_um"] is not None]
        if near:
            k.append("NWell on %s %.2f um from a neighbour's VDD well (NW.b1 %.2f)"
                     % (near[0]["net"], near[0]["to_vdd_band_um"], prep["wells"]["nw_b1_um"]))
        if (prep.get("lef") or {}).get("faults"):
            k.append("LEF mismatch: " + ", ".join(c["check"].split(":")[0] + " " + c["check"].split(":")[1].split("(")[0]
                                                 .strip() for c in prep["lef"]["checks"] if not c["passed"]))
        return "; ".join(k)
    if prep["width_ok"] is False:
        k.append("width %.3f um, not %g" % (prep["cell_width_um"], prep["width_um"]))
    if prep.get("origin_ok") is False:
        k.append("origin at x = %.3f um, not 0" % prep["cell_bbox_um"][0])
    bad = ["%s %s" % (r["rail"], s) for r in prep["rails"] for s in ("left", "right") if not r[s]]
    if bad:
        k.append("rail(s) not reaching the edge: " + ", ".join(bad))
    if prep["array_only"]:
        k.append("array-only DRC: " + ", ".join("%s x%d" % (g["rule"], g["count"]) for g in prep["array_only"]))
    return "; ".join(k)
