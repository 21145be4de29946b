"""Shared helpers for drc.py and lvs.py: where the kit is, checking a GDS
before handing it to the kit, running a kit script with a log.

Runs on /usr/bin/python3 (klayout.db) with the standard library otherwise.
The kit's own scripts run in place with $PYTHON_EXE (default /opt/eda/bin/python).
"""
import os
import re
import signal
import subprocess
import sys
import time

from flow import kit


class GlueError(Exception):
    """Usage, input or tool error: the command-line front ends exit 2 on it."""


# KLayout's own crash handler writes these into the kit's log (0.30.8: SIGSEGV in a worker
# thread of the sg13g2_maximal deck, or in its deep-mode teardown).
CRASH_MARKS = ("Signal number:", "Crash log written to")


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


class KitTimeout(GlueError):
    """The kit script did not finish within its time (a hang): no verdict."""


class KitRunError(GlueError):
    """A kit run that did not finish (crashed, hung or stopped without a verdict). The
    message's first line names the cause (the log's first error line) and the log."""

    def __init__(self, what, cause, log, detail="", crashed=False, hung=False):
        self.what, self.cause, self.log, self.crashed, self.hung = what, cause, log, crashed, hung
        super().__init__("%s did not finish: %s (log: %s)%s" % (what, cause, log, ("\n" + detail) if detail else ""))


# The kit's default timeout for one run; APSTEP_KIT_TIMEOUT (seconds) sets another.
def kit_timeout(default=3600):
    v = os.environ.get("APSTEP_KIT_TIMEOUT", "")
    return int(v) if v.isdigit() and int(v) > 0 else default


# How many times a run that crashed or hung is run again (APSTEP_KIT_RETRIES): KLayout
# 0.30.8 crashed in 5 of 17 runs of one abutment layout with the kit's default threads.
def kit_retries(default=2):
    v = os.environ.get("APSTEP_KIT_RETRIES", "")
    return int(v) if v.isdigit() else default


_ERROR_LINE = re.compile(r"Signal number:|Crash log written|Internal error|Traceback \(most recent|"
                         r"ERROR\b|\bError\b|\berror:|Exception|timed out|Killed|Segmentation fault")


def first_error(paths):
    """The first error line of the first log (in the order given) that has one, with the
    exception line in place of a Python traceback's header; None when no log has one."""
    for path in paths:
        try:
            with open(path, errors="replace") as f:
                lines = f.read().splitlines()
        except OSError:
            continue
        for i, ln in enumerate(lines):
            if ln.startswith("# ") and i == 0:
                continue          # run_logged's command line
            m = _ERROR_LINE.search(ln)
            if not m:
                continue
            if m.start() > 0 and not ln[m.start() - 1].isspace():
                ln = ln[m.start():]       # glued to the line before (no newline in the kit's log)
            if ln.startswith("Traceback"):
                for rest in lines[i + 1:]:
                    if rest and not rest[0].isspace():
                        return rest.strip()
            return ln.strip()
    return None


def has_crash_mark(paths):
    for path in paths:
        try:
            with open(path, errors="replace") as f:
                text = f.read()
        except OSError:
            continue
        if any(m in text for m in CRASH_MARKS):
            return True
    return False


