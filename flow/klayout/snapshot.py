"""PNG of a layout cell with the kit's layer colours (klayout -zz -r snapshot.py).

Variables (klayout -rd NAME=VALUE): gds, cell (optional: the top cell), png,
lyp (the kit's layer properties, flow.kit.kit_dir(...)/sg13g2.lyp: KLayout's Python does not
import the repository), width (pixels, default 1600), box (optional "x0,y0,x1,y1" in um to zoom on).
"""
import os
import pya

gds = gds  # noqa: F821 (set by -rd)
png = png  # noqa: F821
cell_name = globals().get("cell", "")
width = int(globals().get("width", "1600"))
kit = lyp  # noqa: F821

view = pya.LayoutView()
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
else:
    target = cv.cell.dbbox()
# Size the picture to the cell's aspect (a slice is 80 x 18 um): without a
# window the view is square, so set its size before zooming.
height = max(100, int(width * target.height() / max(target.width(), 1e-6)))
view.resize(width, height)
view.zoom_box(target.enlarged(pya.DVector(target.width() * 0.01, target.height() * 0.01)))
view.save_image(png, width, height)
