"""Helpers shared by the damage scripts (KLayout Python: /usr/bin/python3 + klayout.db).

Every damage script is `script.py IN.gds OUT.gds --cell C [params]`, deterministic,
prints one JSON line saying what it did, and exits 2 with a clear message when the
input or the feature it needs is missing.
"""
import argparse
import collections.abc
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
FLOW_KLAYOUT = os.path.normpath(os.path.join(HERE, "..", "..", "..", "flow", "klayout"))
sys.path.insert(0, os.path.normpath(os.path.join(HERE, "..", "..", "..")))  # test bootstrap: the repository
from flow import kit  # noqa: E402

# The kit's drawing layers the damage scripts name; their (layer, datatype) are the kit's
# description's (flow/kit.py), never a second table here.
LAYER_NAMES = ("Activ", "GatPoly", "Cont", "nSD", "Metal1", "Metal2", "pSD", "Via1", "Via2", "Metal3", "NWell",
               "Substrate", "ThickGateOx", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2",
               "TopMetal2")


class _KitLayers(collections.abc.Mapping):
    """{name: (layer, datatype)} of LAYER_NAMES, read from the kit's description."""

    def __getitem__(self, name):
        if name not in LAYER_NAMES:
            raise KeyError(name)
        return kit.layer(name)

    def __iter__(self):
        return iter(LAYER_NAMES)

    def __len__(self):
        return len(LAYER_NAMES)


LAYERS = _KitLayers()
# conductor stack above Cont, bottom up, for net probing
METAL_STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
               "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


class DamageError(Exception):
    pass


def fail(msg):
    print("%s: error: %s" % (os.path.basename(sys.argv[0]), msg), file=sys.stderr)
    sys.exit(2)


def parser(doc):
    ap = argparse.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("inp", metavar="IN.gds")
    ap.add_argument("out", metavar="OUT.gds")
    ap.add_argument("--cell", required=True)
    return ap


def parse_layer(text):
    if text in LAYERS:
        return LAYERS[text]
    try:
        l, d = text.split("/")
        return int(l), int(d)
    except ValueError:
        raise DamageError("layer %r is neither a name (%s) nor L/D" % (text, ", ".join(sorted(LAYERS))))


def layer_name(ld):
    for k, v in LAYERS.items():
        if v == tuple(ld):
            return k
    return "%d/%d" % tuple(ld)


def parse_point(text):
    try:
        x, y = (float(v) for v in text.split(","))
        return x, y
    except ValueError:
        raise DamageError("point %r must be X,Y in um" % text)


def parse_box(text):
    try:
        v = [float(t) for t in text.split(",")]
        assert len(v) == 4
        return min(v[0], v[2]), min(v[1], v[3]), max(v[0], v[2]), max(v[1], v[3])
    except (ValueError, AssertionError):
        raise DamageError("box %r must be X1,Y1,X2,Y2 in um" % text)


def load(path, cell):
    import klayout.db as db
    if not os.path.isfile(path):
        raise DamageError("input GDS not found: %s" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        raise DamageError("cannot read %s: %s" % (path, e))
    if not ly.has_cell(cell):
        raise DamageError("cell %r not in %s; cells: %s" % (cell, path, ", ".join(sorted(c.name for c in ly.each_cell()))))
    return ly, ly.cell(cell)


def layer_index(ly, ld, create=False):
    li = ly.find_layer(ld[0], ld[1])
    if li is None:
        if not create:
            return None
        li = ly.layer(ld[0], ld[1])
    return li


def region(ly, top, ld, merged=True):
    import klayout.db as db
    li = layer_index(ly, ld)
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    return r.merged() if merged else r


def delete_rec(ly, top, ld, pick):
    """Deletes shapes on layer ld anywhere in top's tree for which pick(poly_in_top_coords)
    is true (the shape is removed from the cell that holds it). Returns the list of
    deleted shapes as (cell name, DBox in top coordinates)."""
    li = layer_index(ly, ld)
    if li is None:
        return []
    victims = []
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_box() or sh.is_polygon() or sh.is_path():
            poly = sh.polygon.transformed(it.trans())
            if pick(poly):
                victims.append((it.cell_index(), sh, poly))
        it.next()
    out = []
    for ci, sh, poly in victims:
        out.append((ly.cell(ci).name, poly.bbox().to_dtype(ly.dbu)))
        ly.cell(ci).shapes(li).erase(sh)
    return out


def replace_layer(ly, top, ld, new_region):
    """Makes new_region the whole content of layer ld under top: the layer is cleared in
    every cell of top's tree and the region goes into top, flat."""
    li = layer_index(ly, ld, create=True)
    cells = set([top.cell_index()])
    stack = [top.cell_index()]
    while stack:
        c = ly.cell(stack.pop())
        for ch in c.each_child_cell():
            if ch not in cells:
                cells.add(ch)
                stack.append(ch)
    for ci in cells:
        ly.cell(ci).shapes(li).clear()
    top.shapes(li).insert(new_region)


def dbox(ly, box):
    b = box.to_dtype(ly.dbu)
    return [round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4)]


def write(ly, path):
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    import klayout.db as db
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False   # byte-identical output for identical input
    ly.write(path, opt)


def report(obj):
    print(json.dumps(obj, sort_keys=True))


def rule_values():
    """The rule JSON the kit's run_drc.py uses (see flow/klayout/kitglue.py)."""
    from flow.klayout.kitglue import kit_rule_json
    path = kit_rule_json()
    with open(path) as f:
        data = json.load(f)
    return path, data


def find_rule(data, key):
    """Looks a key up anywhere in the (nested) rule JSON."""
    if isinstance(data, dict):
        if key in data and isinstance(data[key], (int, float)):
            return float(data[key])
        for v in data.values():
            r = find_rule(v, key)
            if r is not None:
                return r
    return None


def main_wrapper(fn):
    try:
        fn()
    except DamageError as e:
        fail(str(e))


def gate_heads(ly, top):
    """Merged GatPoly polygons (under top, flattened) that carry at least one Cont,
    as (polygon, Region of the Cont shapes on it), sorted bottom-to-top, left-to-right."""
    import klayout.db as db
    poly = region(ly, top, LAYERS["GatPoly"])
    cont = region(ly, top, LAYERS["Cont"], merged=False)
    heads = []
    for p in poly.each():
        cs = cont.interacting(db.Region(p))
        if cs.count():
            heads.append((p, cs))
    heads.sort(key=lambda h: (h[0].bbox().bottom, h[0].bbox().left, h[0].bbox().top, h[0].bbox().right))
    return heads


class MetalNets:
    """Connectivity of the metal stack (Metal1 .. TopMetal2 with their vias) under top,
    to ask which net a point on Metal1 belongs to."""

    def __init__(self, ly, top):
        import klayout.db as db
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        self.regs = []
        for name in METAL_STACK:
            li = layer_index(ly, LAYERS[name])
            r = self.l2n.make_layer(li, name) if li is not None else self.l2n.make_layer(name)
            self.regs.append(r)
        for k, r in enumerate(self.regs):
            self.l2n.connect(r)
            if k:
                self.l2n.connect(self.regs[k - 1], r)
        self.l2n.extract_netlist()
        self.dbu = ly.dbu

    def net_at(self, x_um, y_um):
        import klayout.db as db
        n = self.l2n.probe_net(self.regs[0], db.DPoint(x_um, y_um))
        return None if n is None else n.cluster_id
