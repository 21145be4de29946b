"""Stage 0, input: is the file a GDS we can grade, with the lab's cell as its only top?

Uses flow/klayout/kitglue.check_gds (the same check drc.py and lvs.py make), so a file
refused here would be refused by the kit runs too; we only say it earlier and in the
student's terms. A failure here is an input error: exit status 2."""
import os

from .. import paths  # noqa: F401  (puts flow/klayout on sys.path)
from ..errors import InputError
from . import StageResult

GDS_MAGIC = b"\x00\x06\x00\x02"   # first record of every GDSII stream: HEADER


def _sniff(path):
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as e:
        raise InputError("cannot read %s: %s" % (path, e.strerror or e))
    return head


def check(gds, cell, expected_cell):
    """Returns (StageResult, facts). Raises InputError with a clear message."""
    from kitglue import GlueError, check_gds
    res = StageResult("input")
    if not os.path.exists(gds):
        raise InputError("%s: no such file" % gds)
    if os.path.isdir(gds):
        raise InputError("%s is a folder: give one .gds file (or grade the folder as a batch)" % gds)
    size = os.path.getsize(gds)
    if size == 0:
        raise InputError("%s is empty (0 bytes): nothing was submitted" % gds)
    head = _sniff(gds)
    if head != GDS_MAGIC:
        raise InputError("%s is not a GDSII stream file (first bytes %s, a GDS starts with %s)"
                         % (gds, head.hex(), GDS_MAGIC.hex()))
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
            if len(tops) == 1:
                msg += ("\n  The lab expects the top cell to be named %r; this file's top cell is %r. "
                        "Rename the cell, or grade it with --cell %s." % (expected_cell, tops[0], tops[0]))
        raise InputError(msg)
    res.details = {"bytes": size, "top_cells": facts["top_cells"], "cells": facts["cells"],
                   "bbox_um": facts["bbox_um"], "dbu_um": facts["dbu"]}
    w = facts["bbox_um"][2] - facts["bbox_um"][0]
    h = facts["bbox_um"][3] - facts["bbox_um"][1]
    res.done("pass", "GDS readable, one top cell %s, %.2f x %.2f um" % (cell, w, h))
    return res, facts
