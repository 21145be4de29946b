"""Shared helpers for drc.py and lvs.py: where the kit is, checking a GDS
before handing it to the kit, running a kit script with a log.

Runs on /usr/bin/python3 (klayout.db) with the standard library otherwise.
The kit's own scripts run in place with $PYTHON_EXE (default /opt/eda/bin/python).
"""
import os
import signal
import subprocess
import sys
import time

from flow import kit


class GlueError(Exception):
    """Usage, input or tool error: the command-line front ends exit 2 on it."""


def pdk_root():
    return os.path.abspath(kit.pdk_root())


def kit_dir():
    return os.path.abspath(kit.kit_dir())


def kit_python():
    return os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python"


def kit_drc_script():
    return os.path.join(kit_dir(), "libs.tech", "klayout", "tech", "drc", "run_drc.py")


def kit_lvs_script():
    return os.path.join(kit_dir(), "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


def kit_rule_json():
    """The rule-value file run_drc.py itself uses (same precedence as the kit:
    sg13g2_tech_mod.json of the PCell library first, rule_decks/sg13g2_tech_default.json
    otherwise)."""
    drc = os.path.dirname(kit_drc_script())
    cands = [
        os.path.normpath(os.path.join(drc, "..", "..", "python", "sg13g2_pycell_lib",
                                      "sg13g2_tech_mod.json")),
        os.path.join(drc, "rule_decks", "sg13g2_tech_default.json"),
    ]
    for c in cands:
        if os.path.isfile(c):
            return c
    raise GlueError("no rule JSON found in the kit (looked at %s)" % ", ".join(cands))


def check_gds(gds, cell, allow_multiple_tops=False):
    """Reads the GDS with klayout.db; returns a dict of facts about it.
    Raises GlueError with a clear message for missing/empty/unreadable files,
    files without cells, a cell that is not in the file, or (unless allowed)
    a cell that is not the file's only top cell."""
    if not os.path.exists(gds):
        raise GlueError("GDS file not found: %s" % gds)
    if not os.path.isfile(gds):
        raise GlueError("GDS path is not a file: %s" % gds)
    size = os.path.getsize(gds)
    if size == 0:
        raise GlueError("GDS file is empty (0 bytes): %s" % gds)
    try:
        import klayout.db as db
    except ImportError as e:  # pragma: no cover
        raise GlueError("klayout.db is not importable with %s: %s" % (sys.executable, e))
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:  # klayout raises RuntimeError for truncated/garbage files
        raise GlueError("GDS file is unreadable (%d bytes): %s\n  klayout says: %s"
                        % (size, gds, str(e).strip()))
    names = sorted(c.name for c in ly.each_cell())
    if not names:
        raise GlueError("GDS file holds no cells: %s" % gds)
    tops = sorted(c.name for c in ly.top_cells())
    if not ly.has_cell(cell):
        raise GlueError("top cell %r is not in %s; cells found: %s (top cells: %s)"
                        % (cell, gds, ", ".join(names), ", ".join(tops)))
    c = ly.cell(cell)
    if not allow_multiple_tops:
        if cell not in tops:
            raise GlueError("cell %r is not a top cell of %s (it is instantiated by %s); "
                            "top cells: %s" % (cell, gds,
                                               ", ".join(sorted(ly.cell(i).name for i in c.each_parent_cell())),
                                               ", ".join(tops)))
        if len(tops) > 1:
            raise GlueError("%s has %d top cells (%s); a deliverable must have one, %r "
                            "(the others would not be checked)" % (gds, len(tops), ", ".join(tops), cell))
    bbox = c.dbbox()
    shapes = sum(1 for li in ly.layer_indexes() if not c.begin_shapes_rec(li).at_end())
    if bbox.empty() or shapes == 0:
        raise GlueError("cell %r in %s is empty (no shapes)" % (cell, gds))
    return {"cells": names, "top_cells": tops, "dbu": ly.dbu,
            "bbox_um": [bbox.left, bbox.bottom, bbox.right, bbox.top], "bytes": size}


def tail(path, n=25):
    try:
        with open(path, "r", errors="replace") as f:
            lines = f.read().splitlines()
    except OSError:
        return "(no log at %s)" % path
    return "\n".join(lines[-n:])


def run_logged(cmd, log_path, timeout):
    """Runs cmd, stdout+stderr into log_path; returns (rc, seconds)."""
    t0 = time.monotonic()
    with open(log_path, "w") as log:
        log.write("# " + " ".join(cmd) + "\n")
        log.flush()
        # Its own process group, so a timeout ends the kit script and the
        # KLayout processes it started, not only the Python in front.
        try:
            p = subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                 start_new_session=True)
        except OSError as e:
            raise GlueError("cannot start %s: %s" % (cmd[0], e))
        try:
            rc = p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except OSError:
                pass
            p.wait()
            raise GlueError("kit script timed out after %d s: %s\n--- tail of %s ---\n%s"
                            % (timeout, " ".join(cmd), log_path, tail(log_path)))
    return rc, time.monotonic() - t0
