"""Stage 0, input: is the file a GDS we can grade, with the lab's cell as its only top?

Uses flow/klayout/kitglue.check_gds (the same check drc.py and lvs.py make), so a file
refused here would be refused by the kit runs too; we only say it earlier and in the
student's terms. A failure here is an input error: exit status 2."""
import os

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


def _sniff(path):
    try:
        with open(path, "rb") as f:
            head = f.read(len(OASIS_MAGIC))
    except OSError as e:
        raise InputError("cannot read %s: %s" % (path, e.strerror or e))
    return head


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
        raise InputError("%s is empty (0 bytes): nothing was submitted" % gds)
    head = _sniff(gds)
    if head[:4] != GDS_MAGIC:
        raise InputError(_not_gds(gds, head))
    try:
        facts = check_gds(gds, cell)
    except GlueError as e:
        msg = str(e)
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
