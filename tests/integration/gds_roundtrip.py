#!/usr/bin/python3
"""Round-trip check of apstep's own GDS writer against KLayout's reader.

usage: gds_roundtrip.py LAYOUT.gds EXPECTED.json [--mutate] [--expect-mismatch]

Reads LAYOUT.gds with klayout.db and compares it with the expectation written by
gds_roundtrip_writer: dbu, cell names, top cell, per cell and layer the drawn
region (XOR must be empty) and shape count, texts, and instances including
array parameters.

--mutate          shifts one expected rect by 5 nm before comparing, to prove
                  the comparator notices a small geometric difference.
--expect-mismatch inverts the verdict: exit 0 only if the comparison ran and
                  found at least one mismatch. Crashes and I/O errors still
                  fail (exit 2), so this cannot pass by accident.

Exit codes: 0 match, 1 mismatch, 2 usage or input error.
"""
import json
import sys

import klayout.db as db


def expected_region(shapes):
    region = db.Region()
    for s in shapes:
        region.insert(db.Polygon([db.Point(x, y) for x, y in s["points"]]))
    return region


def array_axes(*axes):
    """Canonical form of array steps: the (count, dx, dy) axes with count > 1,
    sorted. KLayout's reader maps a GDS AREF's columns to its b vector and rows
    to its a vector, so the order of a and b is a representation detail; an axis
    with count 1 places nothing extra, so its step vector is irrelevant."""
    return tuple(sorted(a for a in axes if a[0] > 1))


def mutate(expected):
    """Shift the first expected rect by 5 nm in x; returns a description."""
    for cname, cell in expected["cells"].items():
        for s in cell["shapes"]:
            if s["kind"] == "rect":
                s["points"] = [[x + 5, y] for x, y in s["points"]]
                return "cell %s rect on %d/%d shifted by 5 nm" % (cname, s["layer"], s["datatype"])
    raise SystemExit("gds_roundtrip: --mutate found no rect to shift")


def compare(layout, expected):
    """Returns a list of human-readable mismatch descriptions."""
    errors = []

    if abs(layout.dbu - expected["dbu_um"]) > 1e-12:
        errors.append("dbu is %g um, expected %g um" % (layout.dbu, expected["dbu_um"]))

    got_cells = sorted(c.name for c in layout.each_cell())
    want_cells = sorted(expected["cells"])
    if got_cells != want_cells:
        errors.append("cell names %s, expected %s" % (got_cells, want_cells))

    tops = sorted(c.name for c in layout.top_cells())
    if tops != [expected["top"]]:
        errors.append("top cells %s, expected [%s]" % (tops, expected["top"]))

    layers = {}  # (layer, datatype) -> layer index
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        layers[(info.layer, info.datatype)] = li

    for cname, want in sorted(expected["cells"].items()):
        cell = layout.cell(cname)
        if cell is None:
            continue  # already reported with the cell names

        # Shapes and texts as read back.
        got_shapes = {}  # (layer, datatype) -> (Region, count)
        got_texts = []
        for key, li in layers.items():
            region = db.Region()
            count = 0
            for s in cell.shapes(li).each():
                if s.is_text():
                    t = s.text
                    if t.trans.rot != 0 or t.trans.is_mirror():
                        errors.append("cell %s text %r on %d/%d is rotated or mirrored"
                                      % (cname, t.string, key[0], key[1]))
                    got_texts.append((key[0], key[1], t.string, t.trans.disp.x, t.trans.disp.y))
                elif s.is_box() or s.is_polygon() or s.is_simple_polygon():
                    region.insert(s.polygon)
                    count += 1
                else:
                    errors.append("cell %s layer %d/%d has an unexpected shape %s"
                                  % (cname, key[0], key[1], s))
            if count:
                got_shapes[key] = (region, count)

        want_by_layer = {}
        for s in want["shapes"]:
            want_by_layer.setdefault((s["layer"], s["datatype"]), []).append(s)

        for key in sorted(set(got_shapes) | set(want_by_layer)):
            got_region, got_count = got_shapes.get(key, (db.Region(), 0))
            want_list = want_by_layer.get(key, [])
            diff = got_region ^ expected_region(want_list)
            if not diff.is_empty():
                errors.append("cell %s layer %d/%d: region differs by %d polygon(s), bbox %s"
                              % (cname, key[0], key[1], diff.count(), diff.bbox()))
            if got_count != len(want_list):
                errors.append("cell %s layer %d/%d: %d shapes, expected %d"
                              % (cname, key[0], key[1], got_count, len(want_list)))

        want_texts = sorted((t["layer"], t["datatype"], t["text"], t["x"], t["y"])
                            for t in want["texts"])
        if sorted(got_texts) != want_texts:
            errors.append("cell %s texts %s, expected %s" % (cname, sorted(got_texts), want_texts))

        got_insts = []
        for inst in cell.each_inst():
            t = inst.trans
            if t.rot != 0 or t.is_mirror() or inst.is_complex():
                errors.append("cell %s instance of %s has rotation/mirror/magnification"
                              % (cname, layout.cell(inst.cell_index).name))
            if inst.is_regular_array():
                arr = array_axes((inst.na, inst.a.x, inst.a.y), (inst.nb, inst.b.x, inst.b.y))
            else:
                arr = ()
            got_insts.append((layout.cell(inst.cell_index).name, t.disp.x, t.disp.y, arr))
        want_insts = []
        for i in want["instances"]:
            arr = array_axes((i["cols"], i["col_pitch"], 0), (i["rows"], 0, i["row_pitch"]))
            want_insts.append((i["cell"], i["x"], i["y"], arr))
        if sorted(got_insts) != sorted(want_insts):
            errors.append("cell %s instances (cell, x, y, ((count, dx, dy), ...)) %s, expected %s"
                          % (cname, sorted(got_insts), sorted(want_insts)))
    return errors


def main(argv):
    args = [a for a in argv[1:] if not a.startswith("--")]
    flags = {a for a in argv[1:] if a.startswith("--")}
    unknown = flags - {"--mutate", "--expect-mismatch"}
    if len(args) != 2 or unknown:
        print(__doc__, file=sys.stderr)
        return 2
    gds_path, json_path = args

    try:
        with open(json_path) as f:
            expected = json.load(f)
        layout = db.Layout()
        layout.read(gds_path)
    except Exception as e:  # unreadable input is an error, never a "mismatch"
        print("gds_roundtrip: cannot read input: %s" % e, file=sys.stderr)
        return 2

    if "--mutate" in flags:
        print("gds_roundtrip: mutated expectation: " + mutate(expected))

    errors = compare(layout, expected)
    for e in errors:
        print("MISMATCH: " + e)

    if "--expect-mismatch" in flags:
        if errors:
            print("gds_roundtrip: comparator detected the mismatch, as expected")
            return 0
        print("gds_roundtrip: FAIL: a mismatch was expected but none was reported")
        return 1
    if errors:
        print("gds_roundtrip: FAIL: %d mismatch(es)" % len(errors))
        return 1
    print("gds_roundtrip: OK (%d cells)" % len(expected["cells"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
