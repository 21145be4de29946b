#!/usr/bin/python3
"""Build lab 6's pad-ring segment from its assembly description (segment.json).

    pad_segment.py --spec labs/lab6_pad_segment/segment.json --builder build/cmake/apstep-build
                   --out-dir DIR [--set KEY=JSON ...] [--pads-only]

Writes DIR/<cell>.gds (the segment), DIR/<cell>_pads.gds (cell <cell>_pads: the same pads at
the same places and nothing else, the DRC baseline), DIR/slices/*.gds (the lab slices built
by apstep-build from their .symlay sources) and DIR/<cell>.lvs.cdl (the netlist the kit LVS
reads: the kit's pad subcircuits cut from libs.ref/sg13g2_io/cdl at build time, the slices'
hand-written CDLs, then the lab's hand-written top netlist). Prints a JSON summary.

The pads are the kit's own cells: the kit GDS is read into the output layout as it is (cell
names kept, nothing copied into the repository), the cells the segment does not use are
deleted, and the pads are instanced by reference. Apstep geometry (slices, straps, vias,
labels) is drawn around them; nothing of a kit cell is edited.

--set applies a change to the description before building (the must-fail tests use it), e.g.
  --set 'pads.2.offset=1.0'          slice 2 placed 1 um off the pitch
  --set 'straps.iovdd.side="none"'   the IOVDD strap left out
  --set 'pads.3.output_to=null'      slice 3's output left unconnected
"""
import argparse
import json
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
from flow.klayout.kitglue import kit_dir  # noqa: E402
from flow import kit  # noqa: E402
from flow.errors import FlowError  # noqa: E402
from flow import log  # noqa: E402
LOG = log.get(__name__, __file__)

CODES = {
    "APS-SEG-001": "apstep-build failed on a slice source",
    "APS-SEG-002": "no room for a via array in a strap box",
    "APS-SEG-003": "a slice has a kit cell's name",
    "APS-SEG-004": "the kit has no cell of that name",
    "APS-SEG-005": "the kit CDL has no subcircuit of that name",
    "APS-SEG-006": "the kit LVS's extraction of the pads alone failed",
    "APS-SEG-007": "an extracted pad port matches no CDL pin",
    "APS-SEG-008": "the segment's layout does not hold the cell asked for",
}


def L_(name):
    """(layer, datatype) of a drawing layer, from the kit's description (flow/kit.py)."""
    return kit.layer(name)


def T_(name):
    """(layer, datatype) of a layer's text purpose, from the kit's description."""
    return kit.layer(name + ".text")


STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
SLICE_H = 18.0
# slice rails, drawn extents in the slice frame (templates/slice80.tmpl, docs/slice-template.md)
RAIL_Y = {"VSS": (0.355, 1.645), "VDD": (7.855, 9.145), "IOVDD": (15.855, 17.145)}
TRACK_X = {"in": 32.0, "out": 48.0}
TRACK_W = 0.29
VIA = 0.19        # Via1..Via4 size
VIA_PITCH = 0.6   # 0.41 um spacing
VIA_MARGIN = 0.1  # enclosure on every side
PAD_H = 180.0


def kit_io(*p):
    return os.path.join(kit_dir(), "libs.ref", "sg13g2_io", *p)


def load_spec(path, sets=()):
    with open(path) as f:
        spec = json.load(f)
    for s in sets:
        key, _, val = s.partition("=")
        obj = spec
        parts = key.split(".")
        for p in parts[:-1]:
            obj = obj[int(p)] if isinstance(obj, list) else obj[p]
        last = parts[-1]
        v = json.loads(val)
        if isinstance(obj, list):
            obj[int(last)] = v
        elif v is None:
            obj.pop(last, None)
        else:
            obj[last] = v
    return spec


