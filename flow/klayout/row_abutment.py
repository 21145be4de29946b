#!/usr/bin/python3
"""Abutment layout of a row cell among the kit's own standard cells.

The cell under test sits in a row between kit cells on both sides
(sg13g2_inv_1 and sg13g2_nand2_1 by default), as four copies, the third mirrored
(MY), so each of its edges meets a kit cell, a copy's other edge and its own
mirror image; a full row of kit cells lies below and above it, each row
flipped (MX) as the placer flips alternate rows. A second arrangement places
the cell itself flipped (MX) on a row of the other orientation. The kit cells
are read from the kit's GDS at run time ($PDK_ROOT), never copied.

    row_abutment.py --gds CELL.gds --cell NAME --out ABUT.gds [--top NAME_abut]

The top cell then goes to the kit DRC like any layout (flow/klayout/drc.py).
"""
import argparse
import os
import sys

import klayout.db as db

from flow import kit  # noqa: E402  the kit's layers, as the C++ core read them
from flow import log  # noqa: E402
LOG = log.get(__name__, __file__)

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_nand2_1")
# The copies of the cell in its row, mirrored (MY) or not: every pairing of its
# edges occurs (kit | left, right | left, right | right, left | left, right | kit).
COPIES = (False, False, True, False)


class AbutmentError(Exception):
    pass


