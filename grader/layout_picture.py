"""PNG of one cell with the kit's layer colours, sized to the cell's own aspect ratio
(run by `klayout -zz -r grader/layout_picture.py -rd gds=.. -rd png=.. -rd cell=..`).

flow/klayout/snapshot.py does the same but takes the image height from view.box(),
which without a window is square, so a 80 x 18 um slice came out as a thin strip in a
square picture; until that is changed there, the grader uses this script."""
import os
import pya

gds = gds  # noqa: F821 (set by -rd)
png = png  # noqa: F821
cell_name = globals().get("cell", "")
width = int(globals().get("width", "1400"))
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(kit):
    view.load_layer_props(kit)
view.max_hier()
cv = view.active_cellview()
if cell_name:
    cv.cell = cv.layout().cell(cell_name)
bb = cv.cell.dbbox()
margin = 0.03 * max(bb.width(), bb.height())
box = bb.enlarged(margin, margin)
height = max(150, min(4 * width, int(round(width * box.height() / max(box.width(), 1e-6)))))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