def build_slices(spec, builder, out_dir):
    """apstep-build each distinct slice source; returns {source: (gds, cell, cdl)}."""
    os.makedirs(out_dir, exist_ok=True)
    got = {}
    for p in spec["pads"]:
        src = p["slice"]
        if src in got:
            continue
        path = os.path.join(ROOT, "labs", src)
        cell = os.path.splitext(os.path.basename(path))[0]
        gds = os.path.join(out_dir, cell + ".gds")
        r = subprocess.run([builder, path, "--templates", os.path.join(ROOT, "templates"), "--gds", gds],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise FlowError("APS-SEG-001", "apstep-build failed on %s:\n%s" % (path, r.stderr))
        got[src] = (gds, cell, os.path.join(os.path.dirname(path), cell + ".cdl"))
    return got


class Drawer:
    def __init__(self, ly, cell):
        import klayout.db as db
        self.db, self.ly, self.cell = db, ly, cell
        self.shapes = []   # (layer, box um) for the report

    def rect(self, layer, x1, y1, x2, y2):
        db = self.db
        li = self.ly.layer(*L_(layer))
        self.cell.shapes(li).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        self.shapes.append((layer, [x1, y1, x2, y2]))

    def vias(self, via, x1, y1, x2, y2):
        """An array of VIA squares inside the box, VIA_MARGIN from its edges, on the 5 nm grid."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        nx = int((x2 - x1 - 2 * VIA_MARGIN - VIA) / VIA_PITCH + 1e-9) + 1
        ny = int((y2 - y1 - 2 * VIA_MARGIN - VIA) / VIA_PITCH + 1e-9) + 1
        if nx < 1 or ny < 1:
            raise FlowError("APS-SEG-002", "no room for %s in %s" % (via, (x1, y1, x2, y2)))
        ox = round((x1 + x2 - (nx - 1) * VIA_PITCH - VIA) / 2 / 0.005) * 0.005
        oy = round((y1 + y2 - (ny - 1) * VIA_PITCH - VIA) / 2 / 0.005) * 0.005
        li = self.ly.layer(*L_(via))
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * VIA_PITCH, oy + j * VIA_PITCH
                self.cell.shapes(li).insert(self.db.DBox(x, y, x + VIA, y + VIA))

    def stack(self, lo, hi, x1, y1, x2, y2):
        """Metal pads and via arrays from metal lo up to metal hi over one box."""
        a, b = STACK.index(lo), STACK.index(hi)
        for k in range(a, b + 1):
            name = STACK[k]
            if name.startswith("Via"):
                self.vias(name, x1, y1, x2, y2)
            else:
                self.rect(name, x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        li = self.ly.layer(*T_(layer))
        self.cell.shapes(li).insert(self.db.DText(text, self.db.DTrans(self.db.DVector(x, y))))


def build(spec, builder, out_dir, pads_only=False):
    import klayout.db as db
    os.makedirs(out_dir, exist_ok=True)
    name = spec["cell"] + ("_pads" if pads_only else "")
    pitch, gap = float(spec["pitch"]), float(spec["gap"])
    ly = db.Layout()
    ly.read(kit_io("gds", "sg13g2_io.gds"))          # the kit's cells, names as they are
    kit_cells = set(c.name for c in ly.each_cell())
    slices = {} if pads_only else build_slices(spec, builder, os.path.join(out_dir, "slices"))
    for gds, cell, _ in slices.values():
        if cell in kit_cells:
            raise FlowError("APS-SEG-003", "slice %s has a kit cell's name" % cell)
        ly.read(gds)
    top = ly.create_cell(name)
    dw = Drawer(ly, top)
    ys = PAD_H + gap                                   # slice frame bottom (its top edge, mirrored)
    placed = []
    for i, p in enumerate(spec["pads"]):
        if not ly.has_cell(p["pad"]):
            raise FlowError("APS-SEG-004", "the kit has no cell %s" % p["pad"])
        x0 = i * pitch
        top.insert(db.DCellInstArray(ly.cell(p["pad"]).cell_index(), db.DTrans(db.DVector(x0, 0))))
        if pads_only:
            continue
        sx = x0 + float(p.get("offset", 0.0))
        _, scell, _ = slices[p["slice"]]
        # mirrored in y: slice y -> ys + 18 - y
        top.insert(db.DCellInstArray(ly.cell(scell).cell_index(),
                                     db.DTrans(0, True, db.DVector(sx, ys + SLICE_H))))
        placed.append((i, p, sx, scell))
    # drop every kit cell the segment does not use (the kit's gallery top cell and the rest)
    for c in list(ly.top_cells()):
        if c.cell_index() != top.cell_index():
            c.prune_cell()
    if not pads_only:
        fy = lambda y: ys + SLICE_H - y                 # noqa: E731  slice frame -> segment
        st = spec["straps"]
        for i, p, sx, scell in placed:
            x0 = i * pitch
            # VSS: via stack Metal1..Metal5 on the slice's VSS rail, Metal5 strap into the pad
            vx = st["vss"]["x"]
            r1, r2 = fy(RAIL_Y["VSS"][1]), fy(RAIL_Y["VSS"][0])
            dw.stack("Metal1", "Metal5", sx + vx[0], r1, sx + vx[1], r2)
            dw.rect("Metal5", sx + vx[0], st["vss"]["pad_y"], sx + vx[1], r2)
            # VDD: via stack Metal1..Metal4 on the VDD rail, Metal4 down into the gap,
            # Via3 to a Metal3 strap that runs into the pad's Metal3 vdd rail
            dx = st["vdd"]["x"]
            r1, r2 = fy(RAIL_Y["VDD"][1]), fy(RAIL_Y["VDD"][0])
            dw.stack("Metal1", "Metal4", sx + dx[0], r1, sx + dx[1], r2)
            g1, g2 = PAD_H + 1.5, PAD_H + 4.5
            dw.rect("Metal4", sx + dx[0], g1, sx + dx[1], r2)
            dw.stack("Metal3", "Metal4", sx + dx[0], g1, sx + dx[1], g2)
            dw.rect("Metal3", sx + dx[0], st["vdd"]["pad_y"], sx + dx[1], g2)
            # input label on the slice's input track (core side)
            dw.label("Metal2", spec["labels"]["inputs"] % i, sx + TRACK_X["in"], fy(0.5))
            ox = sx + TRACK_X["out"]
            if p.get("output_to"):
                w = float(st["output"]["width"]) / 2
                dw.rect("Metal2", ox - w, st["output"]["pad_y"], ox + w, ys - 0.5)
                dw.rect("Metal2", ox - TRACK_W / 2, ys - 0.5, ox + TRACK_W / 2, ys + 0.3)
            else:
                dw.label("Metal2", spec["labels"]["outputs"] % i, ox, fy(17.5))
        iv = st["iovdd"]
        n = len(spec["pads"])
        if iv.get("side") in ("left", "right"):
            if iv["side"] == "left":
                xa, xb, edge_in, edge_out = iv["x"][0], iv["x"][1], 1.0, iv["x"][0]
                rail_end = placed[0][2]
            else:
                xa, xb = n * pitch - iv["x"][1], n * pitch - iv["x"][0]
                edge_in, edge_out = n * pitch - 1.0, xb
                rail_end = placed[-1][2] + pitch
            r1, r2 = fy(RAIL_Y["IOVDD"][1]), fy(RAIL_Y["IOVDD"][0])
            dw.rect("Metal3", xa, iv["pad_y"][0], xb, r2)                        # along the end
            dw.rect("Metal3", edge_out, iv["pad_y"][0], edge_in, iv["pad_y"][1])   # into the pad rail
            inner = rail_end + (1.0 if iv["side"] == "left" else -1.0)
            dw.rect("Metal3", edge_out, r1, inner, r2)                            # onto the slice rail
        # top-level supply labels on the drawn straps (strap or pad metal, same net)
        x0 = placed[0][2]
        dw.label("Metal5", "vss", x0 + st["vss"]["x"][0] + 1.5, PAD_H + 2.0)
        dw.label("Metal3", "vdd", x0 + st["vdd"]["x"][0] + 1.5, PAD_H + 2.0)
    label_pads(dw, [(p["pad"], i * pitch) for i, p in enumerate(spec["pads"])], pads_only)
    gds = os.path.join(out_dir, name + ".gds")
    ly.write(gds)
    return {"gds": gds, "cell": name, "slices": {k: v[0] for k, v in slices.items()},
            "pads": [p["pad"] for p in spec["pads"]], "straps_drawn": len(dw.shapes)}


def label_pads(dw, pads, pads_only):
    """Top-level labels on the pads' own metal, so the kit LVS names the pads' nets the same
    in the segment and in the pads alone: the analog pad's node 'pad' (Metal2, bond side),
    the iovdd and iovss rails (Metal3) and, for the pads alone, vdd and vss (there the
    slices' straps are not drawn to carry them). pads: [(kit cell, x of its left edge)]."""
    for name, x in pads:
        if name == "sg13g2_IOPadAnalog":
            dw.label("Metal2", "pad", x + 40.0, 1.5)
    x0 = pads[0][1] if pads else 0.0
    dw.label("Metal3", "iovdd", x0 + 40.0, 78.75)
    dw.label("Metal3", "iovss", x0 + 40.0, 19.75)
    if pads_only:
        dw.label("Metal3", "vdd", x0 + 40.0, 169.0)
        dw.label("Metal5", "vss", x0 + 40.0, 169.0)


# ------------------------------------------------------------------ netlist for the kit LVS
def kit_pad_subckts(pads):
    """The kit's CDL subcircuits of these pads and everything they instantiate, cut from
    libs.ref/sg13g2_io/cdl/sg13g2_io.cdl at build time, made readable by the kit's LVS:
    continuation lines joined; '*.GLOBAL sub!' made a real .GLOBAL (the kit writes it as a
    comment, so each subcircuit would get its own sub!); the substrate ties, which the kit
    writes as 'XR.. a sub! / ptap1 ... A=.. Perim=..' subcircuit calls (the kit's reader drops
    them), rewritten as the resistor element 'RR.. a sub! ptap1 A=.. P=..' with the same values;
    the poly resistors, written 'R.. a b VALUE $SUB=s $[res_rppd] m= l= w= ...', which the kit's
    reader does not take, rewritten in its three-terminal form 'R.. a b s rppd w= l= m=' (same
    nets, same model, same w, l and m; the value is not compared by the kit)."""
    with open(kit_io("cdl", "sg13g2_io.cdl")) as f:
        txt = f.read().replace("\n+", " ")
    blocks = {m.group(1): m.group(0)
              for m in re.finditer(r"^\.SUBCKT (\S+).*?^\.ENDS", txt, re.M | re.S)}
    order = []

    def dep(n):
        if n in order:
            return
        for ln in blocks[n].splitlines():
            t = ln.split()
            if t and t[0].upper().startswith("X") and "/" in t:
                d = t[t.index("/") + 1]
                if d in blocks:
                    dep(d)
        order.append(n)
    for p in pads:
        if p not in blocks:
            raise FlowError("APS-SEG-005", "the kit CDL has no subcircuit %s" % p)
        dep(p)
    out = ["* kit pad subcircuits, cut from %s at build time" % kit_io("cdl", "sg13g2_io.cdl"),
           ".GLOBAL sub!"]
    for n in order:
        for ln in blocks[n].splitlines():
            m = re.match(r"XR(\S*) (\S+) (\S+) / ptap1 .*\bA=(\S+) Perim=(\S+)", ln)
            if m:
                ln = "RR%s %s %s ptap1 A=%s P=%s" % m.groups()
            m = re.match(r"(R\S+) (\S+) (\S+) \S+ \$SUB=(\S+) \$\[res_(\w+)\] (.*)", ln)
            if m:
                keep = " ".join(t for t in m.group(6).split() if t.split("=")[0] in ("w", "l", "m"))
                ln = "%s %s %s %s %s %s" % (m.group(1), m.group(2), m.group(3), m.group(4), m.group(5), keep)
            out.append(ln)
        out.append("")
    return out


def pad_ports(pad):
    with open(kit_io("cdl", "sg13g2_io.cdl")) as f:
        for ln in f:
            t = ln.split()
            if len(t) > 2 and t[0] == ".SUBCKT" and t[1] == pad:
                return t[2:]
    raise FlowError("APS-SEG-005", "no subcircuit %s in the kit CDL" % pad)


def write_lvs_netlist(spec, slices, top_cdl, out_path):
    lines = kit_pad_subckts(sorted(set(p["pad"] for p in spec["pads"])))
    seen = set()
    for src, (gds, cell, cdl) in slices.items():
        if cell in seen:
            continue
        seen.add(cell)
        with open(cdl) as f:
            lines.append(f.read())
    with open(top_cdl) as f:
        lines.append(f.read())
    with open(out_path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return out_path


def kit_pad_netlist(pads_gds, pads_cell, run_dir):
    """The kit LVS's own extraction (--net_only, deep mode) of the pads alone
    (<cell>_pads.gds): one subcircuit per kit pad cell, under the kit's cell names, ports
    as the extractor names them. Returns (lines without the pads-alone top circuit,
    {pad: [ports]}).

    Used because the kit's LVS does not extract the kit's pads as the kit CDL says
    (measured on these pads alone: their poly resistors carry no PolyRes marker and
    extract as wires, shorting the RC clamp resistor and the analog pad's padres to pad;
    the ptap1 ties and the iovss pieces come out differently), so no layout of these pads
    can match the kit CDL's pad subcircuits. The pads' insides are then compared with the
    kit's own extraction of the same cells; what the segment adds (slices, straps, vias)
    is compared with the hand-written netlist."""
    from flow.klayout.kitglue import GlueError
    from flow.klayout.lvs import run_lvs_net_only
    try:
        cir = run_lvs_net_only(pads_gds, pads_cell, run_dir, "deep", timeout=900)["netlist"]
    except GlueError as e:
        raise FlowError("APS-SEG-006", "kit LVS --net_only on the pads failed: %s" % e)
    with open(cir) as f:
        txt = f.read().replace("\n+ ", " ")
    out, ports, skip = ["* the kit LVS's extraction of the kit pads alone, made at build time"], {}, False
    top_devices = []
    for ln in txt.splitlines():
        t = ln.split()
        if t and t[0].upper() == ".SUBCKT":
            skip = t[1] == pads_cell
            ports[t[1]] = t[2:]
        if not skip:
            out.append(ln)
        elif t and t[0][0] in "RDCM" and t[0][0] != "X":
            top_devices.append(t)   # devices the kit extracts where the pads abut (ties)
        if t and t[0].upper() == ".ENDS":
            skip = False
    ports["__top_devices__"] = top_devices
    return out, ports


def extracted_port_net(port, cdl_nets):
    """Top net of one extracted pad port: the substrate ($N) is vss (the slices' substrate
    ties join them); otherwise the CDL port whose name is among the port's labels
    ('iovss$1' is a second piece of iovss, 'pad|padres' the analog pad's node)."""
    if port.startswith("\\$") or port.startswith("$"):
        return "vss"
    names = [re.sub(r"\$\d+$", "", n) for n in port.split("|")]
    for n in names:
        if n in cdl_nets:
            return cdl_nets[n]
    raise FlowError("APS-SEG-007", "extracted pad port %r matches no CDL pin" % port)


def write_kitx_netlist(spec, slices, top_cdl, pad_lines, ext_ports, out_path):
    """Slices' CDLs + the kit's extraction of the pads + the hand-written top netlist, each pad
    instance (XP.. nets.. PADCELL, in the kit CDL's port order) rewritten to the extracted
    port order, nets by name."""
    lines = list(pad_lines)
    seen = set()
    for src, (gds, cell, cdl) in slices.items():
        if cell not in seen:
            seen.add(cell)
            with open(cdl) as f:
                lines.append(f.read())
    # the two-terminal devices the kit extracts where the pads abut (substrate ties), on the
    # segment's nets; one whose two terminals become one net (a vss tie, once the substrate
    # is vss) is no device and the kit's extraction has none there
    abut = []
    for t in ext_ports.get("__top_devices__", []):
        a_, b_ = [("vss" if x.startswith("\\$") or x.startswith("$") else x) for x in t[1:3]]
        if a_ == b_:
            abut.append("* %s: both terminals on %s in the segment" % (" ".join(t), a_))
        else:
            abut.append(" ".join([t[0].replace("$", "K"), a_, b_] + t[3:]))
    with open(top_cdl) as f:
        for ln in f.read().splitlines():
            t = ln.split()
            if t and t[0].upper() == ".ENDS":
                lines.extend(abut)
            if t and t[0].upper().startswith("XP"):
                pad = t[-1]
                cdl_nets = dict(zip(pad_ports(pad), t[1:-1]))
                nets = [extracted_port_net(p, cdl_nets) for p in ext_ports[pad]]
                ln = "%s %s %s" % (t[0], " ".join(nets), pad)
            elif t and t[0].upper() == ".SUBCKT":
                # the kit's extraction makes the analog pad's padres one net with pad
                ln = " ".join(x for x in t if x.lower() != "padres")
            lines.append(ln)
    with open(out_path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return out_path


# ------------------------------------------------------------------ a segment read back (grading)
def kit_io_cells():
    """Names of every cell in the kit's sg13g2_io GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(kit_io("gds", "sg13g2_io.gds"))
    return set(c.name for c in ly.each_cell())


def read_segment(gds, cell):
    """What a segment layout holds: the kit pad cells instanced directly in the top cell
    (name, x, y, rotation, mirror; sorted by x), the other instances of the top cell
    (name, bbox), and kit pad cells instanced anywhere deeper (a pad must sit in the top)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    if not ly.has_cell(cell):
        raise FlowError("APS-SEG-008", "%s has no cell %s" % (gds, cell))
    top = ly.cell(cell)
    kit_names = kit_io_cells()
    pads, others = [], []
    for inst in top.each_inst():
        name = ly.cell(inst.cell_index).name
        t = inst.dcplx_trans
        if name in kit_names and name.startswith("sg13g2_IOPad"):
            n = inst.size() if inst.is_regular_array() else 1
            pads.append({"pad": name, "x": round(t.disp.x, 4), "y": round(t.disp.y, 4), "rot": round(t.angle, 3),
                         "mirror": bool(t.is_mirror()), "array": n > 1})
        else:
            b = inst.dbbox()
            others.append({"cell": name, "bbox": [round(b.left, 4), round(b.bottom, 4), round(b.right, 4),
                                                  round(b.top, 4)]})
    deeper = set()
    for ci in top.called_cells():
        c = ly.cell(ci)
        if c.name in kit_names:
            continue
        for inst in c.each_inst():
            nm = ly.cell(inst.cell_index).name
            if nm in kit_names and nm.startswith("sg13g2_IOPad"):
                deeper.add(nm)
    pads.sort(key=lambda p: (p["x"], p["y"]))
    return {"pads": pads, "others": others, "pads_below_top": sorted(deeper), "dbu": ly.dbu}


def kit_pad_diffs(gds, names):
    """For each kit pad cell name: None when the layout's cell of that name is the kit's
    own (the same shapes on every layer, its whole hierarchy flattened), else a few words
    on what differs. The XOR is the kit's definition of 'the same'."""
    import klayout.db as db
    mine = db.Layout()
    mine.read(gds)
    theirs = db.Layout()
    theirs.read(kit_io("gds", "sg13g2_io.gds"))
    out = {}
    for name in names:
        if not mine.has_cell(name):
            out[name] = "not in the layout"
            continue
        a, b = mine.cell(name), theirs.cell(name)
        if abs(mine.dbu - theirs.dbu) > 1e-12:
            out[name] = "database unit %g um, the kit's %g um" % (mine.dbu, theirs.dbu)
            continue
        keys = set((li.layer, li.datatype) for li in (mine.get_info(i) for i in mine.layer_indexes()))
        keys |= set((li.layer, li.datatype) for li in (theirs.get_info(i) for i in theirs.layer_indexes()))
        diff = []
        for (ln, dt) in sorted(keys):
            ra = db.Region(a.begin_shapes_rec(mine.layer(ln, dt))) if mine.find_layer(ln, dt) is not None \
                else db.Region()
            rb = db.Region(b.begin_shapes_rec(theirs.layer(ln, dt))) if theirs.find_layer(ln, dt) is not None \
                else db.Region()
            x = ra ^ rb
            if not x.is_empty():
                bb = x.bbox()
                diff.append("layer %d/%d differs over %.2f um2 near (%.2f, %.2f) um"
                            % (ln, dt, x.area() * mine.dbu ** 2, bb.center().x * mine.dbu, bb.center().y * mine.dbu))
        out[name] = "; ".join(diff[:3]) + (" (and %d more layers)" % (len(diff) - 3) if len(diff) > 3 else "") \
            if diff else None
    return out


def build_baseline(pads, out_dir, name):
    """The kit's pads alone at the given placements (read_segment()'s 'pads'): the DRC
    baseline and the layout whose kit LVS extraction stands for the pads' insides."""
    import klayout.db as db
    os.makedirs(out_dir, exist_ok=True)
    ly = db.Layout()
    ly.read(kit_io("gds", "sg13g2_io.gds"))
    top = ly.create_cell(name)
    for p in pads:
        t = db.DCplxTrans(1.0, p["rot"], p["mirror"], db.DVector(p["x"], p["y"]))
        top.insert(db.DCellInstArray(ly.cell(p["pad"]).cell_index(), t))
    label_pads(Drawer(ly, top), [(p["pad"], p["x"]) for p in pads], True)
    for c in list(ly.top_cells()):
        if c.cell_index() != top.cell_index():
            c.prune_cell()
    gds = os.path.join(out_dir, name + ".gds")
    ly.write(gds)
    return {"gds": gds, "cell": name, "pads": [p["pad"] for p in pads]}


def cut_cell(gds, cell, out_gds):
    """One cell and its hierarchy written alone (the slice a bench extracts)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    if not ly.has_cell(cell):
        raise FlowError("APS-SEG-008", "%s has no cell %s" % (gds, cell))
    out = db.Layout()
    out.dbu = ly.dbu
    c = out.create_cell(cell)
    c.copy_tree(ly.cell(cell))
    os.makedirs(os.path.dirname(os.path.abspath(out_gds)), exist_ok=True)
    out.write(out_gds)
    return out_gds


def main(argv=None):
    log.setup()
    ap = argparse.ArgumentParser()
    ap.add_argument("--spec", required=True)
    ap.add_argument("--builder", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--set", action="append", default=[])
    ap.add_argument("--pads-only", action="store_true")
    ap.add_argument("--netlist", help="hand-written top netlist (default: <cell>.cdl beside the spec)")
    a = ap.parse_args(argv)
    try:
        res = _main(a)
    except FlowError as e:
        LOG.error("%s", e)
        return 2
    print(json.dumps(res, indent=1))
    return 0


def _main(a):
    spec = load_spec(a.spec, a.set)
    res = build(spec, a.builder, a.out_dir, pads_only=a.pads_only)
    if not a.pads_only:
        top = a.netlist or os.path.join(os.path.dirname(os.path.abspath(a.spec)), spec["cell"] + ".cdl")
        slices = build_slices(spec, a.builder, os.path.join(a.out_dir, "slices"))
        res["lvs_netlist"] = write_lvs_netlist(spec, slices, top,
                                               os.path.join(a.out_dir, spec["cell"] + ".lvs.cdl"))
        pads = build(spec, a.builder, a.out_dir, pads_only=True)
        pl, ports = kit_pad_netlist(pads["gds"], pads["cell"], os.path.join(a.out_dir, "pads_net_only"))
        res["pads_gds"] = pads["gds"]
        res["lvs_netlist_kitx"] = write_kitx_netlist(spec, slices, top, pl, ports,
                                                     os.path.join(a.out_dir, spec["cell"] + ".kitx.cdl"))
    return res


if __name__ == "__main__":
    sys.exit(main())
