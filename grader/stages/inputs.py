"""Stage 0, input: is the file a GDS we can grade, with the lab's cell as its only top?

Uses flow/klayout/kitglue.check_gds (the same check drc.py and lvs.py make), so a file
refused here would be refused by the kit runs too; we only say it earlier and in the
student's terms. A failure here is an input error: exit status 2."""
import os
import re

from .. import paths
from ..errors import InputError, coded
from . import StageResult

GDS_MAGIC = b"\x00\x06\x00\x02"   # first record of every GDSII stream: HEADER
OASIS_MAGIC = b"%SEMI-OASIS\r\n"
GZIP_MAGIC = b"\x1f\x8b"
KIT_DBU_UM = 0.001


def lab_of_cell(name):
    """The labs (folder names under labs/) whose grading.json names this cell."""
    import json
    out = []
    for d in sorted(os.listdir(paths.LABS)):
        p = os.path.join(paths.LABS, d, "grading.json")
        try:
            with open(p) as f:
                if json.load(f).get("cell") == name:
                    out.append(d)
        except (OSError, ValueError):
            continue
    return out


def _not_gds(gds, head):
    if head.startswith(OASIS_MAGIC[:len(head)]) and head.startswith(b"%SEMI"):
        return coded("APS-INP-001", "%s is an OASIS file (it starts with %r), not GDSII: the grader and the kit's "
                     "DRC/LVS read GDSII. Save it as GDSII: in KLayout File > Save As, file type 'GDS2', or "
                     "`strm2gds FILE.oas FILE.gds` (KLayout's buddy tools); then submit the .gds." % (gds, OASIS_MAGIC.strip().decode()))
    if head.startswith(GZIP_MAGIC):
        return coded("APS-INP-002", "%s is gzip-compressed (first bytes 1f8b): unpack it (gunzip) and submit the "
                     "plain .gds" % gds)
    return coded("APS-INP-003", "%s is not a GDSII stream file (first bytes %s, a GDS starts with %s)"
                 % (gds, head[:4].hex(), GDS_MAGIC.hex()))


GDS_ENDLIB = 0x04          # record type of ENDLIB, the stream's last record


def gds_stream_end(path):
    """Walks the GDSII records (each starts with its 2-byte length and 2-byte type).
    Returns None for a stream that ends with ENDLIB at the end of its last record, else
    (where the stream stops, in bytes, what is wrong): a record running past the end of
    the file, a record length below 4 (garbage), or no ENDLIB. A GDS writer may pad the
    file after ENDLIB with zeros (to a 2048-byte block): that is allowed."""
    size = os.path.getsize(path)
    with open(path, "rb") as f:
        data = f.read()
    pos = 0
    while pos + 4 <= size:
        n = int.from_bytes(data[pos:pos + 2], "big")
        rtype = data[pos + 2]
        if n < 4:
            return pos, "a record at byte %d has length %d (a GDSII record is at least 4 bytes)" % (pos, n)
        if pos + n > size:
            return pos, ("the record at byte %d is %d bytes long but the file ends %d bytes later"
                         % (pos, n, size - pos))
        if rtype == GDS_ENDLIB:
            return None
        pos += n
    return pos, "the file ends at byte %d without the closing ENDLIB record" % size


def _sniff(path):
    try:
        with open(path, "rb") as f:
            head = f.read(len(OASIS_MAGIC))
    except OSError as e:
        raise InputError("cannot read %s: %s" % (path, e.strerror or e))
    return head


def _coded_glue(msg, gds, cell):
    """The coded, student-worded form of a fault flow/klayout/kitglue.check_gds reports
    (its words kept after the first line, for the record)."""
    first = msg.splitlines()[0]
    m = re.search(r"has (\d+) top cells \(([^)]*)\)", first)
    if m:
        return coded("APS-INP-012", "%s has %s top cells (%s); the grader checks exactly one, %s, and the others "
                     "would never be checked. Delete the other top cells (or make them part of %s) and save again."
                     % (gds, m.group(1), m.group(2), cell, cell)) + "\n  (" + msg + ")"
    if "holds no cells" in first:
        return coded("APS-INP-014", "%s holds no cells at all: the file is a GDSII library with nothing in it. "
                     "Was the layout saved before it was drawn, or exported from an empty view?" % gds)
    if "is empty (no shapes)" in first:
        return coded("APS-INP-013", "the cell %s in %s is empty: it has no shapes and no instances with shapes. "
                     "The cell exists, but nothing drawn in it was saved (was the layout drawn in another cell?)"
                     % (cell, gds))
    m = re.search(r"is not a top cell of .* \(it is instantiated by ([^)]*)\)", first)
    if m:
        return coded("APS-INP-015", "the cell %s in %s is not a top cell: %s places it. Submit %s itself as the "
                     "file's only top cell." % (cell, gds, m.group(1), cell)) + "\n  (" + msg + ")"
    if "is unreadable" in first:
        return coded("APS-INP-005", msg)
    return msg


