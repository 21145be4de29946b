"""Errors that end a grading run with exit status 2 (not the student's fault of design,
but something the grader cannot work with)."""


class GraderError(Exception):
    """Base: a message meant to be printed as is."""


class InputError(GraderError):
    """Bad input: unreadable/empty/truncated file, no such lab, no or ambiguous top cell."""


class ToolError(GraderError):
    """A tool (kit DRC/LVS, Magic, ngspice, KLayout) crashed, timed out or wrote no result."""


class ConfigError(GraderError):
    """The lab's grading.json is missing, malformed or points at files that are not there."""