def kit_stdcell_gds():
    return kit.kit_dir("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def site_h():
    """The row height (um): the kit's CoreSite height (flow/kit.py reads it from the kit's LEF)."""
    return kit.site()[1]


def _outline(layout, cell):
    """The cell's prBoundary box in um: where the placer thinks it ends."""
    box = cell.dbbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary")))
    if box.empty():
        raise AbutmentError("cell %s has no prBoundary.boundary %s: its outline is unknown" %
                            (cell.name, "/".join(map(str, kit.layer("prBoundary.boundary")))))
    return box


def _bottom_rail_net(layout, cell):
    """The net of the Metal1 rail at y = 0, from its text label (Metal1.text)."""
    best = None
    it = cell.begin_shapes_rec(layout.layer(*kit.layer("Metal1.text")))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            y = s.text.trans.disp.y * layout.dbu + it.trans().disp.y * layout.dbu
            if best is None or abs(y) < best[0]:
                best = (abs(y), s.text.string)
        it.next()
    if best is None or best[0] > 0.25:
        raise AbutmentError("cell %s has no rail label at y = 0" % cell.name)
    return best[1]


def build(gds, cell_name, out, top_name=None, neighbours=KIT_NEIGHBOURS, kit_gds=None):
    layout = db.Layout()
    layout.read(gds)
    dut = layout.cell(cell_name)
    if dut is None:
        raise AbutmentError("%s has no cell %s" % (gds, cell_name))
    kit = db.Layout()
    kit.read(kit_gds or kit_stdcell_gds())
    kit_cells = {}
    for name in sorted(set(neighbours) | {"sg13g2_fill_1"}):   # sorted: the same bytes every run
        src = kit.cell(name)
        if src is None:
            raise AbutmentError("the kit has no cell %s" % name)
        dst = layout.create_cell(name)
        dst.copy_tree(src)
        kit_cells[name] = dst
    dbu = layout.dbu
    box = _outline(layout, dut)
    if abs(box.left) > 1e-9 or abs(box.bottom) > 1e-9:
        raise AbutmentError("cell %s outline starts at (%g, %g), not (0, 0)" % (cell_name, box.left, box.bottom))
    width, height = box.width(), box.height()
    SITE_H = site_h()  # noqa: N806  the name the arrangement below always used
    rows = int(round(height / SITE_H))
    if abs(rows * SITE_H - height) > 1e-6:
        raise AbutmentError("cell %s is %g um high, not a whole number of %g um rows" % (cell_name, height, SITE_H))
    bottom = _bottom_rail_net(layout, dut)
    widths = {n: _outline(layout, c).width() for n, c in kit_cells.items()}

    top = layout.create_cell(top_name or cell_name + "_abut")

    def place(cell, x, row, mirror_x=False):
        """Place `cell` with its lower left corner at (x, row * SITE_H) in a row
        of orientation R0 (even row) or MX (odd row)."""
        w = _outline(layout, cell).width()
        h = _outline(layout, cell).height()
        flip_row = row % 2 == 1
        y = row * SITE_H
        # db.DCplxTrans(mag, rot, mirror(about x axis), disp)
        if flip_row and mirror_x:
            t = db.DCplxTrans(1, 180, False, db.DVector(x + w, y + h))
        elif flip_row:
            t = db.DCplxTrans(1, 0, True, db.DVector(x, y + h))
        elif mirror_x:
            t = db.DCplxTrans(1, 180, True, db.DVector(x + w, y))
        else:
            t = db.DCplxTrans(1, 0, False, db.DVector(x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        return x + w

    def kit_row(row, x0, length):
        """Fill [x0, x0 + length) of `row` with the neighbour cells, then fillers."""
        x = x0
        names = list(neighbours)
        k = 0
        while True:
            name = names[k % len(names)]
            if x + widths[name] > x0 + length + 1e-9:
                break
            x = place(kit_cells[name], x, row)
            k += 1
        while x + widths["sg13g2_fill_1"] <= x0 + length + 1e-9:
            x = place(kit_cells["sg13g2_fill_1"], x, row)
        return x

    # Two arrangements, side by side in x: the cell upright, and the cell
    # flipped (MX) on rows of the other orientation. An R0 row has VSS at its
    # bottom; a cell whose bottom rail is VDD goes on an MX row.
    x_start = 0.0
    for flipped in (False, True):
        # Rails alternate, so flipping swaps the bottom rail only for an odd
        # number of rows. The cell's lowest row: even (R0) under VSS.
        top_net = bottom if rows % 2 == 0 else ("VDD" if bottom == "VSS" else "VSS")
        lowest = top_net if flipped else bottom
        base = 2 if lowest == "VSS" else 1
        left = sum(widths[n] for n in neighbours)
        span = 2 * left + len(COPIES) * width
        kit_row(base - 1, x_start, span)
        kit_row(base + rows, x_start, span)
        for r in range(base, base + rows):
            x = x_start
            for n in neighbours:
                x = place(kit_cells[n], x, r)
        x = x_start + left
        # The multi-row cell is placed as a whole: flipped means mirrored about
        # its own horizontal centre line, so its rails still meet the rows'.
        for k, mirror in enumerate(COPIES):
            if flipped:  # MX, and MX+MY = R180 for the mirrored copy
                t = db.DCplxTrans(1, 0, True, db.DVector(x, base * SITE_H + height)) if not mirror else \
                    db.DCplxTrans(1, 180, False, db.DVector(x + width, base * SITE_H + height))
            else:  # R0, and MY for the mirrored copy
                t = db.DCplxTrans(1, 0, False, db.DVector(x, base * SITE_H)) if not mirror else \
                    db.DCplxTrans(1, 180, True, db.DVector(x + width, base * SITE_H))
            top.insert(db.DCellInstArray(dut.cell_index(), t))
            x += width
        for r in range(base, base + rows):
            xr = x
            for n in reversed(neighbours):
                xr = place(kit_cells[n], xr, r)
        x_start += span + 2 * SITE_H  # a gap between the arrangements
    for c in [c for c in layout.top_cells() if c.cell_index() != top.cell_index()]:
        c.delete()  # a kit cell this arrangement did not need
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False   # the same cell gives the same bytes: the kit DRC's cache finds it
    layout.write(out, opt)
    return {"top": top.name, "rows": rows, "bottom": bottom, "width_um": width, "gds": out}


def main(argv=None):
    log.setup()
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    try:
        r = build(a.gds, a.cell, a.out, a.top)
    except AbutmentError as e:
        LOG.error("%s", e)
        return 2
    print("wrote %s (%s: %d row(s), bottom rail %s, %g um wide)" % (r["gds"], r["top"], r["rows"], r["bottom"], r["width_um"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