def outline(gds, cell):
    """The cell's outline in um and its area in um2 (measure.metrics.outline: the one definition)."""
    from measure import metrics
    return metrics.outline(gds, cell)


def check(gds, cell, expected_cell):
    """Returns (StageResult, facts). Raises InputError with a clear message."""
    from flow.klayout.kitglue import GlueError, check_gds
    res = StageResult("input")
    if not os.path.exists(gds):
        raise InputError("%s: no such file" % gds)
    if os.path.isdir(gds):
        raise InputError("%s is a folder: give one .gds file (or grade the folder as a batch)" % gds)
    size = os.path.getsize(gds)
    if size == 0:
        raise InputError(coded("APS-INP-006", "%s is empty (0 bytes): nothing was submitted" % gds))
    head = _sniff(gds)
    if head[:4] != GDS_MAGIC:
        raise InputError(_not_gds(gds, head))
    cut = gds_stream_end(gds)
    if cut is not None:
        raise InputError(coded("APS-INP-004", "%s is truncated: it is %d bytes and stops in the middle of the GDSII "
                               "stream (%s). The file was cut short - an interrupted copy, upload or download, or a "
                               "layout editor that crashed while saving. Save the layout again, check that the "
                               "file's size is that of the saved file, and submit it again."
                               % (gds, size, cut[1])))
    try:
        facts = check_gds(gds, cell)
    except GlueError as e:
        msg = _coded_glue(str(e), gds, cell)
        import klayout.db as db
        # Say what the student should do for the common faults.
        if "is not in" in msg and cell == expected_cell:
            ly = db.Layout()
            try:
                ly.read(gds)
                tops = [c.name for c in ly.top_cells()]
            except Exception:
                tops = []
            owners = [lab for t in tops for lab in lab_of_cell(t)]
            if len(tops) == 1 and owners:
                msg = coded("APS-INP-010", "%s holds the cell %s, which is the cell of lab %s, not of this lab "
                            "(whose cell is %s): grade it with `apstep grade %s %s`, or submit your %s layout."
                            % (gds, tops[0], " / ".join(owners), expected_cell, owners[0], gds, expected_cell)) \
                    + "\n  (" + msg + ")"
            elif len(tops) == 1:
                msg += "\n  " + coded("APS-INP-011", "The lab expects the top cell to be named %r; this file's top "
                                      "cell is %r. Rename the cell, or grade it with --cell %s."
                                      % (expected_cell, tops[0], tops[0]))
        raise InputError(msg)
    res.details = {"bytes": size, "top_cells": facts["top_cells"], "cells": facts["cells"],
                   "bbox_um": facts["bbox_um"], "dbu_um": facts["dbu"]}
    w = facts["bbox_um"][2] - facts["bbox_um"][0]
    h = facts["bbox_um"][3] - facts["bbox_um"][1]
    msgs = []
    if abs(facts["dbu"] - KIT_DBU_UM) > 1e-12:
        msgs.append(coded("APS-INP-020", "the file's database unit is %g um, the kit's is %g um: if the layout "
                          "was drawn on the kit's grid and written with another unit, every size is %g times what "
                          "you drew (this cell is %.3f x %.3f um)" % (facts["dbu"], KIT_DBU_UM,
                                                                      facts["dbu"] / KIT_DBU_UM, w, h)))
    res.details["notes"] = msgs
    res.done("pass", "GDS readable, one top cell %s, %.2f x %.2f um%s"
             % (cell, w, h, "; database unit %g um (kit %g um)" % (facts["dbu"], KIT_DBU_UM) if msgs else ""), msgs)
    return res, facts
