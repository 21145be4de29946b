"""PNG of a layout cell with the kit's layer colours (klayout -zz -r snapshot.py).

Variables (klayout -rd NAME=VALUE): gds, cell (optional: the top cell), png,
width (pixels, default 1600), box (optional "x0,y0,x1,y1" in um to zoom on),
texts (optional, "0": draw no text labels, for a caller that writes them itself),
info (optional: a JSON file written with what the picture shows: the box in um that
the image spans, and the kit's name and colours of every layer with shapes in it, for a
legend), lyp (the kit's layer properties, flow.kit.kit_dir(...)/sg13g2.lyp: KLayout's
Python does not import the repository).
"""
import json
import os
import pya

gds = gds  # noqa: F821 (set by -rd)
png = png  # noqa: F821
cell_name = globals().get("cell", "")
width = int(globals().get("width", "1600"))
info_path = globals().get("info", "")
kit = lyp  # noqa: F821

view = pya.LayoutView()
if globals().get("texts", "1") == "0":
    view.set_config("text-visible", "false")
    view.set_config("grid-show-ruler", "false")   # the caller draws its own scale bar
view.load_layout(gds, True)
view.load_layer_props(kit)
view.max_hier()
cv = view.active_cellview()
if cell_name:
    cv.cell = cv.layout().cell(cell_name)
box = globals().get("box", "")
if box:
    x0, y0, x1, y1 = (float(v) for v in box.split(","))
    target = pya.DBox(x0, y0, x1, y1)
    margin = pya.DVector(0, 0)
else:
    target = cv.cell.dbbox()
    margin = pya.DVector(target.width() * 0.01, target.height() * 0.01)
# Size the picture to the cell's aspect (a slice is 80 x 18 um): without a
# window the view is square, so set its size before zooming.
height = max(100, int(round(width * target.height() / max(target.width(), 1e-6))))
view.resize(width, height)
view.zoom_box(target.enlarged(margin))
view.save_image(png, width, height)

if info_path:
    shown = view.box()
    ly = cv.layout()
    layers = []
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if lp.visible and not lp.has_children() and lp.source_layer >= 0:
            li = ly.find_layer(lp.source_layer, lp.source_datatype)
            if li is not None:
                reg = cv.cell.begin_shapes_rec_overlapping(li, shown)
                has = False
                while not reg.at_end():
                    if not reg.shape().is_text():
                        has = True
                        break
                    reg.next()
                if has:
                    layers.append({"name": lp.name or "%d/%d" % (lp.source_layer, lp.source_datatype),
                                   "layer": lp.source_layer, "datatype": lp.source_datatype,
                                   "fill": "#%06x" % (lp.eff_fill_color(True) & 0xffffff),
                                   "frame": "#%06x" % (lp.eff_frame_color(True) & 0xffffff),
                                   "stipple": lp.eff_dither_pattern(True)})
        it.next()
    with open(info_path, "w") as f:
        json.dump({"box_um": [shown.left, shown.bottom, shown.right, shown.top], "width_px": width,
                   "height_px": height, "layers": layers}, f, indent=1)