def run_with_retries(attempt, what, retries=None, log=None):
    """One kit run with the project's rule for a run that did not finish.

    attempt(note) runs the kit once (note: lines for the head of the kit's log saying which
    attempt this is and why) and returns its result; it raises KitRunError when the run gave
    no verdict, with .crashed (KLayout's crash handler spoke, or the process died of a signal)
    or .hung (KitTimeout) set when that is why. Such a run is run again, up to `retries` more
    times (kit_retries()); its logs are kept beside the new ones (<log>.attempt<N>). The
    result then lists them under "retried" ({"attempt", "cause", "log"}). Any other failure,
    or the last crash, raises at once: never a result for a run that did not finish."""
    retries = kit_retries() if retries is None else retries
    retried = []
    while True:
        note = ["attempt %d of at most %d; earlier: %s" % (
            len(retried) + 1, retries + 1, "; ".join("run %d %s, log kept as %s" % (r["attempt"], r["cause"], r["log"])
                                                     for r in retried))] if retried else []
        try:
            res = attempt(note)
        except KitRunError as e:
            if not (e.crashed or e.hung) or len(retried) >= retries:
                if retried:   # the first line keeps the last cause and log; the others follow
                    e.args = ("%s\n(run %d times; earlier: %s)" % (
                        e.args[0], len(retried) + 1, "; ".join("%s, log %s" % (r["cause"], r["log"])
                                                              for r in retried)),)
                    e.retried = retried
                raise
            n = len(retried) + 1
            kept = "%s.attempt%d" % (e.log, n)
            try:
                os.replace(e.log, kept)
            except OSError:
                kept = e.log
            why = "hung" if e.hung else "crashed"
            retried.append({"attempt": n, "cause": "%s: %s" % (why, e.cause), "log": kept})
            if log is not None:
                log.warning("%s %s (%s; log kept as %s): run again", e.what, why, e.cause, kept)
            continue
        if retried:
            res["retried"] = retried
        return res


def run_logged(cmd, log_path, timeout, note=()):
    """Runs cmd, stdout+stderr into log_path; returns (rc, seconds). A run that takes longer
    than timeout is ended (with every process it started) and raises KitTimeout."""
    t0 = time.monotonic()
    with open(log_path, "w") as log:
        log.write("# " + " ".join(cmd) + "\n")
        for ln in note:
            log.write("# " + ln + "\n")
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
            raise KitTimeout("kit script timed out after %d s: %s\n--- tail of %s ---\n%s"
                             % (timeout, " ".join(cmd), log_path, tail(log_path)))
    return rc, time.monotonic() - t0


# ------------------------------------------------------------------ cache keys
_DECK_KEY = {}


def sha_file(path, h=None):
    import hashlib
    h = h or hashlib.sha256()
    with open(path, "rb") as f:
        for b in iter(lambda: f.read(1 << 20), b""):
            h.update(b)
    return h


def deck_key(script):
    """What a kit script's verdict depends on besides its inputs: every file of the script's
    folder (its rule decks), the Python that runs it and KLayout's version."""
    if script in _DECK_KEY:
        return _DECK_KEY[script]
    import hashlib
    h = hashlib.sha256()
    root = os.path.dirname(script)
    for dp, dn, fn in sorted(os.walk(root)):
        dn.sort()
        for f in sorted(fn):
            p = os.path.join(dp, f)
            h.update(os.path.relpath(p, root).encode())
            sha_file(p, h)
    try:
        v = subprocess.run(["klayout", "-v"], capture_output=True, text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        v = "unknown"
    h.update(("%s|%s" % (v, kit_python())).encode())
    _DECK_KEY[script] = h.hexdigest()
    return _DECK_KEY[script]


# ------------------------------------------------------------------ result files
# A verdict file (--json OUT of drc.py and lvs.py) exists only for a run that finished: a
# run that did not finish writes OUT's failure file instead (OUT with .error.json for .json)
# and removes OUT, so `make` runs it again next time while its table can still say why.
def failure_path(path):
    return path[:-len(".json")] + ".error.json" if path.endswith(".json") else path + ".error"


def _write_json(path, data):
    import json
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        json.dump(data, f, indent=1)
    os.replace(tmp, path)


def write_verdict(path, res):
    _write_json(path, res)
    if os.path.exists(failure_path(path)):
        os.remove(failure_path(path))


def write_failure(path, tool, err):
    if os.path.exists(path):
        os.remove(path)
    _write_json(failure_path(path), {"tool": tool, "error": str(err), "cause": getattr(err, "cause", None),
                                     "log": getattr(err, "log", None), "retried": getattr(err, "retried", [])})
