"""Errors that end a grading run with exit status 2 (not the student's fault of design,
but something the grader cannot work with), and the stable message codes.

Message codes: every message the grader words for a student about a fault it recognises
starts with a code in brackets, e.g. "[APS-LVS-010] ...", as OpenROAD's tools do. A code
never changes meaning once given (tests and course material may search for it); a new
kind of message gets a new code. CODES lists them with one line each."""


class GraderError(Exception):
    """Base: a message meant to be printed as is."""


class InputError(GraderError):
    """Bad input: unreadable/empty/truncated file, no such lab, no or ambiguous top cell."""


class ToolError(GraderError):
    """A tool (kit DRC/LVS, Magic, ngspice, KLayout) crashed, timed out or wrote no result."""


class ConfigError(GraderError):
    """The lab's grading.json is missing, malformed or points at files that are not there."""


CODES = {
    # input stage (stages/inputs.py)
    "APS-INP-001": "the file is an OASIS file, not GDSII",
    "APS-INP-002": "the file is gzip-compressed",
    "APS-INP-003": "the file is not a GDSII stream (other first bytes)",
    "APS-INP-004": "the file is truncated: the GDSII stream stops before its end",
    "APS-INP-005": "the file is GDSII but KLayout cannot read it",
    "APS-INP-006": "the file is empty (0 bytes)",
    "APS-INP-010": "the file's top cell is the cell of another lab",
    "APS-INP-011": "the file's top cell has another name than the lab's cell",
    "APS-INP-012": "the file has more than one top cell",
    "APS-INP-013": "the lab's cell is in the file but has no shapes",
    "APS-INP-014": "the file holds no cells",
    "APS-INP-015": "the lab's cell is placed inside another cell, not a top cell",
    "APS-INP-020": "the file's database unit is not the kit's 0.001 um",
    # abutment check of the DRC stage (stages/abutment.py)
    "APS-ABT-001": "the cell's bounding box is not the slice width",
    "APS-ABT-002": "likely cause: the layout is scaled (database unit or a scale on writing)",
    "APS-ABT-003": "likely cause: a stray shape far outside the slice",
    "APS-ABT-004": "the slice does not start at x = 0 (its origin is shifted)",
    "APS-ABT-005": "a supply rail does not continue across a side edge",
    "APS-ABT-006": "a kit DRC violation that only the row of abutted copies has",
    "APS-ABT-010": "a row cell has no usable outline (prBoundary)",
    "APS-ABT-011": "a row cell's outline is not a whole number of sites wide",
    "APS-ABT-012": "a row cell cannot be placed in a row of the kit's cells",
    "APS-ABT-013": "a kit DRC violation that only the row cell among the kit's cells has",
    "APS-ABT-014": "a row cell's NWell of another net than VDD is within NW.b1 of a neighbour's VDD well",
    "APS-ABT-020": "a row cell does not match the lab's LEF abstract (outline, rails or a pin)",
    # LVS stage (stages/lvs.py)
    "APS-LVS-001": "two supplies are shorted (one layout net carries both labels)",
    "APS-LVS-002": "two pins that are not both supplies are shorted",
    "APS-LVS-010": "a pin label sits on the net the schematic calls by another name",
    "APS-LVS-011": "two pin labels are swapped (each sits on the other's net)",
    "APS-LVS-012": "a schematic pin has no layout label on its net",
    "APS-LVS-013": "a layout label names no schematic pin",
    "APS-LVS-014": "a label is there but its net could not be paired with the schematic's net of that name",
    # lab 6, the pad-ring segment (segment.py)
    "APS-SEG-101": "a kit pad sits inside a cell of the student's, not in the top cell",
    "APS-SEG-102": "the pads, left to right, are not the assignment's",
    "APS-SEG-103": "a pad is off its place on the pitch, rotated or mirrored",
    "APS-SEG-104": "a cell named as a kit pad is not the kit's cell (XOR not empty)",
    "APS-SEG-201": "a DRC marker the kit pads alone do not have",
    "APS-SEG-202": "kit pad markers missing in the segment",
    "APS-SEG-301": "the segment does not match the lab's netlist",
    "APS-SEG-401": "no single slice cell above the signal pad",
    "APS-SEG-402": "ngspice gave no result through the pad",
    "APS-SEG-403": "a pad diode is forward biased in the bench",
    "APS-SEG-404": "the pad node does not swing rail to rail in time",
}


def coded(code, text):
    """'[CODE] text' for a code listed in CODES."""
    if code not in CODES:
        raise KeyError("message code %s is not listed in grader/errors.py CODES" % code)
    return "[%s] %s" % (code, text)
